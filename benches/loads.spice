* ==============================================================================
* loads.spice  sampling switch, sampling capacitor and tester
* ==============================================================================
* These belong to the ADC and the production tester, not to the IP. The
* switch and capacitor are kit devices, as the ADC will build them.

* ------------------------------------------------------------------------------
* Sampling switch and 2 pF, tracking while PHI is high
* ------------------------------------------------------------------------------
.subckt sampler VDD VSS IN CS PHI
xdrv1 PHI  VSS VSS VDD VDD PHIB sky130_fd_sc_hd__inv_4
xdrv2 PHIB VSS VSS VDD VDD PHIN sky130_fd_sc_hd__inv_4
* LVT devices because a regular-threshold gate is open near 0.9 V at
* 1.62 V and -40 C (89 kohm there). These stay under 640 ohm over 0.2 to
* 1.4 V at every corner (sampler_ron bench), 1.3 ns with the 2 pF.
xsn   IN PHIN CS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xsp   IN PHIB CS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xcs   CS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=33  $ 2.00 pF
cwin  IN VSS 50f
.ends sampler

* ------------------------------------------------------------------------------
* Production tester on the test bus
* ------------------------------------------------------------------------------
* TBI is held at 0.9 V; the current into that source is the replica reading.
.subckt tester TBV TBI
rtbv  TBV 0 10meg
ctbv  TBV 0 50p
vtbi  TBI 0 0.9
.ends tester

* ------------------------------------------------------------------------------
* Idle test-bus lines (application board, TM low)
* ------------------------------------------------------------------------------
.subckt busidle TBV TBI
rtbv  TBV 0 100meg
ctbv  TBV 0 2p
rtbi  TBI 0 100meg
ctbi  TBI 0 2p
.ends busidle

* ------------------------------------------------------------------------------
* Trim word, offset binary
* ------------------------------------------------------------------------------
.subckt trimword VDD VSS T0 T1 T2 T3 T4 T5 code=32
vt0   T0 VSS {vdd*(floor(code/1)  - 2*floor(code/2))}
vt1   T1 VSS {vdd*(floor(code/2)  - 2*floor(code/4))}
vt2   T2 VSS {vdd*(floor(code/4)  - 2*floor(code/8))}
vt3   T3 VSS {vdd*(floor(code/8)  - 2*floor(code/16))}
vt4   T4 VSS {vdd*(floor(code/16) - 2*floor(code/32))}
vt5   T5 VSS {vdd*(floor(code/32) - 2*floor(code/64))}
.ends trimword

* ------------------------------------------------------------------------------
* Digital pin driver, as a reset register would drive EN
* ------------------------------------------------------------------------------
.subckt pindrive VDD VSS IN OUT
xbuf  IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
.ends pindrive
