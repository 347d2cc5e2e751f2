summing stage saturation margin over the input range
* ==============================================================================
* summing_margin.sp  summing-stage saturation margin over the input range
* ==============================================================================
* The whole follower runs closed loop into the sampling load, so every
* summing device sees its real neighbours.
* Device probes need the schematic core, which the extracted cell core is not.
.include $ROOT/benches/schematic_core.spice
.include $ROOT/benches/loads.spice

.option num_threads=1 reltol=1e-4 vntol=1e-7

vdd   vdd 0 {vdd}
vsrc  src 0 0.8
rsrc  src vin 1k
ven   en 0 {vdd}
vtm   tm 0 0
vclk  clk 0 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code=32
xdut  vdd 0 vin vout vout en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy amplifier_schematic
xsamp vdd 0 vout cs vdd sampler
xbus  tbv tbi busidle

.control
set plvts = ( xci xco xcsd xcsq xbrc xfi1 xfo1 xpfd xpk )
set pfets = ( xtd xfa1 xfa2 )
set nlvts = ( xbci xbco )
set nfets = ( xbsi xbso xcsk xbrd xbrs xgd xga1 xga2 xnk )
save v(vdd) v(vin) v(vout) v(xdut.gp) v(xdut.gn)
foreach dev $plvts
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
end
foreach dev $pfets
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__pfet_01v8[id]
end
foreach dev $nlvts
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
end
foreach dev $nfets
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__nfet_01v8[id]
end

dc vsrc 0.2 1.4001 0.02

* ------------------------------------------------------------------------------
* Smallest Vds - Vdsat of each device
* ------------------------------------------------------------------------------
let worst = 1
set worst_dev = none
foreach dev $plvts
  set name = @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__pfet_01v8_lvt
  let margin   = abs({$name}[vds]) - abs({$name}[vdsat])
  let current  = abs({$name}[id])
  let least    = vecmin(margin)
  let at       = vecmax((margin le least) * v(vin))
  let imax     = vecmax(current)*1e6
  let least_mv = least*1000
  echo "margin_$dev = $&least_mv"
  echo "  $dev: least at vin $&at V, current up to $&imax uA"
  if least < worst
    let worst = least
    set worst_dev = $dev
  end
end
foreach dev $pfets
  set name = @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__pfet_01v8
  let margin   = abs({$name}[vds]) - abs({$name}[vdsat])
  let current  = abs({$name}[id])
  let least    = vecmin(margin)
  let at       = vecmax((margin le least) * v(vin))
  let imax     = vecmax(current)*1e6
  let least_mv = least*1000
  echo "margin_$dev = $&least_mv"
  echo "  $dev: least at vin $&at V, current up to $&imax uA"
  if least < worst
    let worst = least
    set worst_dev = $dev
  end
end
foreach dev $nlvts
  set name = @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__nfet_01v8_lvt
  let margin   = abs({$name}[vds]) - abs({$name}[vdsat])
  let current  = abs({$name}[id])
  let least    = vecmin(margin)
  let at       = vecmax((margin le least) * v(vin))
  let imax     = vecmax(current)*1e6
  let least_mv = least*1000
  echo "margin_$dev = $&least_mv"
  echo "  $dev: least at vin $&at V, current up to $&imax uA"
  if least < worst
    let worst = least
    set worst_dev = $dev
  end
end
foreach dev $nfets
  set name = @m.xdut.xcore.xsum.{$dev}.msky130_fd_pr__nfet_01v8
  let margin   = abs({$name}[vds]) - abs({$name}[vdsat])
  let current  = abs({$name}[id])
  let least    = vecmin(margin)
  let at       = vecmax((margin le least) * v(vin))
  let imax     = vecmax(current)*1e6
  let least_mv = least*1000
  echo "margin_$dev = $&least_mv"
  echo "  $dev: least at vin $&at V, current up to $&imax uA"
  if least < worst
    let worst = least
    set worst_dev = $dev
  end
end

* Where the output gates sit: the headroom the summing stage works in
let vsg_out  = v(vdd) - v(xdut.gp)
let gp_gn    = v(xdut.gp) - v(xdut.gn)
let vsg_mv   = vecmin(vsg_out)*1000
let gpgn_mv  = vecmin(gp_gn)*1000
let gn_mv    = vecmin(v(xdut.gn))*1000
echo "out_vsg_min_mv = $&vsg_mv"
echo "gp_gn_min_mv = $&gpgn_mv"
echo "gn_min_mv = $&gn_mv"

let worst_mv = worst*1000
echo "margin_mv = $&worst_mv"
echo "  least margin in $worst_dev"
.endc
.end
