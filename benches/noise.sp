dhatu noise bench
* ==============================================================================
* noise.sp  output noise on the sampling capacitor, 1 kHz to 100 MHz
* ==============================================================================
* The 1 kohm source is made noiseless, because its noise belongs to the
* sensor. KLU breaks .noise, so the default solver is kept.
.include $ROOT/circuit/dhatu.spice
.include $ROOT/benches/loads.spice

vdd   vdd 0 {vdd}
vaux  vaux 0 {vdd}
vsrc  src 0 dc 0.8 ac 1
rsrc  src vin 1k noisy=0
ven   en 0 {vdd}
vtm   tm 0 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code=32
xdut  vdd 0 vin vout en tm t0 t1 t2 t3 t4 t5 tbv tbi dhatu
xsamp vaux 0 vout cs vaux sampler
xbus  tbv tbi busidle

.control
noise v(cs) vsrc dec 20 1k 100meg
setplot noise2
let total_uv = onoise_total * 1e6
echo "vout_uv = $&total_uv"
.endc
.end
