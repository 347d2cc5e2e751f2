dhatu settle_codes bench
* ==============================================================================
* settle_codes.sp  1.2 V steps at the end codes of the trim
* ==============================================================================
* At codes 0 and 63 the whole DAC current sits on one side, so any movement
* of TREF during a step scales the full trim voltage.
.include $ROOT/circuit/dhatu.spice
.include $ROOT/benches/loads.spice
.param code=0

vdd   vdd 0 {vdd}
vsrc  src 0 pwl(0 0.2 0.5u 0.2 0.502u 1.4 2.5u 1.4 2.502u 0.2)
rsrc  src vin 1k
ven   en 0 {vdd}
vtm   tm 0 0
vclk  clk 0 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code={code}
xdut  vdd 0 vin vout en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy dhatu
xsamp vdd 0 vout cs vdd sampler
xbus  tbv tbi busidle

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(cs) v(src) v(vout)
foreach trimcode 0 63
  alterparam code=$trimcode
  reset
  tran 0.1n 4.5u 0 1n
  wrdata settle_{$trimcode}.txt v(cs) v(src) v(vout)
end
.endc
.end
