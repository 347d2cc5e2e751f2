bias operating point, trim reference and wake bench
* ==============================================================================
* bias_op.sp  bias lines, currents, trim drift and wake
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/bias.spice

.option num_threads=1 reltol=1e-4 noinit
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
* The block and the power-down pulls share vsupply. The mirror copies sit on
* vcopy so that their current is not counted as bias current.
vsupply vdd  0 {vdd}
vcopy   vdd_copy 0 {vdd}
vpdb    pd_b 0 dc {vdd} pulse(0 {vdd} 1u 2n 2n 10u 20u)
vpd     pd   0 dc 0     pulse({vdd} 0 1u 2n 2n 10u 20u)

xbias vdd 0 pd_b nb pb nc pc vrn vrp tref bias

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

* Power-down pulls of the switches block
xoff_nb   nb   pd   0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff_nc   nc   pd   0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff_vrn  vrn  pd   0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff_pb   pb   pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xoff_pc   pc   pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xoff_vrp  vrp  pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xoff_tref tref pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* ------------------------------------------------------------------------------
* Mirror copies
* ------------------------------------------------------------------------------
* cascoded pair of unit sinks
vsink          vdd_copy   sink_drain  0
xsink_cascode  sink_drain nc          sink_mid  0        sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xsink_unit_a   sink_mid   nb          0         0        sky130_fd_pr__nfet_01v8     w=4  l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58  nf=1
xsink_unit_b   sink_mid   nb          0         0        sky130_fd_pr__nfet_01v8     w=4  l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58  nf=1

* cascoded pair of unit sources
vsource          source_drain 0        0
xsource_cascode  source_drain pc       source_mid vdd_copy sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xsource_unit_a   source_mid   pb       vdd_copy   vdd_copy sky130_fd_pr__pfet_01v8_lvt w=8  l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xsource_unit_b   source_mid   pb       vdd_copy   vdd_copy sky130_fd_pr__pfet_01v8_lvt w=8  l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* trim copy into a mid-supply node
vtrim            trim_drain   0        0.9
xtrim_copy       trim_drain   tref     vdd_copy   vdd_copy sky130_fd_pr__pfet_01v8_lvt w=2  l=4   ad=0.58 as=0.58 pd=4.58  ps=4.58  nf=1

.nodeset v(nb)=0.77 v(pb)=1.0 v(nc)=0.84 v(pc)=0.93 v(tref)=1.05

.control
save all

* ------------------------------------------------------------------------------
* Enabled operating point
* ------------------------------------------------------------------------------
op
set enabled = $curplot
let nb_v         = v(nb)
let pb_v         = v(pb)
let nc_v         = v(nc)
let pc_v         = v(pc)
let vrn_v        = v(vrn)
let vrp_v        = v(vrp)
let tref_v       = v(tref)
let iu_sink_ua   = i(vsink)/2*1e6
let iu_source_ua = i(vsource)/2*1e6
let vds_sink     = v(sink_mid)
let vsd_source   = v(vdd_copy) - v(source_mid)
let itrim_ua     = i(vtrim)*1e6
let idd_ua       = -i(vsupply)*1e6
echo "bias.nb_v = $&nb_v"
echo "bias.pb_v = $&pb_v"
echo "bias.nc_v = $&nc_v"
echo "bias.pc_v = $&pc_v"
echo "bias.vrn_v = $&vrn_v"
echo "bias.vrp_v = $&vrp_v"
echo "bias.tref_v = $&tref_v"
echo "bias.iu_sink_ua = $&iu_sink_ua"
echo "bias.iu_source_ua = $&iu_source_ua"
echo "bias.vds_sink_v = $&vds_sink"
echo "bias.vsd_source_v = $&vsd_source"
echo "bias.idd_ua = $&idd_ua"

* ------------------------------------------------------------------------------
* Disabled current and wake
* ------------------------------------------------------------------------------
* The transient starts from the disabled operating point, and PD_B rises at
* 1 us. Each line must end within 1% of its value at 3 us, and that value must
* agree with the enabled operating point. PMOS lines are judged against VDD.
let supply = v(vdd)
set supply = "$&supply"
alter vpdb dc = 0
alter vpd dc = $supply
tran 0.5n 3u 0 1n
let idd = -i(vsupply)
let off_window = (time gt 0.5u) * (time lt 0.99u)
let idd_off_ua = mean(idd*off_window)/mean(off_window)*1e6
echo "bias.idd_off_ua = $&idd_off_ua"

let npts  = length(time)
let index = vector(npts)
let wake  = 0
foreach line nb nc vrn pb pc vrp tref
  let level     = v($line)
  let reference = {$enabled}.v($line)
  if ( "$line" = "pb" ) | ( "$line" = "pc" ) | ( "$line" = "vrp" ) | ( "$line" = "tref" )
    let level     = v(vdd) - v($line)
    let reference = {$enabled}.v(vdd) - {$enabled}.v($line)
  end
  let final   = level[npts-1]
  let outside = abs(level - final) gt 0.01*abs(final)
  let last    = vecmax(outside*index)
  let settle  = (time[last] - 1.001u)*1e9
  if last < npts-1
    let settle = (time[last+1] - 1.001u)*1e9
  end
  if abs(final - reference) > 0.01*abs(reference)
    echo "bias: $line ended at $&final V against $&reference V at the operating point"
    let settle = 1000
  end
  echo "bias.wake_{$line}_ns = $&settle"
  if settle > wake
    let wake = settle
  end
end
echo "bias.wake_ns = $&wake"

* ------------------------------------------------------------------------------
* Trim current over temperature
* ------------------------------------------------------------------------------
alter vpdb dc = $supply
alter vpd dc = 0
foreach celsius -40 27 125
  set temp = $celsius
  op
  let itrim_ua = i(vtrim)*1e6
  set itrim_{$celsius} = "$&itrim_ua"
end
echo "bias.itrim_m40c_ua = $itrim_-40"
echo "bias.itrim_27c_ua = $itrim_27"
echo "bias.itrim_125c_ua = $itrim_125"
.endc

.end
