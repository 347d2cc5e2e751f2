dhatu ugf bench
* ==============================================================================
* ugf.sp  loop unity-gain frequency and core transconductance over the input range
* ==============================================================================
* The input steps by 10 mV over 0.6 to 1.0 V, where the handover lies, and
* by 50 mV elsewhere. dhatu.post ugf holds the same list of levels.
*
* FB carries the pair gates and the trim resistors only, so opening the
* loop there with an inductor and a capacitor leaves the output loaded as in
* use, less the pair gates' few hundred fF.
.include $ROOT/circuit/dhatu.spice
.include $ROOT/benches/loads.spice

vdd   vdd 0 {vdd}
vaux  vaux 0 {vdd}
vsrc  src 0 dc 0.8
rsrc  src vin 1k
ven   en 0 {vdd}
vtm   tm 0 0
vclk  clk 0 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code=32
xdut  vdd 0 vin vout fb en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy amplifier

* loop opened at FB: closed for DC through lbreak, driven for AC through cinject
lbreak vout fb 1meg
cinject fb inject 1
vinject inject 0 dc 0 ac 1
xsamp vaux 0 vout cs vaux sampler
xbus  tbv tbi busidle

* ------------------------------------------------------------------------------
* Core transconductance, a second instance arranged as in core_gm.sp
* ------------------------------------------------------------------------------
* It shares only the supply and the trim word with the loop above, so in the
* one AC analysis each sees its own source alone. The loop is closed for DC
* through lgmbreak. At the sweep's lowest frequency the 1 F capacitors hold
* GP, GN and INN at AC ground, and the current into them is the core's
* output current for 1 V.
vgmin   gminp 0 dc 0.8 ac 1
vgmrep  gmirep 0 0.9
xgmbias vdd 0 vdd gmnb gmpb gmnc gmpc gmvrn gmvrp gmtref bias
xgmcore vdd 0 0 vdd gminp gminn gmnb gmpb gmnc gmpctrl gmnctrl gmvrn gmvrp gmtref
+       t0 t1 t2 t3 t4 t5 gmgp gmgn core
xgmout  vdd 0 gmnb gmpb gmgp gmgn gmout gmirep gmpctrl gmnctrl output
cgmload gmout 0 2p
lgmbreak gmout gminn 1meg
cgminn  gminn 0 1
cgmgp   gmgp gmsink 1
cgmgn   gmgn gmsink 1
vgmsink gmsink 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout) v(fb) i(vgmsink)
let level = 200
while level <= 1400
  alter vsrc dc = level / 1000
  alter vgmin dc = level / 1000
  ac dec 40 100k 1g
  wrdata ugf_{$&level}.txt v(vout) v(fb) i(vgmsink)
  if (level ge 600) & (level lt 1000)
    let level = level + 10
  else
    let level = level + 50
  end
end
.endc
.end
