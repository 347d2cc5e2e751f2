* ==============================================================================
* output.spice  class-AB push-pull output stage
* ==============================================================================

.subckt output VDD VSS NB PB GP GN VOUT IREP PCTRL NCTRL

* ------------------------------------------------------------------------------
* Output PMOS, 50 unit fingers
* ------------------------------------------------------------------------------
xpout01    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1  $ unit finger; L = 1.5 holds GP 0.55 V below VDD at ff_hot
xpout02    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout03    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout04    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout05    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout06    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout07    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout08    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout09    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout10    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout11    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout12    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout13    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout14    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout15    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout16    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout17    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout18    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout19    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout20    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout21    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout22    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout23    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout24    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout25    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout26    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout27    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout28    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout29    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout30    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout31    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout32    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout33    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout34    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout35    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout36    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout37    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout38    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout39    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout40    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout41    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout42    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout43    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout44    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout45    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout46    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout47    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout48    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout49    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpout50    VOUT     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1

* ------------------------------------------------------------------------------
* Output NMOS, 10 unit fingers
* ------------------------------------------------------------------------------
xnout01    VOUT     GN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1  $ unit finger, 3.3 uA/um, moderate inversion
xnout02    VOUT     GN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1
xnout03    VOUT     GN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1
xnout04    VOUT     GN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1
xnout05    VOUT     GN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1
xnout06    VOUT     GN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1
xnout07    VOUT     GN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1
xnout08    VOUT     GN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1
xnout09    VOUT     GN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1
xnout10    VOUT     GN       VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1

* ------------------------------------------------------------------------------
* Quiescent current replica
* ------------------------------------------------------------------------------
xreplica   IREP     GP       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1  $ one xpout finger, 1:50

* ------------------------------------------------------------------------------
* Floating class-AB control
* ------------------------------------------------------------------------------
* Each control device is split into two equal devices in series, so that two
* off LVT devices sit between GP and GN when both are pulled to the rails while
* disabled. The translinear stacks use the same series pairs to stay matched.
xpctrla    PSPLIT   PCTRL    GP       GP       sky130_fd_pr__pfet_01v8_lvt w=32  l=0.5  ad=9.28  as=9.28  pd=64.58 ps=64.58 nf=1  $ weak inversion at 16 uA, own well
xpctrlb    GN       PCTRL    PSPLIT   GP       sky130_fd_pr__pfet_01v8_lvt w=32  l=0.5  ad=9.28  as=9.28  pd=64.58 ps=64.58 nf=1
xnctrla    NSPLIT   NCTRL    GN       VSS      sky130_fd_pr__nfet_01v8_lvt w=16  l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58 nf=1  $ weak inversion at 16 uA
xnctrlb    GP       NCTRL    NSPLIT   VSS      sky130_fd_pr__nfet_01v8_lvt w=16  l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58 nf=1

* ------------------------------------------------------------------------------
* PMOS translinear stack
* ------------------------------------------------------------------------------
xpstack01  PSTACK   PSTACK   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1  $ nine fingers set the output quiescent current
xpstack02  PSTACK   PSTACK   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpstack03  PSTACK   PSTACK   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpstack04  PSTACK   PSTACK   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpstack05  PSTACK   PSTACK   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpstack06  PSTACK   PSTACK   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpstack07  PSTACK   PSTACK   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpstack08  PSTACK   PSTACK   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpstack09  PSTACK   PSTACK   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5  ad=0.435 as=0.435 pd=3.58  ps=3.58  nf=1
xpbias1a   PBIASMID PCTRL    PSTACK   PSTACK   sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58 nf=1  $ one xpctrl pair at 10 uA, own well
xpbias1b   PCTRL    PCTRL    PBIASMID PSTACK   sky130_fd_pr__pfet_01v8_lvt w=20  l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58 nf=1
xpsink     PCTRL    NB       VSS      VSS      sky130_fd_pr__nfet_01v8     w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1  $ 10 uA unit sink

* ------------------------------------------------------------------------------
* NMOS translinear stack
* ------------------------------------------------------------------------------
xnstack    NSTACK   NSTACK   VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=3   l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1  $ one xnout finger, 1:10
xnbias1a   NBIASMID NCTRL    NSTACK   VSS      sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 nf=1  $ one xnctrl pair at 10 uA
xnbias1b   NCTRL    NCTRL    NBIASMID VSS      sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58 nf=1
xnsource   NCTRL    PB       VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=8   l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1  $ 10 uA unit source

* Control-line bypass
* The PMOS stack's noise reaches both output gates, so PCTRL is held to VDD
* above a few MHz. The same capacitor on NCTRL cost 4 degrees of phase
* margin at ff_hot and is left out.
xbpp       PCTRL    VDD               sky130_fd_pr__cap_mim_m3_1  w=30  l=33     $ 2 pF

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
xccp       GP       PZERO             sky130_fd_pr__cap_mim_m3_1  w=12.7 l=12.7    $ 0.33 pF
xrzp       PZERO    VOUT     VSS      sky130_fd_pr__res_high_po   w=1    l=27    $ 10.5 kohm, zero in the left half-plane
xccn       GN       NZERO             sky130_fd_pr__cap_mim_m3_1  w=17.15 l=17.15  $ 0.60 pF
xrzn       NZERO    VOUT     VSS      sky130_fd_pr__res_high_po   w=1    l=13.5  $ 5.25 kohm, zero in the left half-plane

* ------------------------------------------------------------------------------
* Wire loads (estimate)
* ------------------------------------------------------------------------------
cwnb       NB       VSS      20f
cwpb       PB       VSS      20f
cwgp       GP       VSS      20f
cwgn       GN       VSS      20f
cwvout     VOUT     VSS      20f
cwirep     IREP     VSS      20f
cwpctrl    PCTRL    VSS      20f
cwnctrl    NCTRL    VSS      20f

.ends output
