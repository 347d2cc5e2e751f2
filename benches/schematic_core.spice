* ==============================================================================
* schematic_core.spice  the amplifier with its core as a schematic
* ==============================================================================
* The cell core is simulated from its extracted layout, whose devices are
* renumbered, so @m probes of its inner devices find nothing there. Benches
* that read those currents instantiate amplifier_schematic instead: its core
* is built here from the two block netlists under a name of its own, which
* signoff neither replaces nor extracts, and the other cells stay as they are.
* Extraction adds capacitance only, so DC currents are those of the drawn core.
*
* These two subcircuits copy circuit/core.spice and the amplifier of
* circuit/dhatu.spice with core renamed; tests/test_benches.py holds them equal.
.include $ROOT/circuit/input_pairs.spice
.include $ROOT/circuit/summing.spice

.subckt core_schematic VDD VSS PD PD_B INP INN NB PB NC PCTRL NCTRL VRN VRP TREF TRIM0
+ TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 GP GN
xpairs VDD VSS INP INN NB PB VRN VRP TA TB NT DN1 DN2 DP1 DP2 input_pairs
xsum   VDD VSS PD PD_B DN1 DN2 DP1 DP2 NT NB PB NC PCTRL NCTRL TREF TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 TRIM5 INN TA TB GP GN summing
.ends core_schematic

.subckt amplifier_schematic VDD VSS VIN VOUT FB EN TM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIM5 TBV TBI CLK RDY
xctrl     VDD VSS EN TM PD PD_B TB TB_B CLK RDY ctrl
xbias     VDD VSS PD_B NB PB NC PC VRN VRP TREF bias
xcore     VDD VSS PD PD_B VIN FB NB PB NC PCTRL NCTRL VRN VRP TREF TRIM0 TRIM1 TRIM2
+         TRIM3 TRIM4 TRIM5 GP GN core_schematic
xoutput   VDD VSS NB PB GP GN VOUT IREP PCTRL NCTRL output
xswitches VDD VSS PD PD_B TB TB_B NB PB NC PC VRN VRP TREF GP GN PCTRL NCTRL VOUT
+         IREP TBV TBI switches
.ends amplifier_schematic
