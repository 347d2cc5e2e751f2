dhatu power bench
* ==============================================================================
* power.sp  enabled supply power at a DC input
* ==============================================================================
* CLK runs at 100 MHz, so the gated clock of the wake timer's flops counts.
* The timer counts over 100 to 400 ns and has set RDY by 800 ns, which the
* post step checks before it averages each window.
.include $ROOT/circuit/dhatu.spice
.include $ROOT/benches/loads.spice

vdd   vdd 0 {vdd}
vaux  vaux 0 {vdd}
vsrc  src 0 {vin}
rsrc  src vin 1k
ven   en 0 {vdd}
vtm   tm 0 0
vclk  clkin 0 pulse(0 {vdd} 3n 0.5n 0.5n 4.5n 10n)
xclk  vaux 0 clkin clk pindrive
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code=32
xdut  vdd 0 vin vout en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy dhatu
xsamp vaux 0 vout cs vaux sampler
xbus  tbv tbi busidle

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(vdd) v(vdd) v(rdy)
tran 0.5n 1050n 0 2n
wrdata power.txt i(vdd) v(vdd) v(rdy)
.endc
.end
