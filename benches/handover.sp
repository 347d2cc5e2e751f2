input-stage handover currents, rising and falling
* ==============================================================================
* handover.sp  tail and switch-diode currents across the handover, both ways
* ==============================================================================
* Each DC point starts from the one before, so a current that depends on the
* direction of approach shows as a difference between the two sweeps. The
* handover_tails row holds this bench to ss_cold, where the switches are
* slowest to hand over.

* ------------------------------------------------------------------------------
* Devices read
* ------------------------------------------------------------------------------
* Instances under xdut.xcore.xpairs, one list for each current and kit model.
* A tail is the sum of its pair's drain currents, trim pair included.
.control
set ntail_nfet_lvt = ( xmn1 xmn2 )
set ptail_pfet_lvt = ( xmp1 xmp2 xrt1 xrt2 )
set fnd_pfet_lvt   = ( xfnd )
set fpd_nfet       = ( xfpd )
.endc

* Device probes need the schematic core.
.include $ROOT/benches/schematic_core.spice
.include $ROOT/benches/loads.spice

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

* Sweeps
* The kit's BSIM4 devices report [id] positive in normal conduction for
* both types, so the currents are summed without a sign.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set pairs = xdut.xcore.xpairs
save v(vin) v(vout)
foreach dev $ntail_nfet_lvt
  save @m.{$pairs}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
end
foreach dev $ptail_pfet_lvt $fnd_pfet_lvt
  save @m.{$pairs}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
end
foreach dev $fpd_nfet
  save @m.{$pairs}.{$dev}.msky130_fd_pr__nfet_01v8[id]
end

set rising = 1
foreach sweep up down
  if $rising = 1
    dc vsrc 0.70 0.9001 0.01
  else
    dc vsrc 0.90 0.6999 -0.01
  end
  let ntail = 0 * v(vin)
  foreach dev $ntail_nfet_lvt
    let ntail = ntail + @m.{$pairs}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
  end
  let ptail = 0 * v(vin)
  foreach dev $ptail_pfet_lvt
    let ptail = ptail + @m.{$pairs}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
  end
  let fnd = 0 * v(vin)
  foreach dev $fnd_pfet_lvt
    let fnd = fnd + @m.{$pairs}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
  end
  let fpd = 0 * v(vin)
  foreach dev $fpd_nfet
    let fpd = fpd + @m.{$pairs}.{$dev}.msky130_fd_pr__nfet_01v8[id]
  end
  wrdata handover_{$sweep}.txt v(vin) v(vout) ntail ptail fnd fpd
  set rising = 0
end
.endc
.end
