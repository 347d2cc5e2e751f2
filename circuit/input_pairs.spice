* ==============================================================================
* input_pairs.spice  complementary LVT pairs held at constant gm
* ==============================================================================
* Each current switch senses INP in a replica pair of its own, on a fixed
* current, so neither switch ever senses a node that the other one feeds.
* fn (share of the N replica on VRN) and fp (share of the P replica on VRP)
* set the tails:
*   N tail = IT (1 - 1.2 fn + 2.5 fp)     P tail = IT (1 - 1.2 fp + 2.5 fn)     IT = 20 uA
* NT draws a quarter of the N tail and PT sources a quarter of the P tail,
* so the summing stage can fold the tail currents away from its loads.
*
* Each switch diode carries a keep-alive of half a unit on top of its share,
* so its current stays between 5 and 15 uA and its mirrors, at L = 0.5,
* release within a few ns. In the middle region each tail is 7 uA of units
* plus the keep-alive through 5x less 2.4x. The 2.4x mirror is 20% strong,
* so at its own end of the range a tail is driven 4 uA past zero and its pair
* is cut off, not left on a difference of two equal currents. A follower
* gated by INN takes that 4 uA and parks the cut-off common source a
* threshold from INN. It is gated by INN alone: after a step away from its
* own end it goes on holding the common source against the pull of the INP
* gate until the new tail arrives, and it can never feed the INN device,
* whose gate stays a threshold above it. A follower from INP would drop the
* common source with the step and leave the new tail to recharge it.
*
* The 2.5x step (not 3x) keeps gm flat with the pairs in moderate inversion,
* where gm grows faster than the square root of the current.

.subckt input_pairs VDD VSS INP INN NB PB VRN VRP TA TB NT PT DN1 DN2 DP1 DP2

* ------------------------------------------------------------------------------
* NMOS pair, body on its own common source (deep n-well)
* ------------------------------------------------------------------------------
xmn1  DN1 INP CSN CSN sky130_fd_pr__nfet_01v8_lvt w=12   l=4   nf=2 ad=1.74  as=3.48  pd=12.6 ps=25.2  $ WL 48 um2 for offset, W/L 3 for gm match
xmn2  DN2 INN CSN CSN sky130_fd_pr__nfet_01v8_lvt w=12   l=4   nf=2 ad=1.74  as=3.48  pd=12.6 ps=25.2

* N tail: 7 uA, plus 5 (fp + 1/2), less 2.4 (fn + 1/2) replica currents
xtn   CSN NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2.8  l=2   nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ 0.7 unit, 7 uA
xbn   CSN FPD VSS VSS sky130_fd_pr__nfet_01v8     w=5    l=0.5 nf=5 ad=0.87  as=0.87  pd=7.74 ps=7.74  $ 5x of fp diode, 25 to 75 uA
xsn   CSN FND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.2  l=0.5 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56  $ 2.4x of fn diode, 12 to 36 uA
xcn   VSS INN CSN CSN sky130_fd_pr__pfet_01v8_lvt w=32   l=0.5 nf=4 ad=4.64  as=6.96  pd=33.16 ps=49.74  $ own n-well; wide and short, so the parked level moves little on a step

* ------------------------------------------------------------------------------
* PMOS pair, body on its own common source (own n-well)
* ------------------------------------------------------------------------------
xmp1  DP1 INP CSP CSP sky130_fd_pr__pfet_01v8_lvt w=48   l=2.5 nf=4 ad=6.96  as=10.4  pd=49.2 ps=73.7  $ WL 120 um2 for offset, gm equal to N pair
xmp2  DP2 INN CSP CSP sky130_fd_pr__pfet_01v8_lvt w=48   l=2.5 nf=4 ad=6.96  as=10.4  pd=49.2 ps=73.7

* P tail: 7 uA, plus 5 (fn + 1/2), less 2.4 (fp + 1/2) replica currents
xtp   CSP PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.6  l=2   nf=1 ad=1.62  as=1.62  pd=11.8 ps=11.8  $ 0.7 unit, 7 uA
xbp   CSP FND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15   l=0.5 nf=5 ad=2.61  as=2.61  pd=19.74 ps=19.74  $ 5x of fn diode, 25 to 75 uA
xsp   CSP FPD VSS VSS sky130_fd_pr__nfet_01v8     w=2.4  l=0.5 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96  $ 2.4x of fp diode, 12 to 36 uA
xcp   VDD INN CSP CSP sky130_fd_pr__nfet_01v8_lvt w=16   l=0.5 nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16  $ own deep n-well; wide and short, so the parked level moves little on a step

* ------------------------------------------------------------------------------
* Trim pair
* ------------------------------------------------------------------------------
* One finger of the P pair on the same common source, so its share follows
* the P pair's gm in every region. TA and TB sit 52 mV above VOUT at code 32
* and part by up to 105 mV at codes 0 and 63, so each finger carries 0.65
* of a pair finger's current at code 32 and 0.4 to 1.0 of it at the ends.
xrt1  DP1 TA  CSP CSP sky130_fd_pr__pfet_01v8_lvt w=12   l=2.5 nf=1 ad=3.48  as=3.48  pd=24.6 ps=24.6  $ 1:4 of a pair device
xrt2  DP2 TB  CSP CSP sky130_fd_pr__pfet_01v8_lvt w=12   l=2.5 nf=1 ad=3.48  as=3.48  pd=24.6 ps=24.6

* ------------------------------------------------------------------------------
* N switch replica
* ------------------------------------------------------------------------------
xrn1  VDD INP CRN CRN sky130_fd_pr__nfet_01v8_lvt w=16   l=0.5 nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16  $ W/L 32 for a sharp handover, small area to spare VRN
xrn2  FND VRN CRN CRN sky130_fd_pr__nfet_01v8_lvt w=16   l=0.5 nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16
xrnt  CRN NB  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=2   nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 10 uA replica tail
xfnk1 FND NB  FNK VSS sky130_fd_pr__nfet_01v8     w=4    l=2   nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ two units in series, 5 uA keep-alive
xfnk2 FNK NB  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=2   nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58
xfnd  FND FND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=0.5 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 5 to 15 uA, L = 0.5 for a fast gate line

* ------------------------------------------------------------------------------
* P switch replica
* ------------------------------------------------------------------------------
xrp1  VSS INP CRP CRP sky130_fd_pr__pfet_01v8_lvt w=32   l=0.5 nf=4 ad=4.64  as=6.96  pd=33.16 ps=49.74  $ W/L 64 for a sharp handover, small area to spare VRP
xrp2  FPD VRP CRP CRP sky130_fd_pr__pfet_01v8_lvt w=32   l=0.5 nf=4 ad=4.64  as=6.96  pd=33.16 ps=49.74
xrpt  CRP PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=2   nf=1 ad=2.32  as=2.32  pd=16.6 ps=16.6  $ 10 uA replica tail
xfpk1 FPD PB  FPK VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=2   nf=1 ad=2.32  as=2.32  pd=16.6 ps=16.6  $ two units in series, 5 uA keep-alive
xfpk2 FPK PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=2   nf=1 ad=2.32  as=2.32  pd=16.6 ps=16.6
xfpd  FPD FPD VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ 5 to 15 uA, L = 0.5 for a fast gate line

* ------------------------------------------------------------------------------
* Tail copies for the fold-away devices
* ------------------------------------------------------------------------------
* A quarter of each tail's three parts, so NT and PT follow their tails
* through cut-off too.
xnt0  NT   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.7   l=2    nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ quarter of xtn
xnt1  NT   FPD  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.25  l=0.5  nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08  $ quarter of xbn, one finger
xnt2  NT   FND  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1.8   l=0.5  nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ quarter of xsn
xpt0  PT   PB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1.4   l=2    nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ quarter of xtp
xpt1  PT   FND  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=3.75  l=0.5  nf=1 ad=1.09 as=1.09 pd=8.08 ps=8.08  $ quarter of xbp
xpt2  PT   FPD  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.6   l=0.5  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ quarter of xsp

* ------------------------------------------------------------------------------
* Switch reference decoupling
* ------------------------------------------------------------------------------
* A full step swings each replica's common source by about 0.6 V, and the
* reference device's gate carries that charge onto VRN or VRP. The bias
* block feeds these lines with 4 uA, so the replicas' small area and these
* 0.5 pF gate capacitors keep the kick near 30 mV; unbuffered, the line
* moved by 0.35 V and held the handover back for 20 ns.
xdrn  VSS VRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=6   nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 0.5 pF, inverted from 0.45 V
xdrp  VDD VRP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10   l=6   nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 0.5 pF

.ends input_pairs
