dhatu in-range settle bench
* ==============================================================================
* inrange.sp  small and mid-size steps inside the range on the sampling capacitor
* ==============================================================================
* Loads, source and edges are those of settle.sp. The step from 0.75 to
* 0.6 V at 2.5 us only sets up the second pair of steps, and dhatu.post
* inrange holds the same schedule.
.include $ROOT/circuit/dhatu.spice
.include $ROOT/benches/loads.spice

vdd   vdd 0 {vdd}
vsrc  src 0 pwl(0 0.75 0.5u 0.75 0.502u 0.85 1.5u 0.85 1.502u 0.75 2.5u 0.75 2.502u 0.6
+     3.5u 0.6 3.502u 1.0 4.5u 1.0 4.502u 0.6)
rsrc  src vin 1k
ven   en 0 {vdd}
vtm   tm 0 0
vclk  clk 0 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code=32
xdut  vdd 0 vin vout en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy dhatu
xsamp vdd 0 vout cs vdd sampler
xbus  tbv tbi busidle

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(cs) v(src) v(vout)
tran 0.1n 5.5u 0 1n
wrdata inrange.txt v(cs) v(src) v(vout)
.endc
.end
