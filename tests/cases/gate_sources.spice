* two devices and a resistor, for the threshold step bench's netlist edit
.subckt pair VDD VSS A B O
xm1  O  A  S  VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xm2  VDD B S  VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xr1  S  VSS VSS sky130_fd_pr__res_high_po w=1 l=14.7
.ends pair
