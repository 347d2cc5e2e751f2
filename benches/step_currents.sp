summing-stage and output currents on full-scale steps
* ==============================================================================
* step_currents.sp  least device currents while the follower slews
* ==============================================================================
* The stimulus and loads of settle.sp: 1.2 V steps at 0.5 and 2.5 us from
* 1 kohm with 2 ns edges. dhatu.post step_currents prints the least drain
* current of any summing-stage branch device, and the least total current of
* the output PMOS and of the output NMOS, from each step to the end of its level.

* ------------------------------------------------------------------------------
* Devices read: the one place that names them
* ------------------------------------------------------------------------------
* Branch devices are instance names under xdut.xcore.xsum, one list for each
* kit model. Fold-away devices follow the tails, so they are not branches.
* Each output device is its finger name less the number, its finger count and
* its kit model, under xdut.xoutput; every finger is summed.
.control
set branch_pfet_lvt = ( xco xci xfi1 xfo1 )
set branch_nfet_lvt = ( xbco xbci )
set branch_nfet     = ( xbsi xbso )
set output_p = ( xpout 50 pfet_01v8_lvt )
set output_n = ( xnout 10 nfet_01v8_lvt )
.endc

* Device probes need the schematic core, which the extracted cell core is not.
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

* every finger of an output device, name01, name02 and so on, with the sign
* that makes its drain current positive and the column of its total
foreach side 1 2
  if $side = 1
    set out = ( $output_p -1 out_pmos )
  else
    set out = ( $output_n 1 out_nmos )
  end
  let k = 1
  while k <= $out[2]
    if k < 10
      set name = {$out[1]}0{$&k}
    else
      set name = {$out[1]}{$&k}
    end
    save @m.xdut.xoutput.{$name}.msky130_fd_pr__{$out[3]}[id]
    let k = k + 1
  end
end

tran 0.1n 4.5u 0 1n

set columns = ( v(src) v(vout) )
foreach dev $branch_pfet_lvt
  let branch_{$dev} = -@m.{$sum}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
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
    set out = ( $output_p -1 out_pmos )
  else
    set out = ( $output_n 1 out_nmos )
  end
  let {$out[5]} = 0 * v(vout)
  let k = 1
  while k <= $out[2]
    if k < 10
      set name = {$out[1]}0{$&k}
    else
      set name = {$out[1]}{$&k}
    end
    let {$out[5]} = {$out[5]} + {$out[4]} * @m.xdut.xoutput.{$name}.msky130_fd_pr__{$out[3]}[id]
    let k = k + 1
  end
  set columns = ( $columns {$out[5]} )
end
wrdata step_currents.txt $columns
.endc
.end
