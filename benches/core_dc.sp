summing-stage currents over the input range
* ==============================================================================
* core_dc.sp  summing-stage load and branch currents over the input range
* ==============================================================================
* The follower is closed into the sampling load, as in summing_margin.sp.

* ------------------------------------------------------------------------------
* Devices read
* ------------------------------------------------------------------------------
* Instances under xdut.xcore.xsum, one list for each role and kit model. The
* loads are the bottom mirror and the top fold sources, which carry a fixed
* current, and the branch devices are the output-branch cascodes.
.control
set load_pfet_lvt   = ( xfi1 xfo1 )
set load_nfet       = ( xbsi xbso )
set load_nfet_lvt   = ( )
set branch_pfet_lvt = ( xco )
set branch_nfet_lvt = ( xbco )
set branch_nfet     = ( )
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

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set sum = xdut.xcore.xsum
save v(vin) v(vout)
foreach dev $load_pfet_lvt $branch_pfet_lvt
  save @m.{$sum}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
end
foreach dev $load_nfet $branch_nfet
  save @m.{$sum}.{$dev}.msky130_fd_pr__nfet_01v8[id]
end
foreach dev $load_nfet_lvt $branch_nfet_lvt
  save @m.{$sum}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
end

dc vsrc 0.2 1.4001 0.02

* Columns, drain currents as magnitudes
set columns = ( v(vin) v(vout) )
foreach dev $load_pfet_lvt
  let load_{$dev} = abs(@m.{$sum}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])
  set columns = ( $columns load_{$dev} )
end
foreach dev $load_nfet
  let load_{$dev} = abs(@m.{$sum}.{$dev}.msky130_fd_pr__nfet_01v8[id])
  set columns = ( $columns load_{$dev} )
end
foreach dev $load_nfet_lvt
  let load_{$dev} = abs(@m.{$sum}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id])
  set columns = ( $columns load_{$dev} )
end
foreach dev $branch_pfet_lvt
  let branch_{$dev} = abs(@m.{$sum}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])
  set columns = ( $columns branch_{$dev} )
end
foreach dev $branch_nfet
  let branch_{$dev} = abs(@m.{$sum}.{$dev}.msky130_fd_pr__nfet_01v8[id])
  set columns = ( $columns branch_{$dev} )
end
foreach dev $branch_nfet_lvt
  let branch_{$dev} = abs(@m.{$sum}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id])
  set columns = ( $columns branch_{$dev} )
end
wrdata core_dc.txt $columns
.endc
.end
