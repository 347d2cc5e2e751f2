* ==============================================================================
* summing.spice  folded-cascode summing stage with crossover trim
* ==============================================================================
* Every load carries a fixed current. The part of each fold current that
* follows a tail is supplied by fold-away devices (xfa, xga) mirrored from a
* quarter copy of that tail (NT, PT), so the fold sources and the bottom
* mirror see only the branch current.

.subckt summing VDD VSS PD PD_B DN1 DN2 DP1 DP2 NT PT NB PB NC PCTRL NCTRL TREF TRIM0
+ TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUT TA TB GP GN

* ------------------------------------------------------------------------------
* Branch current
* ------------------------------------------------------------------------------
* The branch current is also the slew current of each output gate, so it is
* taken from the trim reference and not from the tails' reference. The fold
* sources' gate line swings 0.9 V at wake-up, which the 8 uA sink covers
* within the wake time at ss_cold.
xbrc  BRN  TREF VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two trim units, 2 uA
xbrd  BRN  BRN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=2    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbrs  PF   BRN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4     l=2    nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 8 uA
xpfd  PF   PF   SPF  VDD  sky130_fd_pr__pfet_01v8_lvt w=28    l=2    nf=2 ad=4.06 as=8.12 pd=29.16 ps=58.32  $ fold-source density
xpfp  PF   PD_B VDD  VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Top fold sources and fold-away devices
* ------------------------------------------------------------------------------
xfi1  DN2  PF   SFI  VDD  sky130_fd_pr__pfet_01v8_lvt w=96    l=2    nf=4 ad=13.9 as=20.9 pd=97.16 ps=145.7  $ 27 uA, 192 um2 for offset; regular Vt needs a 1.4 V gate swing at ss_cold, too slow to wake
xfo1  DN1  PF   SFO  VDD  sky130_fd_pr__pfet_01v8_lvt w=96    l=2    nf=4 ad=13.9 as=20.9 pd=97.16 ps=145.7
xtd   NT   NT   VDD  VDD  sky130_fd_pr__pfet_01v8     w=48    l=2    nf=4 ad=6.96 as=10.4 pd=49.16 ps=73.74  $ half a fold-away device
xfa1  DN1  NT   VDD  VDD  sky130_fd_pr__pfet_01v8     w=96    l=2    nf=8 ad=13.9 as=17.4 pd=98.32 ps=122.9  $ half the N tail
xfa2  DN2  NT   VDD  VDD  sky130_fd_pr__pfet_01v8     w=96    l=2    nf=8 ad=13.9 as=17.4 pd=98.32 ps=122.9
* Keep-alive
* Each tail copy line keeps a quarter unit when its tail is off, less the
* copy's own drive past zero (0.6 uA left at ss_cold), so a step moves NT by
* about 0.17 V and not the 0.4 V that left DN1 without its fold-away current
* for 50 ns at ss_cold. The fold-away devices return twice the keep-alive to
* each fold node, which the fold sources give up.
xnk   NT   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=2    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keep-alive, quarter unit

* Fold-source degeneration
* A 0.13 V drop cuts the fold sources' current mismatch and noise to a
* third. The fold-away devices are left without it: degenerated the same way,
* they made the crossover step jump by 38 mV between neighbouring trim codes.
xrfi  VDD  SFI  VSS  sky130_fd_pr__res_high_po w=1    l=14.7   $ 5 kohm
xrfo  VDD  SFO  VSS  sky130_fd_pr__res_high_po w=1    l=14.7
xrpf  VDD  SPF  VSS  sky130_fd_pr__res_high_po w=1    l=49.6   $ 16.9 kohm, 3.4 times xrfo

* ------------------------------------------------------------------------------
* Top cascodes
* ------------------------------------------------------------------------------
* L = 1 because their drains sit 0.2 V (xco) and 0.8 V (xci) below their
* sources, and at L = 0.5 the DIBL difference moves DN1 against DN2.
xci   BI   PCS  DN2  VDD  sky130_fd_pr__pfet_01v8_lvt w=128   l=1    nf=16 ad=18.6 as=20.9 pd=132.6 ps=149.2  $ weak inversion, least Vdsat
xco   GP   PCS  DN1  VDD  sky130_fd_pr__pfet_01v8_lvt w=128   l=1    nf=16 ad=18.6 as=20.9 pd=132.6 ps=149.2

* ------------------------------------------------------------------------------
* Cascode gate line
* ------------------------------------------------------------------------------
xcsk  PCS NB   VSS VSS sky130_fd_pr__nfet_01v8     w=4   l=2   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit sink, 10 uA
xcsd  PCS PCS  PCSR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.6 ps=20.6
* The resistor sets the drop where it is smallest (ss_cold) and the output
* PMOS replica clamps it where the output PMOS needs the least Vsg (ff_hot),
* so xco stays out of triode at ff_hot and the fold sources keep 0.25 V at
* ss_cold.
xcsr  VDD PCSR VSS sky130_fd_pr__res_high_po w=0.35 l=56.5                                               $ 62 kohm
xcsq  PCSR PCSR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=39 l=1.5 nf=26 ad=5.66 as=6.09 pd=46.5 ps=50.1  $ output PMOS replica, its 1.5 um fingers

* Sleep
* VOUT is parked at VDD, which holds the P pair's clamp follower on, so
* every path from DP1 and DP2 to VSS must be cut. The diode alone leaves PCS
* one threshold below VDD, where xci still charges BI up and the bottom
* mirror turns on.
xcsp  PCS PD_B VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbip  BI  PD   VSS  VSS sky130_fd_pr__nfet_01v8     w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bottom cascoded mirror and fold-away devices
* ------------------------------------------------------------------------------
xbci  BI   NC   DP2  VSS  sky130_fd_pr__nfet_01v8_lvt w=24    l=0.5  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xbco  GN   NC   DP1  VSS  sky130_fd_pr__nfet_01v8_lvt w=24    l=0.5  nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xbsi  DP2  BI   SBI  VSS  sky130_fd_pr__nfet_01v8     w=12    l=0.75 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74  $ branch current less twice the PT keep-alive
xbso  DP1  BI   SBO  VSS  sky130_fd_pr__nfet_01v8     w=12    l=0.75 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xgd   PTI  PTI  SGD  VSS  sky130_fd_pr__nfet_01v8     w=24    l=2    nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ half a fold-away device
xga1  DP1  PTI  SG1  VSS  sky130_fd_pr__nfet_01v8     w=48    l=2    nf=4 ad=6.96 as=10.4 pd=49.16 ps=73.74  $ half the P tail
xga2  DP2  PTI  SG2  VSS  sky130_fd_pr__nfet_01v8     w=48    l=2    nf=4 ad=6.96 as=10.4 pd=49.16 ps=73.74
xpk   PTI  PB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ keep-alive, quarter unit

* Sleep
* The P tail copies leak about 0.3 uA into PT at ff_hot, which xga1 would
* copy twice over out of DP1, fed by the P pair that the parked VOUT holds
* on. The copies are cut from the fold-away diode and PTI is held at VSS.
xpts  PT   PD_B PTI  VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptp  PTI  PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Degeneration, about 0.13 V at the branch current and 0.09 V at the
* largest fold-away current, so the loads' noise and mismatch fall without
* leaving saturation
xrbi  SBI  VSS  VSS  sky130_fd_pr__res_high_po w=1 l=14.7   $ 5 kohm
xrbo  SBO  VSS  VSS  sky130_fd_pr__res_high_po w=1 l=14.7
xrgd  SGD  VSS  VSS  sky130_fd_pr__res_high_po w=1 l=14.7   $ 5 kohm, twice xrg1 at half the current
xrg1  SG1  VSS  VSS  sky130_fd_pr__res_high_po w=1 l=7.2    $ 2.5 kohm
xrg2  SG2  VSS  VSS  sky130_fd_pr__res_high_po w=1 l=7.2

* ==============================================================================
* Crossover trim
* ==============================================================================
* Offset binary: bit k steers 2^k units to TA when set and to TB when clear,
* so the sum into the two resistors stays at 63 units for every code.
*   V(TA) - V(TB) = (2 code - 63) x 0.237 uA x 7.0 kohm      (3.3 mV a code)
* The unit is V/R from the bias and the resistors are the same poly, so the
* trim voltage does not move with temperature.
* The P-region offset follows (Id/gm) ln(1 + z) of the pair, where z is the
* replicas' current difference over a pair device's current. Code 0 thus
* reaches about 3 mV further than code 63, and at code 32 both replica
* gates sit 52 mV above VOUT, which cuts their share. 7.0 kohm lets code 63
* reach 16 mV at slow devices; a code then moves the step by 0.59 to
* 0.67 mV from slow to fast devices (trim range bench).

* Bit inverters
xi0p  TRIM0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi0n  TRIM0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p  TRIM1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n  TRIM1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p  TRIM2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n  TRIM2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3p  TRIM3B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3n  TRIM3B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi4p  TRIM4B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4n  TRIM4B TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi5p  TRIM5B TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi5n  TRIM5B TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Unit sources on TREF (1 uA in w=2 l=4), each steered to TA or TB
* Every unit carries its current at every code. A unit that is switched off
* leaves its channel at TA or TB, which couples their 1.2 V swing into TREF
* and so into the branch current.
* Bits 3 to 5 are 4.02 um fingers of 8 units each. A narrow l=4 device
* carries 13 % more per width than these fingers at tt and about the same
* at ss, so bits 0 and 1 are l=8, which tracks within 7 %, and the widths of
* bits 0 to 2 are set for binary currents at tt.
xu0   S0   TREF   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.955 l=8 nf=1 ad=0.277 as=0.277 pd=2.49 ps=2.49  $ 1 unit, 0.237 uA
xa0s  TA   TRIM0B S0   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0s  TB   TRIM0  S0   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1   S1   TREF   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.035 l=8 nf=1 ad=0.59 as=0.59 pd=4.65 ps=4.65  $ 2 units
xa1s  TA   TRIM1B S1   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1s  TB   TRIM1  S1   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2   S2   TREF   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.88 l=4 nf=1 ad=0.545 as=0.545 pd=4.34 ps=4.34  $ 4 units
xa2s  TA   TRIM2B S2   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2s  TB   TRIM2  S2   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3   S3   TREF   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.02 l=4 nf=1 ad=1.17 as=1.17 pd=8.62 ps=8.62  $ 8 units
xa3s  TA   TRIM3B S3   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3s  TB   TRIM3  S3   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4   S4   TREF   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.04 l=4 nf=2 ad=1.17 as=2.33 pd=8.62 ps=17.2  $ 16 units
xa4s  TA   TRIM4B S4   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4s  TB   TRIM4  S4   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5   S5   TREF   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.08 l=4 nf=4 ad=2.33 as=3.5 pd=17.2 ps=25.9  $ 32 units
xa5s  TA   TRIM5B S5   VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5s  TB   TRIM5  S5   VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Trim resistors to VOUT
xra   TA  VOUT VSS sky130_fd_pr__res_high_po w=0.35 l=6.05  $ 7.0 kohm
xrb   TB  VOUT VSS sky130_fd_pr__res_high_po w=0.35 l=6.05

.ends summing
