dhatu ctrl sleep bench
* ==============================================================================
* ctrl_sleep.sp  supply current of the logic alone with EN low
* ==============================================================================
* The logic shares VDD with the amplifier, so its own share of the disabled
* current is taken here, from a copy of the cell on a supply of its own.
* Outputs carry an estimate of the gate loads of the blocks they drive.
.include $ROOT/circuit/ctrl.spice
.include $ROOT/benches/loads.spice

vdd   vdd 0 {vdd}
vaux  vaux 0 {vdd}
ven   enin 0 0
xen   vaux 0 enin en pindrive
vtm   tmin 0 0
xtm   vaux 0 tmin tm pindrive
vclk  clkin 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
xclk  vaux 0 clkin clk pindrive
xdut  vdd 0 en tm pd pd_b tb tb_b clk rdy ctrl

* next stage
cpd   pd   0 0.2p
cpdb  pd_b 0 0.2p
ctb   tb   0 0.05p
ctbb  tb_b 0 0.05p
crdy  rdy  0 0.02p

.control
tran 1n 3u 0 2n

* 40 CLK periods, once the flops have reset
meas tran idd avg i(vdd) from=1u to=3u
let supply_ua = -idd * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
