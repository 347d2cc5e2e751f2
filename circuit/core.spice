* ==============================================================================
* core.spice  input pairs and summing stage, the drawn unit
* ==============================================================================

.subckt core VDD VSS PD PD_B INP INN NB PB NC PCTRL NCTRL VRN VRP TREF TRIM0 TRIM1
+ TRIM2 TRIM3 TRIM4 TRIM5 GP GN
xpairs VDD VSS INP INN NB PB VRN VRP TA TB NT PT DN1 DN2 DP1 DP2 input_pairs
xsum   VDD VSS PD PD_B DN1 DN2 DP1 DP2 NT PT NB PB NC PCTRL NCTRL TREF TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 TRIM5 INN TA TB GP GN summing
.ends core
