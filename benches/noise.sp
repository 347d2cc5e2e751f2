dhatu noise bench
* ==============================================================================
* noise.sp  output noise, 1 kHz to 100 MHz, with each device's share
* ==============================================================================
* The 1 kohm source is made noiseless, because its noise belongs to the
* sensor. KLU breaks .noise, so the default solver is kept. The buffer's own
* figure is taken at VOUT; the sampling capacitor also sees the switch.
.include $ROOT/circuit/dhatu.spice
.include $ROOT/benches/loads.spice

vdd   vdd 0 {vdd}
vaux  vaux 0 {vdd}
* VIN defaults to mid-range for a run by hand; the rows set it.
.param vin=0.8
vsrc  src 0 dc {vin} ac 1
rsrc  src vin 1k noisy=0
ven   en 0 {vdd}
vtm   tm 0 0
vclk  clk 0 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code=32
xdut  vdd 0 vin vout en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy dhatu
xsamp vaux 0 vout cs vaux sampler
xbus  tbv tbi busidle

* Newton from a zero start fails at every input level. The output, the
* output gates and the bias lines are seeded near their levels, and at tt
* the operating point then converges through gmin stepping. At ff_hot it
* still needs ngspice's transient op, which the sign-off tool notes. Only
* nets of the top cells are named, because the drawn core keeps no inner
* net names.
.nodeset v(vout)={vin} v(xdut.xamp.gp)={vdd-0.72} v(xdut.xamp.gn)=0.62
+ v(xdut.xamp.nb)=0.76 v(xdut.xamp.nc)=0.95 v(xdut.xamp.pb)={vdd-0.83} v(xdut.xamp.pc)={vdd-0.77}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set sqrnoise
noise v(vout) vsrc dec 20 1k 100meg 1
setplot noise2
print all > noise_vout.txt
noise v(cs) vsrc dec 20 1k 100meg
setplot noise4
let cs_uv = sqrt(onoise_total) * 1e6
echo "cs_uv = $&cs_uv"
.endc
.end
