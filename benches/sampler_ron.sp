dhatu sampler on-resistance bench
* ==============================================================================
* sampler_ron.sp  on-resistance of the sampling gate over the input range
* ==============================================================================
.include $ROOT/benches/loads.spice

vdd   vdd 0 {vdd}
vin   in 0 0.2
vcs   cs in 1m
vm    csx cs 0
xsamp vdd 0 in csx vdd sampler

.control
dc vin 0.2 1.4 0.005
let ron = 1m / abs(i(vm))
let worst_ohm = vecmax(ron)
echo "worst_ohm = $&worst_ohm"
.endc
.end
