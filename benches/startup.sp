bias start-up bench
* ==============================================================================
* startup.sp  bias start-up on a 10 us supply ramp
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/bias.spice

.option num_threads=1 reltol=1e-4
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
* The DC value is the settled supply, so the live-state op below sees 1.8 V
* while the transient starts from 0 V.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpd     pd  0 0

xbias vdd 0 vdd nb pb nc pc vrn vrp tref bias

* ------------------------------------------------------------------------------
* Line loads
* ------------------------------------------------------------------------------
cnb   nb   0   0.5p
cpb   pb   vdd 0.6p
cnc   nc   0   0.2p
cpc   pc   vdd 0.2p
cvrn  vrn  0   0.05p
cvrp  vrp  vdd 0.05p
cref  tref vdd 0.2p

* Power-down pulls of the switches block, held off
xoff_nb   nb   pd  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff_nc   nc   pd  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff_vrn  vrn  pd  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff_pb   pb   vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xoff_pc   pc   vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xoff_vrp  vrp  vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xoff_tref tref vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* ------------------------------------------------------------------------------
* Sensed unit sink
* ------------------------------------------------------------------------------
vsense vdd sense 0
xsense sense nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.nodeset v(nb)=0.77 v(pb)=1.0 v(nc)=0.84 v(pc)=0.93 v(tref)=1.05

.control
save i(vsense) v(nb) v(pb) v(nc) v(pc) v(tref)

* Live reference
op
let ilive_ua = i(vsense)*1e6
set ilive = "$&ilive_ua"

* Supply ramp
tran 10n 20u
let isense = i(vsense)
let npts = length(isense)
let ifinal = isense[npts-1]
let outside = abs(isense - ifinal) gt 0.01*abs(ifinal)
let index = vector(npts)
let last = vecmax(outside*index)
let settle = time[last]
if last < npts-1
  let settle = time[last+1]
end
let time_us = settle*1e6
let ibias_ua = ifinal*1e6

* Dead-start guard
let ilive_ua = $ilive
let mismatch = abs(ibias_ua - ilive_ua)/abs(ilive_ua)
if mismatch > 0.1
  echo "startup: final current $&ibias_ua uA is not the live $&ilive_ua uA, the bias did not start"
  let time_us = 1000
end

echo "time_us = $&time_us"
echo "ibias_ua = $&ibias_ua"
.endc

.end
