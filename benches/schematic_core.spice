* ==============================================================================
* schematic_core.spice  the amplifier with its core as a schematic
* ==============================================================================
* Devices of the extracted core are renumbered, so @m probes find nothing
* there. Benches that read inner currents use amplifier_schematic, whose core
* is built from the block netlists under a name that signoff neither replaces
* nor extracts. Extraction adds capacitance only, so DC currents are those of
* the drawn core.
*
* Both subcircuits copy core and amplifier from the circuit with core renamed,
* and tests/test_benches.py holds them equal.
.include $ROOT/circuit/input_pairs.spice
.include $ROOT/circuit/summing.spice

.subckt core_schematic VDD VSS PD PD_B INP INN NB PB NC PCTRL NCTRL VRN VRP TREF TRIM0
+ TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 GP GN
xpairs VDD VSS INP INN NB PB VRN VRP TA TB NT PT DN1 DN2 DP1 DP2 input_pairs
xsum   VDD VSS PD PD_B DN1 DN2 DP1 DP2 NT PT NB PB NC PCTRL NCTRL TREF TRIM0 TRIM1 TRIM2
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
