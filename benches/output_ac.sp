output_ac  class-AB output stage in a unity-gain loop
* ==============================================================================
* output_ac.sp  output stage loop gain, bias and step
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/output.spice

.param vdd=1.8
.param gmin=150u
.param ibranch=10u
.param rbranch=4meg
.option num_threads=1 reltol=1e-4 vntol=1e-7 abstol=1e-13

* ------------------------------------------------------------------------------
* Supply and bias lines
* ------------------------------------------------------------------------------
vdd  VDD 0 {vdd}
vss  VSS 0 0

inb  VDD NB  10u
xnb  NB  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58  nf=1
ipb  PB  VSS 10u
xpb  PB  PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* ------------------------------------------------------------------------------
* Summing stage emulation
* ------------------------------------------------------------------------------
ibrp  VDD GP  {ibranch}
rbrp  VDD GP  {rbranch}
ibrn  GN  VSS {ibranch}
rbrn  GN  VSS {rbranch}
gsigp GP  VSS IN FB {gmin/2}
gsign GN  VSS IN FB {gmin/2}

* Loop break at the Gm input. The inductor closes the loop at DC only and the
* capacitor carries the AC test signal into FB.
lbreak VOUT FB  1e6
cbreak FB   INJ 1
vinj   INJ  0   dc 0 ac 1

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
vlevel LEVEL 0     dc 0.8
vstep  IN    LEVEL pwl(0 0 50n 0 52n 1.2 1050n 1.2 1052n 0)

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------
xout VDD VSS NB PB GP GN VOUT IREP PCTRL NCTRL output
vrep IREP 0 0.9

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
cpin    VOUT   VSS    0.5p
rswitch VOUT   SAMPLE 500
csample SAMPLE VSS    2p
rtester VOUT   TBV    1e12
ctester TBV    VSS    50p
rprobe  TBV    VSS    10meg

.control

* ------------------------------------------------------------------------------
* Bias and loop gain at three input levels
* ------------------------------------------------------------------------------
set tags = ( v0p2 v0p8 v1p4 )
set levels = ( 0.2 0.8 1.4 )
set loads = ( sample tester )
set rtesters = ( 1e12 3k )
let k = 1
while k <= 3
  set tag = $tags[$&k]
  set level = $levels[$&k]
  alter vlevel dc = $level

  alter rtester = 1e12
  op
  let iq = 10 * @m.xout.xnout01.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let irep = i(vrep) * 1e6
  let gmp = 50 * @m.xout.xpout01.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gmn = 10 * @m.xout.xnout01.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmout = (gmp + gmn) * 1e3
  let sinkvds = v(pctrl)
  let sourcevsd = v(vdd) - v(nctrl)
  echo "output.iq_ua_$tag = $&iq"
  echo "output.irep_ua_$tag = $&irep"
  echo "output.gm_out_ms_$tag = $&gmout"
  echo "output.sink_vds_$tag = $&sinkvds"
  echo "output.source_vsd_$tag = $&sourcevsd"

  * Unity-gain point taken as the last frequency above 0 dB, 1.2 % steps, so
  * that a missing crossing shows as a wrong number instead of a stale one.
  foreach n 1 2
    set load = $loads[$n]
    alter rtester = $rtesters[$n]
    ac dec 200 10 10g
    let tloop = -v(vout) / v(fb)
    let tdb = db(tloop)
    let tph = 180 / pi * cph(tloop)
    let above = tdb gt 0
    let ugf = vecmax(real(frequency) * above)
    let atugf = (real(frequency) ge ugf) * (real(frequency) le ugf)
    let pm = 180 + mean(tph * atugf) / mean(atugf)
    let ugfmhz = ugf / 1e6
    let gaindb = tdb[0]
    echo "output.loop_gain_db_{$load}_$tag = $&gaindb"
    echo "output.ugf_{$load}_mhz_$tag = $&ugfmhz"
    echo "output.pm_{$load}_deg_$tag = $&pm"
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Step 0.2 to 1.4 to 0.2 V
* ------------------------------------------------------------------------------
alter vlevel dc = 0.2
alter rtester = 1e12
alter lbreak = 1p
alter cbreak = 1a
tran 0.05n 2050n 0 0.1n
let rising = (time gt 50n) * (time lt 1050n)
let falling = time gt 1050n
let highwindow = (time gt 1000n) * (time lt 1049n)
let lowwindow = time gt 2000n
let vhigh = mean(v(sample) * highwindow) / mean(highwindow)
let vlow = mean(v(sample) * lowwindow) / mean(lowwindow)
let outside = 0.59m
let riselate = (abs(v(sample) - vhigh) gt outside) * rising
let falllate = (abs(v(sample) - vlow) gt outside) * falling
let settlerise = (vecmax(time * riselate) - 50n) * 1e9
let settlefall = (vecmax(time * falllate) - 1050n) * 1e9
let dvdt = deriv(v(vout)) / 1e6
let srrise = vecmax(dvdt * rising)
let srfall = -vecmin(dvdt * falling)
let iout = (0.5p * deriv(v(vout)) + (v(vout) - v(sample)) / 500) * 1e6
let ioutsource = vecmax(iout)
let ioutsink = -vecmin(iout)
echo "output.slew_rise_v_us = $&srrise"
echo "output.slew_fall_v_us = $&srfall"
echo "output.settle_rise_ns = $&settlerise"
echo "output.settle_fall_ns = $&settlefall"
echo "output.iout_source_ua = $&ioutsource"
echo "output.iout_sink_ua = $&ioutsink"
.endc
.end
