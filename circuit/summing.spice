* ==============================================================================
* summing.spice  folded-cascode summing stage with crossover trim
* ==============================================================================
* DN1 and DP1 come from the INP devices and fold into the output branch.
* Each top fold source carries the branch current plus half the N tail
* (mirrored from NT), so the branch current stays at 10 uA over the whole
* input range. The input branch folds straight into the bottom mirror.

.subckt summing VDD VSS PD PD_B DN1 DN2 DP1 DP2 NT NB PB NC PCTRL NCTRL TREF TRIM0
+ TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUT TA TB GP GN

* ------------------------------------------------------------------------------
* Top fold sources
* ------------------------------------------------------------------------------
* At ff_hot GP sits only 0.55 V below VDD, and the fold source and the
* output cascode must both fit in it with the source carrying up to 95 uA.
xtu   NT  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=4   l=2 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA branch current, unit sink
xtd   NT  NT  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=8  ad=18.6 as=23.2 pd=130  ps=163   $ 10 to 95 uA, Vdsat 0.29 V at ff_hot
xfi1  DN2 NT  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=8  ad=18.6 as=23.2 pd=130  ps=163   $ 1:1
xfo1  DN1 NT  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=8  ad=18.6 as=23.2 pd=130  ps=163   $ 1:1

* ------------------------------------------------------------------------------
* Top cascodes
* ------------------------------------------------------------------------------
* L = 1 because their drains sit 0.2 V (xco) and 0.8 V (xci) below their
* sources, and at L = 0.5 the DIBL difference moves DN1 against DN2 by enough
* to give 0.8 mV of INL at ff_hot.
xci   BI  PCS DN2 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.6 as=20.9 pd=133  ps=149   $ weak inversion, least Vdsat
xco   GP  PCS DN1 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.6 as=20.9 pd=133  ps=149

* ------------------------------------------------------------------------------
* Cascode gate line
* ------------------------------------------------------------------------------
* The cascodes have a gate line of their own. PC must sit where the bias
* core's sources need it, which leaves the fold sources 0.2 V more than they
* need at ff_hot. Here the drop across xfo1 is I R plus the diode's Vsg less
* the cascode's, about 0.33 V at ff_hot and 0.17 V at ss_cold.
xcsk  PCS NB   VSS VSS sky130_fd_pr__nfet_01v8     w=4   l=2   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit sink, 10 uA
xcsd  PCS PCS  PCSR VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.6 ps=20.6  $ density of the PC diode
xcsr  VDD PCSR VSS sky130_fd_pr__res_high_po w=0.35 l=17.3                                               $ 19 kohm

* Sleep
* VOUT is parked at VDD, which holds the P pair's clamp follower on, so
* every path from DP1 and DP2 to VSS must be cut. The diode alone leaves PCS
* one threshold below VDD, where xci still charges BI up and the bottom
* mirror turns on. The boost detector's gate line is pulled to VDD, which
* cuts it at tt and ss_cold. At ff_hot it still passes about 0.12 uA from
* DP1, which holds SW 0.1 V below VDD, so xsd5 passes about 0.27 uA into GN,
* which sleep holds at VSS.
xcsp  PCS PD_B VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbip  BI  PD   VSS  VSS sky130_fd_pr__nfet_01v8     w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp  SBG PD_B VDD  VDD sky130_fd_pr__pfet_01v8     w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bottom cascoded mirror
* ------------------------------------------------------------------------------
* The mirror pole at BI sits near the crossover. At 16/2 the drawn core
* leaves 45 degrees of phase margin at ff_hot and at 12/1.5 51 degrees,
* with 2.25 times the gate area of 8/1 for matching.
xbci  BI  NC  DP2 VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbco  GN  NC  DP1 VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbsi  DP2 BI  VSS VSS sky130_fd_pr__nfet_01v8     w=12 l=1.5 nf=3 ad=1.74 as=2.32 pd=12.6 ps=16.6  $ 10 to 50 uA
xbso  DP1 BI  VSS VSS sky130_fd_pr__nfet_01v8     w=12 l=1.5 nf=3 ad=1.74 as=2.32 pd=12.6 ps=16.6

* ------------------------------------------------------------------------------
* Falling-edge slew boost
* ------------------------------------------------------------------------------
* On a falling step the P tail lands on DP1 and cuts xbco off, so GN would
* rise on the branch current alone. xsd1 opens once DP1 climbs and its
* current is copied 1:1 into GN. Its gate line is one Vsg of a back-biased
* LVT PMOS below a source follower from NC. At tt and ss_cold that is at or
* below VSS, so xsr3 sits in triode and the onset is xsd1's own threshold
* (DP1 near 1.1 V at ss_cold). At ff_hot the line rises to about 0.13 V and
* holds xsd1 to some 40 nA at rest.
xsr1  VDD  NC   SR1  VSS sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ follower from NC
xsr2  SBG  SBG  SR1  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsr3  SBG  NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=1   l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd1  SZ   SBG  DP1  VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ detector
xsd2  SZ   SZ   VSS  VSS sky130_fd_pr__nfet_01v8     w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd3  SW   SZ   VSS  VSS sky130_fd_pr__nfet_01v8     w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd4  SW   SW   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=1   nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsd5  GN   SW   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=1   nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ L = 1 so GN keeps its gain at ff_hot

* ==============================================================================
* Crossover trim
* ==============================================================================
* Offset binary: bit k steers 2^k units to TA when set and to TB when clear,
* so the sum into the two resistors stays at 63 units for every code.
*   V(TA) - V(TB) = (2 code - 63) x 0.25 uA x 4 kohm      (2 mV a code)
* The unit is V/R from the bias and the resistors are the same poly, so the
* step does not move with temperature.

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

* Head switches, then unit sources on TREF (1 uA in w=2 l=4)
xa0s  SA0 TRIM0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa0   TA  TREF   SA0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 unit, 0.25 uA
xb0s  SB0 TRIM0  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0   TB  TREF   SB0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa1s  SA1 TRIM1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1   TA  TREF   SA1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 units
xb1s  SB1 TRIM1  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1   TB  TREF   SB1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2s  SA2 TRIM2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2   TA  TREF   SA2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units
xb2s  SB2 TRIM2  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2   TB  TREF   SB2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3s  SA3 TRIM3B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3   TA  TREF   SA3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 units
xb3s  SB3 TRIM3  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3   TB  TREF   SB3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4s  SA4 TRIM4B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4   TA  TREF   SA4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ 16 units
xb4s  SB4 TRIM4  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4   TB  TREF   SB4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xa5s  SA5 TRIM5B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa5   TA  TREF   SA5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=16.6 ps=24.9  $ 32 units
xb5s  SB5 TRIM5  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5   TB  TREF   SB5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=16.6 ps=24.9

* Trim resistors to VOUT
xra   TA  VOUT VSS sky130_fd_pr__res_high_po w=0.35 l=3.05  $ 4 kohm
xrb   TB  VOUT VSS sky130_fd_pr__res_high_po w=0.35 l=3.05

.ends summing
