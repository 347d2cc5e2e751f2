dhatu disabled bench
* ==============================================================================
* disabled.sp  supply current with EN low
* ==============================================================================
* The IP has no clock pin yet, so no clock toggles here.
.include $ROOT/circuit/dhatu.spice
.include $ROOT/benches/loads.spice

vdd   vdd 0 {vdd}
vaux  vaux 0 {vdd}
vsrc  src 0 {vin}
rsrc  src vin 1k
ven   enin 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)
xen   vaux 0 enin en pindrive
vtm   tm 0 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code=32
xdut  vdd 0 vin vout en tm t0 t1 t2 t3 t4 t5 tbv tbi dhatu
xsamp vaux 0 vout cs vaux sampler
xbus  tbv tbi busidle

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(vdd) v(vdd)
tran 1n 1.5u 0 5n
wrdata disabled.txt i(vdd) v(vdd)
.endc
.end
