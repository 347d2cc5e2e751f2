summing-stage and output currents on full-scale steps
* ==============================================================================
* step_currents.sp  least device currents while the follower slews
* ==============================================================================
* Stimulus and loads are those of settle.sp.

* ------------------------------------------------------------------------------
* Devices read
* ------------------------------------------------------------------------------
* Branch devices under xdut.xcore.xsum, one list for each kit model. The
* fold-away devices follow the tails, so they are not branches. Each output
* device is read as all of its fingers under xdut.xoutput.
.control
set branch_pfet_lvt = ( xco xci xfi1 xfo1 )
set branch_nfet_lvt = ( xbco xbci )
set branch_nfet     = ( xbsi xbso )
set output_pmos     = ( xpout 50 pfet_01v8_lvt pmos )
set output_nmos     = ( xnout 10 nfet_01v8_lvt nmos )
.endc

* Device probes need the schematic core.
.include $ROOT/benches/schematic_core.spice
.include $ROOT/benches/loads.spice

vdd   vdd 0 {vdd}
vsrc  src 0 pwl(0 0.2 0.5u 0.2 0.502u 1.4 2.5u 1.4 2.502u 0.2)
rsrc  src vin 1k
ven   en 0 {vdd}
vtm   tm 0 0
vclk  clk 0 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code=32
xdut  vdd 0 vin vout vout en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy amplifier_schematic
xsamp vdd 0 vout cs vdd sampler
xbus  tbv tbi busidle

* Drain currents
* The kit's BSIM4 devices report [id] positive in normal conduction for
* both types, so no sign is applied and a reversed current reads negative.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set sum = xdut.xcore.xsum
save v(src) v(vout)
foreach dev $branch_pfet_lvt
  save @m.{$sum}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
end
foreach dev $branch_nfet_lvt
  save @m.{$sum}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
end
foreach dev $branch_nfet
  save @m.{$sum}.{$dev}.msky130_fd_pr__nfet_01v8[id]
end
foreach side 1 2
  if $side = 1
    set out = ( $output_pmos )
  else
    set out = ( $output_nmos )
  end
  let finger = 1
  while finger <= $out[2]
    if finger < 10
      set name = {$out[1]}0{$&finger}
    else
      set name = {$out[1]}{$&finger}
    end
    save @m.xdut.xoutput.{$name}.msky130_fd_pr__{$out[3]}[id]
    let finger = finger + 1
  end
end

tran 0.1n 4.5u 0 1n

* Columns
set columns = ( v(src) v(vout) )
foreach dev $branch_pfet_lvt
  let branch_{$dev} = @m.{$sum}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
  set columns = ( $columns branch_{$dev} )
end
foreach dev $branch_nfet_lvt
  let branch_{$dev} = @m.{$sum}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
  set columns = ( $columns branch_{$dev} )
end
foreach dev $branch_nfet
  let branch_{$dev} = @m.{$sum}.{$dev}.msky130_fd_pr__nfet_01v8[id]
  set columns = ( $columns branch_{$dev} )
end
foreach side 1 2
  if $side = 1
    set out = ( $output_pmos )
  else
    set out = ( $output_nmos )
  end
  let out_{$out[4]} = 0 * v(vout)
  let finger = 1
  while finger <= $out[2]
    if finger < 10
      set name = {$out[1]}0{$&finger}
    else
      set name = {$out[1]}{$&finger}
    end
    let out_{$out[4]} = out_{$out[4]} + @m.xdut.xoutput.{$name}.msky130_fd_pr__{$out[3]}[id]
    let finger = finger + 1
  end
  set columns = ( $columns out_{$out[4]} )
end
wrdata step_currents.txt $columns
.endc
.end
