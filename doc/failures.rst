.. ==============================================================================
.. failures.rst  design failures met on the way, with cause and fix
.. ==============================================================================

Failure Log
===========

Each entry gives the run that showed the failure, its cause and the fix.
Figures are from the schematic at the typical corner unless stated, taken
with ``signoff sim signoff/dhatu.toml BENCH --corner tt``.

1. Disabled current of 17.8 uA
------------------------------

The first disabled run drew 17.8 uA at typical, falling slowly as 1/t. With
EN low, GP is pulled to VDD and GN to VSS, but the gates of the floating
class-AB control (PCTRL, NCTRL) were left to drift off through their own
stack devices, so the control PMOS carried current from GP to GN for
microseconds. Both control gate lines are now ports of the output stage and
are pulled to their off rails by the switches block. The same run then gave
0.29 uA at typical. The row is held at ff_hot, where it still fails (see the
pending list).

2. Crossover step of 3.8 mV and a mid-range INL bump of 0.8 mV
---------------------------------------------------------------

The first cut gave an untrimmed offset of -4.3 mV with the P pair alone and
-0.5 mV with the N pair alone, and after trim an INL of 0.80 mV with a bump
in the middle of the range. An operating-point run showed two causes. The
top fold sources run close to their Vdsat, and the input branch (a diode
level shift, AI at 1.53 V) and the output branch (class-AB control, GP at
1.32 V) held their drains at different voltages, so the two 10 uA sources
differed by 0.8 uA. And the N tail copy fed to the fold sources was 17%
short at the top of the range, where the branch current fell to 3.4 uA.

The figures above and below come from operating points of the whole circuit
at typical, taken in a scratch copy of the power bench's netlist, and the
INL from ``signoff sim signoff/dhatu.toml inl --corner tt``.

The level shift was replaced by a floating current source that copies the
class-AB control and is biased by the same PCTRL and NCTRL lines, so both
branches sit at the same voltages. The tail copy was raised from a quarter
to a half of the N tail, with fingers of the same width as the devices it
copies. The untrimmed offsets became -0.63 mV (P alone) and -0.55 mV (N
alone), the branch current stays between 8.2 and 11 uA, and the INL after
trim fell to 0.12 mV.

3. Settling of 119 ns and phase margin of 42 degrees
----------------------------------------------------

Settle row, three attempts at typical:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Settling time
     - Error at 100 ns
     - Phase margin, sampling load
   * - 1
     - first cut, nulling resistors 0.8 and 0.7 kohm
     - 119.5 ns
     - 0.94 mV
     - 50.6 deg
   * - 2
     - floating current source and half-tail copy (entry 2)
     - 101.4 ns
     - 1.09 mV
     - 41.9 deg at 1.4 V
   * - 3
     - nulling resistors raised to 3 kohm
     - 97.7 ns
     - 0.25 mV
     - 50.2 deg
   * - 4
     - nulling resistors raised to 5 kohm
     - 88.0 ns
     - 0.14 mV
     - 56.2 deg

The falling step showed a slow tail of about 1 mV at 100 ns. Runs with bias
lines bypassed in a scratch copy reduced it, and keeping the zero-current
mirror nodes alive did not, so part of the tail is bias-line disturbance.
The loop runs at 47 MHz (ugf bench) rather than the 30 MHz planned,
because the pairs give about 260 uS rather than 150 uS (an operating point
of the first-cut core with a stand-in output stage, in a scratch deck run
with ``ngspice -b`` outside CI and not kept). A 5 kohm nulling resistor
moves the Miller
zero into the left half-plane, where its phase lead lifts the margin by
about 14 degrees and removes the ringing on the rising step.

4. Buffer stuck 33 mV high at ff_hot
------------------------------------

At ff, 1.98 V and 125 C the settle and function benches found the output
settled 33 mV above a 1.4 V input. Later runs at the same corner did not
show that figure. They showed the top fold sources of the summing stage
near triode above 1.2 V instead, with VOUT - VIN moving by 12 mV between
1.15 and 1.4 V. That cause and its fix are in entry 7.

5. Loop gain from the closed loop
---------------------------------

The first ugf bench took the return ratio from the follower's closed-loop
response, T = H / (1 - H). Near 0.8 V the input offset changes with the
input level as the pairs hand over, so H was 1.014 at low frequency and T
came out negative. The top level now wraps an ``amplifier`` cell whose
feedback input FB is a port, and the loop benches open the loop at FB with
an inductor and a capacitor.

6. Trim search at the corner's temperature
------------------------------------------

The INL bench is meant to find the trim code at 27 C and 1.8 V and then
sweep at the corner. It set the temperature with ``option temp`` before
``reset``, and ``reset`` restores the netlist's ``.temp``, so at ss_cold and
ff_hot both the search and the sweep ran at the corner's own temperature. A
diode and an nfet_01v8 in a libngspice session showed the order. The
temperature is now set after ``reset``. The first ``signoff run`` figures for
inl at ss_cold and ff_hot were taken with the fault.

7. Summing stage out of headroom at ff_hot
------------------------------------------

At ff_hot the output PMOS needs only 0.45 V of Vsg at its quiescent
current, so GP sits 0.45 V below VDD, and the top fold source and the
output cascode must both fit in that. The fold source carries up to 95 uA
(branch current plus half the N tail) with a Vdsat of 0.29 V, and the
shared PC line put its drain 0.35 V below VDD. The margin bench
(``signoff sim signoff/dhatu.toml margin --corner ff_hot``, schematic)
gave -95 mV for xco at VIN = 0.2 V. Attempts, each run with the margin
and settle benches at the three corners:

* Output PMOS at L = 2. Every margin at ff_hot became positive (least
  22 mV), but GP - GN fell to 78 mV at ss_cold and settle at tt rose from
  0.22 to 0.57 mV, from the larger gate capacitance on GP.
* Fold sources at twice the width. xfo1 gained room, xco did not, and
  settle at tt rose to 0.56 mV from the capacitance on DN1.
* A smaller PC offset resistor (39 kohm for 52 kohm). xco gained room, but
  the bias core's own PC-cascoded sources lost theirs, and NC moved up by
  135 mV, taking the room away from the bottom cascodes (xbco -71 mV).
* Narrower cascodes, to raise DN1 by a larger Vsg. The Vdsat grew faster
  than the Vsg, so the room of xfo1 and xco together fell from 132 to
  51 mV.

The fix gives the two top cascodes a gate line of their own in the summing
stage (a unit sink, a diode and 19 kohm), with the output PMOS at L = 1.5.
The least margin of any summing device is now 26 mV (xbco) at ff_hot,
35 mV at ss_cold and 57 mV at tt.

8. INL at ff_hot from cascode DIBL
----------------------------------

With every device in saturation, INL at ff_hot was still 0.81 mV
(``signoff sim signoff/dhatu.toml inl --corner ff_hot --samples 0``,
schematic), rising by 1.4 mV from 1.1 to 1.4 V. xci's drain sits 0.8 V
below its source and xco's 0.2 V, and at L = 0.5 their DIBL differs by
enough to move DN1 against DN2 by tens of mV. The fold sources carry up to
95 uA there, so that difference becomes an offset that grows with VIN.
Cascodes at L = 0.75 gave 0.75 mV, at L = 1 0.46 mV, and at L = 2 the
larger capacitance on DN1 raised settle at tt to 1.37 mV. L = 1 stands.

9. Falling step slew-limited on the branch current
--------------------------------------------------

On a falling step the P tail lands on DP1 and cuts xbco off, so GN rises
on the 10 uA branch current alone. At ss_cold the branch current is
6.2 uA and the step needed 150 ns. The settle bench at ss_cold
(``signoff sim signoff/dhatu.toml settle --corner ss_cold``, schematic)
gave 127 mV at 100 ns. Attempts:

* A PMOS from DP1 to GN with its gate at VSS. LVT: 4.2 mV at ss_cold, but
  at ff_hot it conducts from GN to DP1 at rest, in parallel with xbco, and
  INL at ff_hot rose to 3.7 mV. Regular threshold: 14.7 mV at ss_cold.
* The same detector into a 1:1 mirror into GN, gate at VSS. 7.2 mV at
  ss_cold, INL at ff_hot 0.73 mV from the mirror's output resistance on
  GN.
* The detector's gate on a replica of DP1 less one Vsg, the replica 4x
  wide, the mirror output at L = 1. This stands: 3.3 mV at ss_cold,
  0.17 mV at tt, INL at ff_hot 0.49 mV.

The remaining error at ss_cold comes from the input pairs. After the step
the N tail has gone within 20 ns, and the P tail only arrives 25 to 30 ns
after the step, because the over-cancelled P tail pulls CSP from 0.71 to
0.41 V once the clamp follower lets go.

10. Phase margin under 45 degrees
---------------------------------

With 0.36 pF Miller capacitors the loop bench
(``signoff sim signoff/dhatu.toml loop``, schematic) gave 41.8 degrees at
tt and 38.2 degrees at ff_hot with the sampling load, and 41.8 to 44.6
degrees with the tester at VIN = 0.2 V. With the slew boost a larger Cc
costs no settling. At 0.45 pF and a 7 kohm zero resistor the least margin
with the sampling load is 48.4 degrees (ff_hot, 0.8 V), and settle at tt
fell from 0.17 to 0.13 mV. With the tester the margin hardly moved, because
at VOUT = 0.2 V the test-bus gate is only 0.2 kohm and the tester's 50 pF
zero sits above the crossover. A 1.5 kohm resistor in series with the gate
lifts the least tester margin to 68.6 degrees and adds 0.2 mV of DC error
into the tester's 10 Mohm (testbus 0.30 mV at ss_cold, against 0.5 mV).

11. Sleep state never at rest
-----------------------------

With the output PMOS at L = 1.5, VOUT no longer rose to VDD in sleep. It
stopped near 1.53 V at tt and was still falling by 1.1 mV/us at 40 us, so
the disabled bench found no window at rest. A weak PMOS now parks VOUT at
VDD while EN is low. The common sources of the pairs drift by leakage for
about 38 us at tt, so the disabled record now runs for 80 us.


12. Current switches slow to hand the tail over
-----------------------------------------------

After a full-scale step the new tail arrived 24 to 38 ns late (switch_step
bench, ``signoff sim signoff/dhatu.toml switch_step``, schematic, on the
netlist before the fix). Three causes were found. The replica pairs'
reference devices carried the common-source swing onto VRN and VRP, which
moved by about 0.35 V and recovered through the bias block's 4 uA feed in
about 20 ns. The switch mirrors at L = 1 were slow. The clamp follower
gated by INP and INN let go as soon as INP stepped, and the over-cancelled
P tail then pulled CSP down to 0.41 V. The replicas are now a quarter of
the area at the same W/L, VRN and VRP carry 0.5 pF each inside the block,
the mirrors are at L = 0.5, and the clamp is one follower gated by INN
alone. The N tail now arrives within 4.3 to 6.5 ns at the three corners,
and the P tail within 6.3 ns at ff_hot, 11 ns at tt and 23 ns at ss_cold.
A level-shifted clamp reached 8.5 ns at ss_cold, but at tt it over-fed the
INP device (122 uA against a 71 uA tail) and was dropped.

13. Phase margin lost to the drawn core
---------------------------------------

With the drawn core extracted into the whole buffer, the loop bench at
tt and ff_hot (``signoff sim signoff/dhatu.toml loop``) gave 41.3 and
35.5 degrees with the sampling load, against 52.1 and 50.2 degrees on the
schematic, and settle at tt rose from 0.18 to 3.9 mV with an 83 mV
overshoot. Runs with the extracted netlist copied into a scratch tree show
where it goes. Without any extracted capacitance the margin at ff_hot,
0.8 V was 45 to 51 degrees, so the drawn devices themselves (junctions and
row-end dummies on the fold nodes) cost some of it. Removing only the
capacitance on DN1, DN2, DP1, DP2, BI and NT gave back 7 to 8 degrees,
while removing that on GP and GN, or on the pairs' own nets, gave back one
or two. Larger Miller capacitors (0.55 and 0.65 pF) restored the margin
at tt but not the settling. The fold nodes run the height of the core
today. The fix is a placement with the pairs, fold sources and cascodes
next to each other, and a higher pole at the fold nodes. It is open.

14. Slew at ss_cold still short
-------------------------------

With the falling-edge boost, settle at ss_cold stays at 3.3 mV on the
schematic and 17 to 27 mV on the drawn core. A step probe at ss_cold
(a scratch deck run with ``signoff sim`` outside CI) shows VOUT falling at
about 25 V/us while GP is dragged down by its Miller capacitor and the
output PMOS conducts up to 97 uA against the NMOS. Attempts, each run with
the settle bench at the three corners:

* A rising-edge boost, a detector on DN1 mirrored into GP on a gate line
  from PCS. No change at ss_cold (27 mV on the drawn core), and 1.0 mV at
  tt against 0.71 mV without it.
* The falling boost into GP instead of GN, and split equally between the
  two: 73 and 61 mV at ss_cold on the drawn core, against 17 mV into GN.
* A copy of a quarter or a half of the P tail added to NT, so that both
  fold sources carry it and the falling slew gets the P tail instead of
  the branch current. On the schematic, settle fell to 0.025 mV at tt and
  3.7 mV at ss_cold, but the extra current passes the floating class-AB
  devices and shifts the output's quiescent point with VIN. INL at
  ff_hot rose from 0.42 to 0.97 mV and power at 0.2 V from 0.69 to
  0.75 mW. With the floating-source copy put back on the input branch as
  well, the fold sources and bottom cascodes went into triode at ff_hot.

* Clamps from VDD on DN1 and DN2, so that the N pair cannot pull DN1 far
  down on a rising step: 0.64 mV at tt on the drawn core against 0.71 mV,
  no change elsewhere.
* A PMOS comparator on DP1 against a follower from NC, switching its own
  tail into GN, on the schematic: 5.1 mV at ss_cold (no change) and INL of
  1.8 to 2.5 mV at tt and ff_hot, from the comparator's rest current into
  GN.
* The boost mirror at 1:3 into both GP and GN, or 1:4 into GN: 4.2 to
  4.5 mV at ss_cold on the schematic, and settle at tt and ff_hot rose to
  1.4 to 4.0 mV from the mirror's slow release.

A step probe on the schematic at ss_cold shows where the current goes.
The boost delivers 9 to 15 uA into GN from 20 ns after the step, and VOUT
falling at 25 V/us draws about 11 uA out of GN through its Miller
capacitor, so GN rises by only 70 mV. None of these stands. The open fault is that both class-AB gates must move
together during a full-scale slew, at about 36 uA each for 80 V/us with
0.45 pF Miller capacitors, at the branch current of 6 uA that the bias
gives at ss_cold.

15. Mirror pole on the drawn core
---------------------------------

The capacitance that most moved the phase margin on the drawn core (entry
13) was on BI and on DP1 and DP2, each worth about 4 degrees at ff_hot.
BI is the gate of the bottom mirror, whose pole sat near the crossover with
xbsi and xbso at 16/2. On the drawn core (``signoff sim
signoff/dhatu.toml loop``), the least margin with the sampling load was
35.5 degrees at 16/2, 41.5 degrees at 12/1.5 and 46.3 degrees at 8/1, and
settle at tt fell from 3.9 to 0.71 mV. After the core was placed again
with the fold nets short, 16/2 gave 45.4 degrees and 0.54 mV at tt, 12/1.5
gave 50.6 degrees and 0.28 mV, and 8/1 gave 54.7 degrees and 0.26 mV. The
mismatch run of inl at tt (``signoff sim signoff/dhatu.toml inl --corner
tt``, drawn core) had 17 of 30 samples over at 8/1, worst 1.96 mV in one
run and 3.70 mV in another, and 13 of 30 at 12/1.5, worst 1.27 mV. The
mirror is now 12/1.5.

16. INL over mismatch
---------------------

The mismatch run of inl at tt (``signoff sim signoff/dhatu.toml inl
--corner tt``, 30 samples, each trimmed at 27 C) gave these counts of
samples over 0.59 mV:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Samples over
     - Worst (mV)
   * - first summing change, schematic
     - 1
     - 0.86
   * - with the switch speed-up, mirror 16/2, schematic
     - 5
     - 0.89
   * - with the switch speed-up, mirror 16/2, drawn core
     - 9
     - 1.27
   * - the same with the replicas back at their first size, drawn core
     - 9
     - 1.00
   * - with the switch speed-up, mirror 8/1, schematic
     - 12
     - 1.27
   * - with the switch speed-up, mirror 8/1, drawn core
     - 11
     - 1.95
   * - the same after the core was placed again
     - 17
     - 1.96
   * - the same with the mirror at 12/1.5
     - 13
     - 1.27

The worst samples dip in the handover zone, 0.74 to 0.92 V. With 30
samples a count moves by about two from one draw to the next, so only the
mirror's share is clear. The bottom mirror carries 10 to 50 uA over the
input range, so its ratio error becomes an offset that follows the tail
currents and that no trim removes. The row stays open.

17. Sleep current through the P pair
------------------------------------

The full sign-off run with the switch speed-up and the drawn core gave a
disabled current of 282 uA at ff_hot, VIN = 0.2 V, and the range-crossing
run 126 uA at fast, 1.62 V and 125 C. An operating-point probe in sleep (a
scratch deck run with ``signoff sim`` at ff_hot) found the path. VOUT is
parked at VDD, so INN holds the P pair's clamp follower on and CSP sits
near 1.3 V. The P pair, with INP at 0.2 V, passes that into DP1. PCS now
rests one threshold below VDD rather than at VDD, so xci charged BI up to
VDD and xbso took 281 uA to ground. With BI pulled low, the boost detector
took the path instead (40 uA through xsd1 and 44 uA out of xsd5). Parking
VOUT at VSS instead moves the path to the N side's clamp, and the output
PMOS then leaks 0.6 uA into VOUT. The fix keeps VOUT at VDD and cuts every
path from DP1 and DP2 to ground in sleep: PCS and the boost's gate line
are pulled to VDD and BI to VSS. The disabled bench now gives 1.45 uA at
ff_hot (limit 2 uA), most of it the subthreshold current of xbp and xsn,
the L = 0.5 LVT switch mirrors, at zero gate drive.

18. UGF spread over the input range
-----------------------------------

The ugf bench on the schematic core (``signoff sim signoff/dhatu.toml ugf
--corner C -D core_layout=``) gave 38.3 % at tt, 51.9 % at ss_cold and
32.1 % at ff_hot against 25 %, each the largest deviation from the value at
0.8 V. At tt the middle runs at 34.2 MHz, the P region at 47 MHz, the N
region at 30 MHz, with a dip to 24.9 MHz at 1.0 V. Three attempts were
run on the schematic; none is kept.

.. list-table:: UGF spread on the schematic core, in percent
   :header-rows: 1

   * - attempt
     - tt
     - ss_cold
     - ff_hot
   * - as built
     - 38.3
     - 51.9
     - 32.1
   * - 1. P tail at 2.5 units in place of 3.5 (xtp 1.7 units, xbp 3x)
     - 21.5
     - 36.8
     - 25.0
   * - 2. as 1, VRN at 43 kohm (38 before)
     - 20.8
     - 38.8
     - 20.7
   * - 2. as 1, VRN 38, VRP 80.6 kohm
     - 22.6
     - 35.7
     - 25.2
   * - 2. as 1, VRN 50 kohm
     - 21.6
     - 38.5
     - 22.0
   * - 2. as 1, VRN 58 kohm
     - 32.6
     - 37.8
     - 22.9
   * - 3. as 1, VRN 50, N pair at W/L 6 (24/4)
     - 23.2
     - 43.8
     - 38.7

Attempt 2 at 43 kohm meets the row at tt and ff_hot but doubles the
settling error at ss_cold (10.0 mV against 4.97 mV, settle on the
schematic) and brings inl at ff_hot to 0.508 mV (0.429 mV before), so it
is not kept: settling is the product's first figure.

A DC sweep of the pair currents at ss_cold (a scratch deck run with the
same models) shows why ss_cold stays out of reach. At 1.62 V and -40 C
there is no input at which both pairs conduct fully: the P tail gives
24 uA at 0.2 V, 17 uA at 0.6 V and none by 0.85 V, where CSP reaches 1.38
to 1.45 V and its tail sources run into triode, while the N pair starts
at 0.7 V and carries 13.6 uA at 0.8 V and 31 uA at 0.9 V. The sum
Vgs(N) + Vsg(P) + 2 Vdsat is about the supply there, so the 0.8 V
reference point falls on the steep edge of the handover (20.7 MHz at
0.65 V, 32.4 MHz at 0.8 V, 46.6 MHz at 0.9 V in attempt 3). Lowering the
N pair's Vgs (attempt 3) moves the edge but not its slope. Holding the
crossover flat through that gap takes a handover that does not depend on
both pairs conducting at once, a change of structure. The row stays open.

19. Output noise over its allocation
------------------------------------

The noise bench (``signoff sim signoff/dhatu.toml noise --corner tt -D
core_layout=``) gives 334 uV at VOUT on the schematic at tt and 440 uV at
ff_hot, against 195 uV. A scratch copy of its deck that prints the
spectrum shows a thermal floor of 45 nV/rtHz from 3 to 30 MHz, and only
54 uV below 100 kHz, so flicker noise is not the cause. The bottom mirror
gives 47 % of the noise power (xbso 23.7 %, xbsi 23.2 %), xfi1 6.5 %,
the output stage's xnstack 4.6 % and each pair device about 3 %. For a
follower the integrated noise goes as kT/Cc times an excess factor, and
with Cc = 0.9 pF (kT/Cc = 68 uV) the factor here is about 24 in power:
the bottom mirror carries the 10 uA branch and the P pair's current at a
Vdsat that the ff_hot headroom fixes, so its gm is two to three times a
pair device's.

.. list-table:: Noise attempts on the schematic, tt unless stated
   :header-rows: 1

   * - attempt
     - noise (uV)
     - phase margin, sample load (deg)
     - inl (mV)
   * - as built
     - 334 (440 at ff_hot)
     - 57.8
     - 0.242
   * - 1. bottom mirror at W/L 4 (6/1.5), gm down by 1.4
     - 309 (396 at ff_hot)
     - 59.9
     - 0.152
   * - 2. as 1, NC raised 0.07 V (xnc_res 240 squares)
     - 401 at ff_hot
     - 56.7 at ff_hot
     - not run
   * - 3. pair tails, fold sources, NT copy and Cc all 1.5 times
     - 280
     - 70.8
     - 0.346

Attempt 1 runs xbso 40 mV into triode at ff_hot (summing margin bench).
Attempt 2 restores xbso to 76 mV but puts the cascode xbco 104 mV into
triode, because DP1 rises with NC while GN does not: the bottom of the
summing stage has no headroom to give the mirror a larger Vdsat or a
degeneration resistor. Attempt 3 lowers the noise as Cc to the power
0.44 and draws 0.99 mW at tt, over the 0.9 mW limit; reaching 195 uV that
way would need about 3.4 times the current. None is kept and the row
stays open: meeting it takes a lower-noise load structure for the summing
stage (for example, a mirror that does not carry the P pair's current)
within the same power.

20. Model settles the falling step too soon
-------------------------------------------

The model bench (``signoff sim signoff/dhatu.toml model --corner C``,
drawn core) meets model_settle on the slower step, but the model settles
the falling step 29.8 % sooner than the transistors at tt, 26.7 % at
ss_cold and 41.1 % at ff_hot. Probes of the transistors' settle run (a
scratch copy of the bench's deck, tt and ff_hot) show why. While VOUT
slews, the fold node of the pair that carries the step leaves its
operating point (DN1 falls from 1.57 to 0.47 V on the rising step at tt,
DP1 rises from 0.34 to 1.12 V on the falling one) and returns only 40 to
45 ns after the step. VOUT then recovers with a bump (27 mV at 48 ns on
the falling step at tt) and, at ff_hot, a tail of -1 mV at 50 ns that
decays with about 30 ns. Each attempt below adds an input offset that a
slew charges and that decays after it, fitted at the corner against the
transistors' step error. Settling times are given as model against
transistors, in ns.

.. list-table:: Recovery attempts, rising and falling step
   :header-rows: 1

   * - attempt
     - tt
     - ff_hot
   * - 1. one state for each edge, charged over the slew, one time constant
     - 96.8 / 85.8, 74.2 / 76.4
     - 58.4 / 57.9, 48.7 / 65.7
   * - 2. as 1, charged within 1 ns
     - 84.2 / 85.8, 73.1 / 76.4
     - 57.4 / 57.9, 49.8 / 65.7
   * - 3. a fast and a slow term for each edge, four states
     - 80.2 / 85.8, 75.2 / 76.4
     - 59.6 / 57.9, 64.1 / 65.7
   * - 4. two states shared by the edges, an amplitude for each edge
     - 81.9 / 85.8, 73.5 / 76.4
     - did not finish
   * - 5. as 4, entered as a current behind the stage's limit
     - not run
     - 65.6 / 57.9, 51.1 / 65.7
   * - 6. as 4, amplitudes within half of limit / gm
     - 81.3 / 85.8, 75.8 / 76.4
     - did not finish

Attempts 1 to 3 ran as a scratch script on the bench's tt and ff_hot run
folders, against the transistors' settle waveform, with the amplitudes
from a weighted linear least-squares fit over a grid of time constants
from 4 to 64 ns. One time constant for each edge cannot follow both the
bump and the tail, and the fit pushed the fast amplitude up to 0.9 V.
Attempt 3 meets both edges at both corners, but with its four extra nodes
the model's loop gain in ngspice's AC analysis rose with frequency (a
fault of the simulator or of the compiled module; three internal nodes
plus two were right, plus three or four were wrong), so the loop fit
stopped. Attempts 4 to 6 ran in the model bench, fitted on the slew
bench's 1.2 V step. Attempt 4 met both edges at tt (4.5 and 3.7 %), but at
ff_hot the fit asked for -0.31 and +0.46 V at 5.7 ns, and the model's wake
transient then did not finish in 4 minutes. Attempt 5 moved the slew rate
itself and missed the falling step by 22.3 %. A variant that fed the
states from the error without their own offset held the falling step
0.45 V short on the slew bench at ff_hot and ss_cold, so the bench
stopped. Attempt 6 met both edges at tt (5.2 and 0.8 %) with offsets of 35
and 78 mV at 11 ns and tails of 1.3 and -3.3 mV at 32 ns, and its slew
bench fit at ff_hot gave 56.9 / 57.9 and 62.2 / 65.5 ns, but the model's
wake transient again hung in the bench's ngspice instance after the slew
runs, while the same netlist alone finished in seconds. The hang is not
understood, so ss_cold was not reached with attempts 4 and 6.

None is kept and the model stands as before. The open fault is a recovery
element that stays well conditioned at ff_hot: the bump and the tail need
two time constants, and the fast amplitude must stay small enough that it
cannot hold the stage against a slew.

21. Phase margin at slow process with low resistors and capacitors
------------------------------------------------------------------

The range-crossing run of the loop bench (``signoff sim
benches/crossings.toml loop --corner slow_rc_low``, drawn core) gave 43.0
degrees with the sampling load at VIN = 1.4 V, against 57.2 and 74.6
degrees at 0.2 and 0.8 V. At 1.4 V the loop gain loses phase from about
10 MHz on (131.8 degrees of lag at 30 MHz against 105.4 at 0.8 V), so a
pole sits near the crossover. An operating point at that level showed the
output PMOS at the edge of triode (Vsd and Vdsat both 0.22 V), but 40 %
more output PMOS fingers gained only 1.3 degrees. Scratch copies of the
bench's deck, run with ngspice at the same corner, with 50 fF added to one
net at a time, found the pole. The margin moved by -2.4 degrees for DP1,
-2.0 for BI, -1.5 for DN2, -0.9 for GN and -0.5 for DN1, and by +1.7
degrees for DP2. The lag therefore comes from the path from DN2 through
the bottom mirror and xbco into GN. At 1.4 V the P pair is off, so the
mirror and xbco carry the branch current alone and their poles sit
lowest, and low MIM capacitance lifts the crossover towards poles that
transistor capacitance sets.

The attempts below change only the Miller capacitors and nulling
resistors. Each was run with the loop bench at the named corners, and the
table gives the least margin with the sampling load in degrees. The model
bench (``signoff sim signoff/dhatu.toml model --corner C``) gives 12.1 %
at tt for the design as built, with the model settling sooner than the
transistors (75.4 against 85.8 ns on the rising step). Figures not listed
were not run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - slow_rc_low
     - ff_hot
     - Other figures
   * - 1. both nulling resistors at 9 kohm (l = 23)
     - 45.3
     -
     -
   * - 2. both nulling resistors at 11 kohm (l = 28)
     - 46.7
     - 45.4 (0.8 V)
     - 56.4 at ss_cold
   * - 3. GN nulling resistor alone at 11 kohm
     - 46.8
     - 51.7
     - settle 8.32 mV at ss_cold (7.45 mV before), 0.257 mV at tt;
       ugf_spread 56.9 % at tt, 79.6 % at ss_cold, 38.9 % at ff_hot
   * - 4. both Miller capacitors at 0.49 pF (15.6 um)
     - 47.3
     - 54.9
     - settle 14.9 mV at ss_cold, 0.357 mV at tt; model_settle 26.3 %
       at tt
   * - 5. Cc split as 0.36 pF on GP and 0.54 pF on GN, GN nulling
       resistor at 9.3 kohm (l = 24)
     - 46.4
     - 53.4
     - settle 4.36 mV at ss_cold, 0.338 mV at tt; ugf_spread 46.6 %,
       62.5 % and 34.3 %; model_settle 23.3 % at tt, 19.3 % at ss_cold,
       15.4 % at ff_hot; function 0.234 mV at tt
   * - 6. GN Miller capacitor alone at 0.54 pF (16.3 um)
     - 47.0 (scratch deck)
     -
     - model_settle 24.4 % at tt
   * - 7. GN Miller capacitor alone at 0.49 pF (15.6 um)
     - 45.5
     -
     - model_settle 14.2 % at tt, 17.2 % at ss_cold, 10.4 % at ff_hot;
       settle 7.91 mV at ss_cold, 0.272 mV at tt

Attempt 5 met every loop row at the three corners (55.1, 57.0 and 53.4
degrees with the sampling load) and at the four crossings (46.4 degrees
or more), and it shortened the slow step at ss_cold. None is kept,
because every attempt whose model bench was run lost the model_settle
row, which is met today: attempts 4 to 6 at tt and attempt 7, the
smallest change that meets the crossing (by 0.5 degrees), at ss_cold.
Attempt 1 meets the crossing by 0.3 degrees, attempt 2 by 1.7 degrees
with 45.4 degrees left at ff_hot, and attempt 3 raises the UGF spread by
5 to 22 points. The fitted model takes the larger phase margin from the
loop bench and settles sooner (63.9 to 68.9 ns at tt in attempts 4 to 6,
against 75.4 ns), while the transistors' step does not shorten with it (83.4 to
92.8 ns against 85.8 ns). Their step is set by the recovery from slewing
and a slow tail that the model has no element for, as the pending list
notes for the model's edges. The case stays listed with its figure of
43.0 degrees. Mending it takes either a model that follows that recovery,
after which attempt 5 is the candidate, or a higher pole in the mirror
path at the top of the range, which is a change to the summing stage.

22. INL at fast process, 1.62 V and 125 C
-----------------------------------------

The range-crossing run of the inl bench (``signoff sim
benches/crossings.toml inl --corner fast_hot_low --samples 0``) gave
1.24 mV on the drawn core and 1.21 mV on the schematic core (``-D
core_layout=``), both with the 27 C code 34, against 0.59 mV. The error
rises by 1.2 mV from 0.7 to 1.04 V and falls by 0.9 mV from there to
1.4 V. At ff_hot, with 0.36 V more supply, the row is met (0.429 mV).

A DC sweep of the follower at code 34 with the pair and summing currents
saved (a scratch copy of the margin bench's deck, schematic core, same
corner) shows the cause. The branch current is 22 to 33 uA at this corner
against its 10 uA design value, so each N pair device carries 40 to 54 uA
in the N region and needs a Vgs of about 0.75 V. The N tail (xbn, L = 0.5)
then sits in triode with CSN at 0.2 to 0.3 V up to VIN = 1.05 V, which
spreads the handover from 0.7 to 1.04 V, and its current keeps rising over
the whole N region (xbn from 92 to 117 uA). The copy of the N tail that
feeds the fold sources (NT) follows the intended tail current rather than
this one, so the cascode current falls from 33 to 27 uA across the N
region. The fold sources run 36 to 45 mV from triode, where their output
conductance is about 40 uS, and xco and xci differ in Vsg by 7 to 10 mV
because their drains sit 0.2 and 0.6 V below their sources (DIBL). The two
fold currents then differ by 0.3 to 0.45 uA, an offset that follows the N
tail.

The attempts below were run with the inl bench at fast_hot_low, each with
the code its own search found.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Core
     - Code
     - INL (mV)
   * - 1. NC lowered by 43 mV (xnc_res at 150 squares), from the range
       crossings of the design review
     - not recorded
     - not recorded
     - 1.19
   * - 2. N tail mirror at twice the width at the same ratios (xbn, xsp,
       xnt1 and the diode xfpd)
     - schematic
     - 34
     - 0.938
   * - 3. as 2, with the N pair at 1.5 times the width (xmn1 and xmn2 at
       18/4)
     - schematic
     - 34
     - 0.654

Attempt 3 removes the bump in the handover. What is left is a droop of
0.4 mV between 0.2 and 0.26 V, present before the change as well, and a
fall of 0.9 mV/V over the N region. Further changes on top of
attempt 3 were tried only in the DC sweep at code 34, not with the bench:
xci narrowed to 112 um to balance the DIBL (0.75 mV), fold sources at
160 um (0.64 mV) and cascodes at L = 1.5 (0.67 mV). The tail mirror at
three times the width without the pair change gave 1.10 mV, worse than at
twice, so the figure is not a monotonic function of the tail's headroom
alone.

None is kept. Attempt 3 still misses, and it raises the N pair's gm by
about 1.2 and doubles the gate capacitance on FPD, the P switch's line,
which would move the UGF spread, the switch speed and settling and the
N pair's offset, none of which were rerun. Meeting the row at this
crossing takes an N tail that stays in saturation at 1.62 V with the
currents of this corner, and a fold-source copy taken from the tail's own
current rather than from its reference, which is a change of structure in
the input pairs and the summing stage. The case stays listed.

23. Slew boost on the rising edge, and on both gates
----------------------------------------------------

Settle at ss_cold was 4.47 mV on the rising step and 7.45 mV on the
falling step with the drawn core, and 3.03 and 4.97 mV on the schematic
(settle bench, ``signoff sim signoff/dhatu.toml settle --corner ss_cold``,
with ``-D core_layout=`` for the schematic). Each step's error at 100 ns
is read separately from the bench's record. A step probe (a scratch copy
of the settle deck saving more nodes, run with the same ngspice settings)
showed the two limits. On the rising step the N tail, about 60 uA at the
top of the range, outgrows the top fold source (the branch current plus
half the tail). xco cuts off, DN1 falls to 0.27 V, xmn1 leaves saturation
and xmn2 takes the excess, which leaves twice the branch current, 12 to
30 uA, to pull the gates down. On the falling step GP is fed only by
xco's branch current of 9 uA while the falling VOUT drags it down through
its Miller capacitor, so the output PMOS conducts up to 100 uA against
the NMOS.

The rising boost tried here is an NMOS detector (xrd1) from a PMOS diode
to DN1 with its gate on DN2, off at Vgs = 0 while the fold is balanced.
Once DN1 falls a threshold below DN2 it feeds DN1, so xmn1 keeps the
whole tail, and two mirrors copy its current into a gate. The figures
below are the error at 100 ns of each step in mV, rising then falling.

.. list-table:: Boost attempts, settle bench
   :header-rows: 1

   * - Attempt
     - ss_cold
     - tt
     - ff_hot
   * - as built, schematic
     - 3.03, 4.97
     - 0.039, 0.188
     - 0.006, 0.084
   * - 1. rising detector mirrored 1:1 into GN, schematic
     - 0.99, 4.96
     - 0.271, 0.183
     - 0.010, 0.084
   * - 2. as 1, with a 2.5 uA sink on the mirror's NMOS diode, schematic
     - 0.744, 4.96
     - 0.029, 0.188
     - 0.007, 0.084
   * - 3. as 2, with a second 1:1 output into GP, schematic
     - 0.663, 4.99
     - 0.029, 0.188
     - 0.015, 0.084
   * - 4. as 3, the falling mirror with a second 1:1 output into GP and
       a 2.5 uA dead zone on its PMOS diode, schematic
     - 0.670, 0.512
     - 0.028, 0.019
     - 0.015, 0.021
   * - 5. as 4, rising outputs at 1:0.5 and at 1:2 each, schematic
     - 0.785 and 0.733 rising
     - not run
     - not run
   * - 6. as 4, drawn core
     - 4.31, 1.14
     - 0.114, 0.053
     - not run
   * - 7. as 6, rising boost into GN alone (1:0.5, 1:1, 1:2), drawn core
     - 4.45, 3.98 and 5.46 rising, 1.15 falling
     - 0.145, 0.127 and not run
     - not run
   * - 8. as 7 at 1:1, with a second detector on DN2 into the falling
       mirror, drawn core
     - 5.41, 1.24
     - 0.138, 0.056
     - not run
   * - 9. as 6, rising boost into GP alone, drawn core
     - 3.88, 1.14
     - 0.141, 0.047
     - 0.056, 0.037
   * - 10. as 9, with the sleep switch xrbs, drawn core
     - 4.20, 1.11
     - 0.138, 0.048
     - 0.050, 0.036

Attempt 1 moved the settled output at ff_hot by 2.2 mV: with RZ at VDD
the LVT mirror device xrd3 still leaks 0.45 uA at 125 C, and the mirror
copied it into GN. The sink of attempt 2 takes that leak and the first
2.5 uA of every boost, so the output also lets go within a few ns instead
of on the 1/t tail of a mirror whose diode runs out of current. The same
dead zone on the falling mirror allowed a second output into GP there,
which moved the falling error at ss_cold from 4.97 to 0.51 mV on the
schematic. Attempt 9 with the full bench list gave a disabled current of
2.46 uA at ff_hot (``signoff sim signoff/dhatu.toml disabled --corner
ff_hot``), because in sleep xrd3's leak passed the NMOS diode and xrd5
copied it from GP, which sleep holds at VDD. A regular PMOS switch on
xrd3's source, off in sleep, brought it back to 1.54 uA.

Attempt 10 was the best. On the drawn core its falling step meets the row
at ss_cold and its rising step does not. The rising boost brings VOUT to
1.4 V 44 ns after the step instead of 73 ns, but VOUT then overshoots by
63 mV (35 mV before) and rings with a period of about 45 ns, near the
crossover, and the error at 100 ns is that ringing. More boost raises the
overshoot, less lengthens the slew, and a detector on DN2 that boosts the
return from the overshoot made it worse. On the schematic a similar
overshoot dies out within one period, so what is left on the rising edge
is the drawn core's large-signal recovery (entry 13), not the current the
summing stage can deliver.

The other rows the summing stage can move were run on attempt 10 with the
drawn core, each with ``signoff sim signoff/dhatu.toml BENCH --corner
CORNER``, and are listed below with the figures before the change. On the
schematic, attempt 10 gives 0.843 and 0.513 mV at ss_cold, 0.031 mV at tt
and 0.021 mV at ff_hot.

.. list-table:: Rows on the drawn core with attempt 10
   :header-rows: 1

   * - Row (bench, corner)
     - Before
     - Attempt 10
   * - inl (inl, ff_hot)
     - 0.429 mV
     - 0.418 mV
   * - stability_sample (loop, worst of three corners)
     - 50.6 deg
     - 49.96 deg (ff_hot, 1.4 V)
   * - power (power, tt)
     - 0.836 mW
     - 0.836 mW
   * - disabled (disabled, ff_hot)
     - 1.51 uA
     - 1.54 uA
   * - startup (startup, ss_cold)
     - 9.77 us
     - 9.76 us
   * - function (function, tt, ss_cold, ff_hot)
     - 0.160, 0.661, 0.046 mV
     - 0.143, 0.845, 0.143 mV

The function row at ss_cold was missed before and is missed by more now,
from the same overshoot after the rising slew. The summing margin bench
runs on the schematic core only, because it reads device names. At tt
(``-D core_layout=``) the new devices keep 176 mV (xrd1) to 1757 mV
(xrd3) at rest, and the falling mirror's diode xsd4 reads -40 mV because
the dead zone holds it at VDD with no current.

Attempt 10 was not kept, because the model bench (``signoff sim
signoff/dhatu.toml model --corner C``, drawn core) lost model_settle with
it: 10.3 % at tt, 23.6 % at ss_cold and 22.6 % at ff_hot. The model has no
element for the ringing after the boosted rising slew at ss_cold (127.8 ns
against the model's 97.6 ns), and at ff_hot the transistors now settle
the rising step in 53 ns while the model, which rings longer, takes 65 ns.
A sixth-order fit of gm and the second pole against input level brought
the loop fit at ff_hot from 16 to 3.8 % and model_settle there to 15.5 %,
but left ss_cold at 24.8 %. Taking the slew rate over 5 to 95 % of the
step instead of 10 to 90 % changed neither corner by more than 0.5 %.

The falling boost of attempt 10 alone, without the rising detector, was
run as well. The model bench's transistor run gave 4.49 mV rising and
1.04 mV falling at ss_cold, model_settle 14.2 % there, and the function
bench 0.720 mV at ss_cold against 0.661 mV before, so the function row
would have been missed by more and model_settle held by a margin of 0.8 %.
It was not kept either. The stage stands as before, with the falling
boost into GN alone. The rising edge needs the drawn core's recovery after
a boosted slew to be understood first, and the model then needs an element
for it.

24. Sampling gate open near mid-range
-------------------------------------

The sampling switch of the bench load (benches/loads.spice) was a
transmission gate of regular-threshold devices. A DC probe of its
on-resistance (a scratch deck run with ``signoff sim`` outside CI) gave
89 kohm at 0.9 V and 13 kohm at 1.0 V at ss_cold, and 1.1 kohm at 1.0 V at
tt, in 0.1 V steps, against the 400 ohm its comment claimed. At 1.62 V and
-40 C neither device has enough overdrive near mid-range. A step from 1.4
to 1.0 V left 3.2 mV on the capacitor at 100 ns while VOUT had settled (a
scratch copy of the settle deck). The gate now uses LVT devices at twice
the width (NMOS 20/0.15, PMOS 40/0.35), at most 635 ohm over 0.2 to 1.4 V
at every corner (``signoff sim signoff/dhatu.toml sampler_ron --corner C``,
5 mV steps; 196 ohm at worst at tt and 141 ohm at ff_hot).

With the new gate the whole configuration was run again
(``signoff run signoff/dhatu.toml`` from .ci/run, drawn core). The 2 pF
now loads VOUT more directly near mid-range, and the figures moved as
below.

.. list-table::
   :header-rows: 1

   * - Row
     - Earlier gate
     - LVT gate
   * - function, ss_cold
     - 0.661 mV (missed)
     - 0.379 mV (met)
   * - function, tt
     - 0.160 mV
     - 0.419 mV
   * - settle, tt and ss_cold
     - 0.284 and 7.45 mV
     - 0.312 and 7.48 mV
   * - stability_sample, worst
     - 50.6 deg (ff_hot)
     - 48.2 deg (ff_hot, 0.8 V)
   * - ugf_spread, ss_cold
     - 57.7 %
     - 69.7 %
   * - noise at VOUT, tt
     - 352 uV
     - 369 uV
   * - model_settle, tt, ss_cold and ff_hot
     - 12.1, 13.8 and 0.5 %
     - 10.4, 12.5 and 4.4 %

The model bench stalled on its first run with the new gate. The model's
wake transient from VDD at ss_cold crept on for more than 9 minutes under
trapezoidal integration with the bench's ngspice settings, and finished in
a second with Gear. The model's circuits now integrate with Gear, and the
transistors' circuits keep the default (their rising step at tt settled in
84.807 ns either way).

25. Tail copy lines too slow for the fold-away devices
-------------------------------------------------------

Revision 2 of the summing stage folds the tail-following current away
through xfa1/xfa2 and xga1/xga2, mirrored from quarter copies of the tails
on NT and PT. To save power the copies were cut to an eighth. The settle
bench at ss_cold then left 269 mV at 100 ns on the schematic (6.78 mV at
tt), with a rising slew of 9.2 V/us. NT carries about 2 pF of gate (xtd,
xfa1 and xfa2 in pfet_01v8 at L = 2), and after a rising step it has to
fall about 0.4 V from the level where the N tail is off, on a copy current
that starts near zero. A probe of the rising step at ss_cold with quarter
copies showed the same mechanism at a smaller scale: xfa1 supplied 0.03,
1.1, 4.8, 12 and 19 uA at 5, 10, 20, 30 and 40 ns, so DN1 collapsed to
0.2 V and xco carried nothing for 55 ns, and PT took 500 ns to settle after
the P tail turned off, the 1/t tail of a diode whose current falls to zero.

The copies are back at a quarter, and each line keeps a quarter unit when
its tail is off (xnk on NT, xpk on PT). The fold-away devices return twice
the keep-alive to each fold node, and the fold sources give it up, so the
loads still carry a fixed current. With the keep-alive the settle bench
gave 0.313 mV at ss_cold on the schematic (2.30 mV before), with the rising
slew at 28.3 V/us.

26. Slew at ss_cold without class-AB summing
--------------------------------------------

Revision 2 asks for at least 50 V/us on both edges at ss_cold with no
summing-stage device cut off. The stage slews on its branch current: on a
rising step the N pair takes its whole tail from DN1, while xfa1 supplies
half of it and the fold source the branch current. At 1.4 V the half tail
is 30 uA at ss_cold, 40 uA at tt and 61 uA at ff_hot against fold sources
of 24, 29 and 37 uA, so DN1 collapses and xco cuts off on every rising
step, and on the falling step xga2 drains half the P tail from the mirror
input and xbco cuts off. The step_currents bench records this (least
branch current 0 uA).

The attempts, each on the schematic with ``signoff sim signoff/dhatu.toml
settle --corner ss_cold -D core_layout=``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Settle at ss_cold
     - Slew rising / falling
   * - Summing stage revision 2 as first built
     - 0.764 mV
     - 20 / 24 V/us
   * - NMOS detector pair on DN1 and DN2 pulling PF on the rising edge
     - 0.856 mV
     - 23.6 V/us rising
   * - Fold sources at 45 uA (power not counted)
     - 1.73 mV
     - 44.5 / 24.6 V/us, 82 mV overshoot
   * - Keep-alive on NT and PT (entry 25), kept
     - 0.313 mV
     - 28.3 / 24.1 V/us

A larger branch current slews faster but overshoots more: with 45 uA the
rising overshoot grew from 39 to 82 mV, because DN1 still collapses and
xco restarts only after DN1 has climbed back about 1.1 V. The fold sources
would need 49, 37 and 73 uA at tt, ss_cold and ff_hot to stay above the
half tail, which 0.9 mW cannot pay for. The slew row therefore stays
missed (21.2 V/us falling at ss_cold, 41.3 V/us rising at tt, ``signoff
run``, drawn core), as does slew_no_cutoff_branch (0 uA). The settle row
is met at every corner without it (0.222, 0.424 and 0.205 mV at tt,
ss_cold and ff_hot), because the keep-alive shortens the collapse.

27. Phase margin lost to degeneration and the NCTRL bypass
-----------------------------------------------------------

Degenerating the bottom mirror (5 kohm) and bypassing both class-AB
control lines (2 pF each) brought the noise at tt from 465 to 327 uV, but
stability_sample at ff_hot and 0.8 V fell from 54.1 to 42.5 degrees
(``signoff sim signoff/dhatu.toml loop --corner ff_hot -D core_layout=``).
The degenerated mirror has an effective transconductance of about
gm/(1 + gm R), so its pole at BI fell to near the crossover. Removing one
part at a time located the loss:

.. list-table::
   :header-rows: 1

   * - Change against the degenerated, bypassed stage
     - Phase margin at ff_hot, 0.8 V
     - Noise at tt
   * - none
     - 42.5 deg
     - 327 uV
   * - mirror at half the width
     - 45.4 deg
     - 319 uV
   * - mirror at half the width, no bypass
     - 49.5 deg
     - 371 uV
   * - mirror at half the width, NCTRL bypass only
     - 45.0 deg
     - 329 uV
   * - mirror at half the width, PCTRL bypass only
     - 49.9 deg
     - 358 uV
   * - nulling resistors 9 kohm
     - 43.2 deg
     - 338 uV
   * - no degeneration
     - 49.6 deg
     -

The PCTRL bypass stays and the NCTRL one is left out. On the drawn core the
margin was 45.4 degrees, so the Miller capacitance was split 0.33 pF on GP
and 0.60 pF on GN with the nulling resistors in inverse proportion, and the
mirror was shortened to L = 0.75, which raised it to 51.9 degrees on the
drawn core (settle at ss_cold 0.539 mV, noise at tt 330 uV). Splits of
0.30/0.60 pF, and nulling resistors of 9 and 4.5 kohm, each left the margin
under 45 degrees.

28. Offset and INL over mismatch with the revised loads
-------------------------------------------------------

With constant load currents the mismatch of the loads is meant to become a
fixed offset. The first sizes of revision 2 made it worse: the offset run
(``signoff sim signoff/dhatu.toml offset --corner tt``, 30 samples) gave
2.72 mV with the N pair alone and 3.54 mV with the P pair alone (1.89 and
2.89 mV at the earlier build), and inl_mismatch had 15 of 30 samples over
(worst 1.77 mV). The fold sources had become pfet_01v8_lvt of 27 um2, a
threshold sigma of 2.7 mV.

The vth_sweep bench steps the threshold of one device at a time by 1 mV and
fits the change of VOUT - VIN by an offset, a gain and the trim's own
shape. What is left is that device's INL after trim. With the fold sources
in pfet_01v8 of 192 um2 it gave the figures below.

.. list-table::
   :header-rows: 1

   * - Device
     - INL per mV
     - Threshold sigma
     - INL sigma
   * - xfi1, xfo1
     - 0.41
     - 0.43 mV
     - 0.175 mV
   * - xga1, xga2
     - 0.30
     - 0.35 mV
     - 0.104 mV
   * - xbsi, xbso
     - 0.12
     - 1.13 mV
     - 0.135 mV
   * - xfa1, xfa2
     - 0.16
     - 0.43 mV
     - 0.068 mV
   * - pairs
     - 0.06
     - 0.79 and 1.27 mV
     - 0.05 to 0.08 mV
   * - cascodes
     - under 0.003
     -
     -

A fixed load offset is not removed by the trim, because the core's Gm moves
by about 20 % over the range (core_gm, 178 to 230 uS at tt), so the offset
ΔI/Gm moves with VIN. The fold sources have about twice the input Gm, which
makes them the largest term. They are now degenerated by 5 kohm (0.13 V),
which took their INL per mV from 0.41 to 0.12 and the predicted sigma from
0.38 to 0.31 mV. The offsets fell to 2.26 and 2.32 mV, and the drawn core
had 6 of 30 samples over (worst 1.04 mV, ``signoff run``). Degenerating
xfa1, xfa2 and xtd as well (1.6 and 3.2 kohm) made the crossover step jump
between +38 and -38 mV at neighbouring trim codes, so the trim search
failed and the nominal INL rose to 1.87 mV. It was not kept. The regular
fold sources then had to go back to pfet_01v8_lvt (192 um2, still
degenerated) for wake-up (entry 33), which raises their threshold sigma
from 0.43 to 1.0 mV. With those sizes the bench gives 0.30 mV per mV for
xga1 and xga2, 0.16 for xfa1 and xfa2, 0.12 for the fold sources and the
mirror and 0.06 for the pairs, a predicted INL sigma of 0.33 mV, in which
the mirror (0.13 mV a device), the fold sources (0.12) and the NMOS
fold-away devices (0.10) weigh most.

29. Cascode line that does not follow the output gate
-----------------------------------------------------

The top cascodes' gate line PCS hung one resistor drop (34 kohm at a unit
current) below VDD. That drop follows 1/(mu R) and so is smallest at
ss_cold and largest at ff_hot, while the output PMOS needs the most Vsg at
ss_cold and the least at ff_hot. The margin bench (``signoff sim
signoff/dhatu.toml margin --corner C``) gave xco 48 mV in triode at ff_hot
and 0.2 V, with 350 mV to spare on the fold source, and at ss_cold 494 mV
on xco against 85 mV on the fold sources. A replica of the output PMOS
alone in place of the resistor overshot at ss_cold (xci 61 mV in triode,
xco 33 mV). The resistor is now 62 kohm, and the replica (xcsq, w = 40,
L = 1.5) is in parallel with it, so the resistor sets the drop at ss_cold
and the replica clamps it at ff_hot. Without degeneration the margins were
xco 328, xci 232 and xfo1 248 mV at ss_cold, and xco 125 and xfo1 192 mV at
ff_hot.

30. UGF window and spread
-------------------------

The window asks for at least 24 MHz at 0.8 V at ss_cold and at most 37 MHz
at ff_hot. The drawn core gives 21.4, 30.4 and 42.4 MHz at ss_cold, tt and
ff_hot (loop bench). The core Gm at 0.8 V (core_gm) is 164, 200 and 238 uS,
so the bias leaves Gm varying by -18 and +19 % against the -8.5 and +10 %
that a Gm following 1/R would give, and the MIM corners add -12 and +15 %.
At ss_cold the UGF has a trough of 19 to 21 MHz from 0.6 to 0.8 V, where
the P pair has lost its tail headroom and the N pair has not yet gained
its own. Six settings of the switch thresholds were run (``signoff sim
signoff/dhatu.toml ugf --corner ss_cold``, bias.spice parameters):

.. list-table::
   :header-rows: 1

   * - vrn_kohm, vrp_kohm
     - UGF at 0.8 V
     - Spread
     - Least UGF
   * - 38, 75.6 (kept)
     - 20.97 MHz
     - 28.8 %
     - 19.7 MHz at 0.65 V
   * - 38, 85
     - 21.27 MHz
     - 26.6 %
     - 20.2 MHz
   * - 30, 75.6
     - 21.30 MHz
     - 25.9 %
     - 19.5 MHz
   * - 30, 85
     - 21.70 MHz
     - 24.0 %
     - 19.1 MHz
   * - 38, 110
     - 21.82 MHz
     - 24.1 %
     - 19.5 MHz
   * - 20, 95
     - 22.06 MHz
     - 22.4 %
     - 18.3 MHz at 0.70 V

None lifts the trough, which is set by the pairs' headroom, and the last
one raised the untrimmed offsets to 3.43 and 4.22 mV, so the thresholds
are unchanged. Widening the overlap needs the tails in weak inversion with
replicas of four times the W/L, a change of the input pairs that was not
made.

31. Noise over the allocation in revision 2
-------------------------------------------

The noise bench now runs at 0.2, 0.8 and 1.4 V. Revision 2 as first built
gave 465 uV at tt and 625 uV at ff_hot at 0.8 V on the schematic. The
attempts:

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ff_hot
   * - mirror and NMOS fold-away degenerated, 2 pF on both control lines
     - 327 uV
     - 443 uV
   * - PCTRL bypass only (entry 27), mirror at L = 0.75, Miller split
     - 330 uV
     - 428 uV
   * - fold sources degenerated (entries 28, 29), drawn core
     - 320 uV
     - 419 uV
   * - final build (``signoff run``), drawn core
     - 317 uV
     - 415 uV

At 1.4 V it is 347 uV at tt and 471 uV at ff_hot (``signoff run``). With the 0.93 pF of Miller
capacitance kT/Cc is 67 uV at tt, so the buffer is still at F of about 23.
The largest terms are now the NMOS translinear stack and its source on
NCTRL (17 % of the power at tt and 0.8 V), whose bypass costs phase margin
(entry 27); no other device gives more than 4 %. At ff_hot
the operating point of the noise bench still converges only through
ngspice's transient op, after gmin and source stepping fail, on the drawn
core. Seeding the output, gates and bias lines with .nodeset, more steps
and a larger iteration limit did not change that.

32. Power over the limit with the quarter copies
------------------------------------------------

Revision 2 with quarter tail copies drew 0.903 mW at 1.4 V at tt with CLK at
100 MHz (``signoff sim signoff/dhatu.toml power --corner tt``). An eighth
copy gave 0.868 mW and broke settling (entry 25). The keep-alive added
5 uA. The branch reference now runs at 2 uA into a 4 uA fold-source diode
(4.5 uA saved), and the PMOS translinear stack has nine fingers (3 uA
saved). The wake-up fix of entry 33 put 4 uA back. Power is 0.894 mW at
1.4 V (``signoff run``, drawn core), so the 0.85 mW aimed at is missed.

33. Wake-up at ss_cold slowed by the fold-source gate line
----------------------------------------------------------

With the regular-threshold fold sources of entry 28 the wake row failed at
ss_cold: 3.29 mV at 1 us with VIN at 1.4 V (``signoff run``, drawn core),
against 0.093 mV before. A probe of the bias and gate lines during wake-up
showed PF, the fold sources' gate line, at VDD until 0.5 us and still
moving at 1.2 us. PF carries about 410 um2 of gate, the regular devices
need it 1.4 V below VDD at ss_cold behind their degeneration, and only
the 4 uA branch sink pulls it down. The fold sources are LVT again, so PF
swings about 0.9 V, and the sink carries 8 uA (xpfd at twice the width).
Wake at ss_cold then settled to 0.062 mV at worst, in 0.71 us.

34. Disabled current from the P tail copies
-------------------------------------------

The disabled row failed at ff_hot with 2.05 uA (2.15 uA once the fold
sources were LVT again), against 1.51 uA before revision 2. An operating
point with EN low (a scratch deck of the schematic core) showed 0.31 uA
of leakage from the P tail copy xpt1 into PT, which the fold-away devices
copied twice over (0.73 uA in xga1) out of DP1, fed through the P pair
that the parked VOUT holds on. The copies now reach the fold-away diode
through an NMOS switch (xpts, gate PD_B), and the diode node is held at
VSS in sleep (xptp). The disabled bench gave 1.12 uA at ff_hot.

35. Fold nodes over 50 fF of wire after the fold sources grew
-------------------------------------------------------------

The core drawn for the first cut of revision 2 held DN1 and DN2 to 42 and
44 fF. The larger fold sources of entry 28 lengthened their row, and the
extracted netlist (``signoff run signoff/core.toml``, capacitors summed
for each net) gave 52.5 and 55.2 fF. Fold sources of four fingers instead
of eight gave 50.3 and 52.6 fF, the fold-away devices at four fingers as
well 48.1 and 51.1 fF, and a wider spacing of the lines over the strips
changed nothing. Placing the fold sources in the fold-away row, with four
fingers, and drawing the top cascodes and the N pair as single-row
centroids took DN1 and DN2 to 47.7 and 47.3 fF, which is what is drawn.

36. Model settling at ff_hot
----------------------------

After revision 2 the model bench gave 12.7 and 9.9 % at tt and ss_cold
but 23.6 % at ff_hot (``signoff run``), where the transistors settle the
rising step in 80.3 ns and the model in 61.4 ns, and the falling step in
69.7 against 33.7 ns. The loop fit at ff_hot leaves 22 % in crossover and
12.8 degrees in margin. Four changes to the fit were run (``signoff sim
signoff/dhatu.toml model --corner C`` in a scratch copy):

.. list-table::
   :header-rows: 1

   * - Fit
     - tt
     - ss_cold
     - ff_hot
   * - as built (fourth degree, six rounds)
     - 12.7 %
     - 9.9 %
     - 23.6 %
   * - sixth degree
     - no fit
     - no fit
     - no fit
   * - end levels weighted four times
     - 8.3 %
     - 10.3 %
     - 25.8 %
   * - twelve rounds
     - 24.6 %
     - 9.8 %
     - 5.8 %
   * - twelve damped rounds
     - 9.7 %
     - 9.8 %
     - 41.1 %
   * - twelve rounds, best round kept
     - 7.8 %
     - 9.9 %
     - 41.3 %

At ff_hot the margin error stays at 11 to 13 degrees in every version,
so one second pole per level cannot give the transistors' phase there,
and the model has no element for the slow tail that the tail copy lines
leave on the falling step at ff_hot (0.37 mV at 80 ns and 0.19 mV at
100 ns on the settle bench). The fit is left as it was, and the row stays open.

37. Enabled power over the limit with the logic's cells extracted
-----------------------------------------------------------------

The logic had been simulated from the kit's schematic cell netlists, which
carry no junction areas and no wiring inside the cells. With the kit's
cell layouts extracted by Magic in their place (rtl/ctrl_cells.py), the
power bench gave 0.928 mW at VIN 1.4 V while the wake timer counted and
0.906 mW after RDY, against 0.894 mW before (``signoff sim
signoff/dhatu.toml power --corner tt``, drawn core, CLK at 100 MHz). The
gated clock drove all nine flops for as long as EN was high. A deck of
the logic alone on a supply of its own, with CLK at 100 MHz from a kit
buffer, drew 39.3 uA while counting and 26.5 uA after RDY, and one
clocked flop with steady data cost 2.8 uA (2.4 uA inside the cell and
0.4 uA for its clock pin).

The counter was rebuilt for clock power in three steps, each run on that
deck of the logic alone.

.. list-table::
   :header-rows: 1

   * - Logic
     - Counting
     - After RDY
   * - synchronous counter, nine flops on the gated clock
     - 39.3 uA
     - 26.5 uA
   * - ripple counter, synchroniser on the gated clock
     - 21.3 uA
     - 10.2 uA
   * - ripple counter, synchroniser behind a kit clock gate
     - 17.9 uA
     - 6.8 uA
   * - the same with the smallest flops
     - 17.3 uA
     - 6.8 uA

The last is what is built. The power bench then gave 0.888 mW while
counting and 0.870 mW after RDY at VIN 1.4 V. Smaller inverters and gates
inside the counter would save about 1 uA more, but Yosys's mapping keeps
the drive strengths that the ports need for every cell.

The review of the change (design review, section 9) simulated the routed
logic, typed out from the flow's netlist with its SPEF wire capacitance and
the extracted cells, and found 60.6 uA while counting. Clock tree
synthesis had put ten clkbuf_8 cells on the two gated clocks, seven of
them switching for as long as EN is high, for three to five flops. Clock
trees of clkbuf_1 cells still gave 22.4 uA on the same deck. The flow now
takes the tree's buffers out after clock tree synthesis, and the routed
logic then drew 18.0 uA while counting and 7.1 uA after RDY, against
17.2 and 6.8 uA for circuit/ctrl.spice. These routed runs were made once,
outside CI, from scratch decks in the form of the power bench with the
logic alone.

38. Settling at -40 C with the supply above 1.62 V
--------------------------------------------------

The settle bench at -40 C above 1.62 V misses the row on the rising step
(``signoff sim signoff/dhatu.toml settle --corner ss_cold`` and ``--corner
tt``, drawn core, through the project rows settle_cold_slow_1v8,
settle_cold_slow_1v98 and settle_cold_typical_1v98): 1.193 mV at slow
devices and 1.8 V, 1.612 mV at 1.98 V, and 1.112 mV at typical devices and
1.98 V, against 0.424 mV at ss_cold (1.62 V).

The output follows its input. A scratch copy of the bench at slow devices,
1.98 V and -40 C (drawn core) holds VIN 1.76 mV under the source at 100 ns,
while the P pair's common source CSP is still falling from 1.35 V (40 ns)
to its parked level of 0.86 V (160 ns) at about 4 mV/ns. With a zero-volt
source in the gate of xmp1 (schematic), that gate draws 1.46 uA at 100 ns,
so xmp1 couples about 0.47 pF from INP to CSP, and the P pair's gates make
up two thirds of the 1.4 pF on CSP. Once the pair is cut off, CSP is pulled
down by the P tail's drive past zero alone, xsp less xtp and xbp. At
VIN 1.4 V (DC, schematic, slow devices, -40 C) that drive is 8.79, 6.46
and 4.35 uA at 1.62, 1.8 and 1.98 V, because xbp, at L = 0.5 and carrying
five times the N switch's keep-alive, rises from 16.6 to 21.4 uA with the
supply while xsp stays at 32.4 uA. An ideal sink added to CSP in the
extracted netlist gave 1.407, 0.245 and 0.296 mV for 2, 4 and 6 uA at
1.98 V, and 0.293 mV for 2 uA at 1.8 V, so about 8.5 uA of drive is needed
at every supply.

The P tail law was changed in the attempts below. The settling figures
are at slow devices, -40 C and high resistors and capacitors. "Edited
netlist" means the new device sizes written into the extracted netlist of
the present layout, which was not redrawn. The load flatness figures are
from the core_dc bench or from scratch copies of it, on the schematic core.

.. list-table::
   :header-rows: 1

   * - P tail law and parts
     - Settling, 1.98 V and 1.8 V
     - Other rows
   * - 3x mirror on a 2 uA keep-alive, 1 uA constant unit, N constant unit
       22 uA, PT copy at 0.6x (drive 10 uA)
     - 0.029 and 0.010 mV (schematic)
     - inrange_settle at tt 0.606 mV (met before at 0.206 mV), ugf_spread
       at tt 19.0 % and at ff_hot 30.7 %, load_flatness at ff_hot 31.3 %
       (met before at 17.7 %) (design review, section 10)
   * - 2.7x mirror on a 3 uA keep-alive, 3.1 uA constant unit, N constant
       unit 17 uA (drive 7 uA)
     - 0.282 and 0.096 mV (edited netlist)
     - inrange_settle at tt 0.380 mV, load_flatness at ff_hot 25.3 %, or
       23.9 % with the keep-alive as two devices in series
   * - 2.7x mirror, constant unit raised to 8.5 uA, keep-alives, N side and
       copies unchanged (drive 7 uA)
     - 0.232 and 0.200 mV (edited netlist)
     - load_flatness at ff_hot 21.7 %; with the PT copy at 2.2x, 2.3x,
       2.56x or 2.7x of the P switch diode 23.4, 21.8, 23.4 and 25.0 %
   * - 2.4x mirror, N keep-alive halved, so that xbp carries 12.5 uA at the
       top
     - 1.609 and 1.029 mV (schematic)
     - load_flatness at ff_hot 13.8 %
   * - 2.7x mirror with the N keep-alive halved
     - 1.410 mV (edited netlist), 0.209 mV (schematic)
     - not run; the gap between the two netlists was not traced

None is kept, and the three rows stay in the pending list.

The charge to move is about the pair's gate capacitance times the gate
swing from the conducting pair (Vsg of 0.86 V at 0.2 V) to the parked one
(Vgs of xcp, 0.54 V). The switch law is linear, so the drive at the top of
the range and the point where the P tail crosses zero are tied (drive =
k x 10 uA - IT for a k-times mirror). A drive of 7 uA or more cuts the P
tail off earlier in the handover, where the PT copy, which must stop about
1 uA past zero to keep the summing stage's keep-alive, no longer follows
it, and the bottom mirror then swings more. A mend needs a smaller swing
of CSP, with the pair parked just below conduction rather than one Vgs
under INN, and that is a new parking circuit, not built.

39. Settling at 125 C and 1.62 V from the trim reference
--------------------------------------------------------

The settle bench at 1.62 V and 125 C missed the row on the rising step
(rows settle_hot_typical_1v62, settle_hot_slow_1v62 and
settle_hot_fast_1v62, drawn core): 0.922, 0.871 and 0.870 mV with
typical, slow and fast devices. At typical the error was -0.88 mV at
100 ns, after a 32 mV overshoot that decayed slowly, and +0.33 mV at
200 ns.

The output PMOS has 0.22 V across it at VOUT 1.4 V and sits in triode
there. An operating point at typical, 1.62 V and 125 C gives each finger
8.6 uS of gm against 6.7 uS of gds, and the loop bench gives 16.2 MHz and
62 dB at 1 kHz at VIN 1.4 V, against 30.2 MHz and 85.5 dB at 0.8 V. It is
not what missed the row. With the output PMOS, its replica and the PMOS
stack six times wider (w = 9, l = 1.5) and an ideal level shift of 0.2 V
in their gates, so that GP and the quiescent current stayed where they
were, the UGF at 1.4 V rose only to 21.2 MHz and the error grew to
1.19 mV (scratch copy, typical).

Node voltages saved in a scratch copy of the bench (typical, drawn core)
showed TREF 42 mV above its final value 50 ns into the rising step,
against 15 mV at 27 C and 1.8 V. The kick cut xbrc's 2 uA in weak
inversion, raised the fold sources' gate line by 46 mV, took about 4 uA
from each fold source, and decayed with about 250 ns. With 200 pF from
TREF to VDD the same copy settled to 0.314 mV, while buffering the DAC's
gate line alone made it worse (1.08 mV), because the DAC's gate area had
also been TREF's bypass. Each bit had two unit sources, each behind a
head switch from VDD. In the off one the source floated, so its inverted
channel sat at TA or TB and coupled their 1.2 V swing into TREF once they
rose one threshold above it.

.. list-table::
   :header-rows: 1

   * - Trim DAC
     - Settling at 1.62 V and 125 C (typical, slow, fast)
     - Other rows
   * - head switches moved to the drain side, two units a bit
     - 0.323, 0.324 and 0.324 mV
     - wake at code 0 and VIN 0.2 V: 0.697 mV at tt and 0.770 mV at
       ff_hot (0.067 mV before), because the off units sat in triode at
       zero drain voltage and loaded TREF with their whole channel
       (design review, row 11)
   * - one unit a bit, steered to TA or TB by two switches (kept)
     - 0.320, 0.321 and 0.335 mV; 0.321, 0.317 and 0.338 mV with the
       units 5 % narrower
     - wake at 0.01 mV or less at every corner; TREF gate area halved
   * - steered DAC with 1 or 2 pF from TREF to VDD
     - code 0 at typical: 0.723 and 0.592 mV
     - wake 3.73 and 34.8 mV at tt, VIN 0.2 V

The steered DAC is kept. Without a head switch in series, each unit
carries its full mirror current, which raised the DAC current by about
4 % and the enabled power at tt from 0.88846 to 0.8888 mW, so the units
were narrowed by 5 % (0.475 um a unit), which gives 0.88841 mW. The remaining kick reaches TREF through the on
units' gate-drain overlap and about 8 fF of wiring to TB and the unit
drains. At codes 0 and 63 the whole DAC current sits on one side, so the
kick scales the full trim voltage, which acts in the P region, at the end
of the falling step. Row settle_trim_codes runs codes 0 and 63 and misses
at code 0: 0.691, 0.632 and 0.736 mV at tt, ss_cold and ff_hot, against
1.05 mV at tt with the old DAC. Scratch runs with the units 5 % wider
give 1.02 mV at typical, 1.62 V and 125 C (2.46 mV with the old DAC),
falling by about 0.02 mV a code to 0.32 mV at code 32. A scratch copy
with TREF's coupling to those nets moved onto VDD gave 0.534 mV at code 0
(typical, 1.62 V, 125 C). A mend needs TREF shielded from TB and the unit
drains, or the branch current taken from a reference of its own, neither
of which is built.

The output stage was not changed. The summing stage needs GP at least
0.55 V below VDD at ff_hot (degeneration 0.13 V, fold source 0.23 V with
a Vdsat of 0.19 V, cascode 0.27 V with 0.15 V), while an LVT output PMOS
with gm/gds of 10 or more at 0.22 V and 125 C needs a W/L of 6 or more at
L = 1.5, where its Vsg at fast devices and 125 C is 0.35 to 0.38 V. A
regular-threshold PMOS in saturation there needs a Vsg of 1.13 V at slow
devices and -40 C, which leaves GP below GN at 1.62 V.

40. Crossover trim range short of 16 mV
---------------------------------------

The trim range bench (row trim_range, drawn core) reads the crossover step
through TBV at 27 C and 1.8 V, as the trim search does, at codes 0, 32
and 63. It gave +12.83 and -11.83 mV against code 32 at typical (0.391 mV
a code), +12.3 and -11.3 mV at slow devices, and the specification asks
for plus or minus 16 mV at about 0.5 mV a step.

Operating points at VIN 0.25 to 0.45 V (typical, schematic) showed three
causes.

- TA and TB sat 27.5 mV above VOUT at code 32, because the 63 units split
  between the two resistors. Each replica finger therefore carried 0.80
  of a pair finger's current, and its gm was 0.217 of a pair device's
  gm, not the quarter that the DAC was sized for.
- The units were not binary. With the simulator settings of the benches,
  a narrow l=4 device carries 12 % more per width than the wide fingers
  at tt: bit 0 gave 0.253 uA and bit 5 7.22 uA (0.226 uA a unit). So each
  code moved V(TA) - V(TB) by 1.84 mV, not 2 mV, and the carry at code
  32 was -0.7 LSB.
- The P-region offset follows (Id/gm) ln(1 + z) of the P pair, where z is
  the replicas' current difference over a pair device's current. Code 63
  therefore reaches less than code 0, by about the square of the reach
  over Id/gm (0.12 to 0.14 V here): 2 to 3 mV at 16 mV. Plus or minus
  16 mV at slow devices needs a mean step of about 0.56 mV a code there.

Each attempt gives the smaller of the two reaches (row trim_range).

.. list-table::
   :header-rows: 1

   * - Change
     - Typical
     - Slow
     - Fast
   * - 1. trim resistors 4.9, 5.4 and 6.1 kohm (l = 3.97, 4.5 and 5.15),
       units as before (schematic)
     - 13.90, 15.00 and 16.26 mV
     - 13.09, 14.08 and 15.19 mV
     - not run
   * - 2. units sized for binary currents in a plain ngspice run, and
       resistors 5.8, 6.4, 6.8, 7.0 and 7.2 kohm (schematic)
     - 15.72, 16.71, 17.40, 17.79 and 18.15 mV
     - 14.70, 15.56, 16.16, 16.57 and 16.81 mV
     - 16.96, not run, 18.87, 19.26 and 19.73 mV
   * - 3. units sized with the benches' own simulator settings, 7.0 kohm
       (kept, drawn core)
     - 18.10 mV
     - 16.86 mV
     - 19.60 mV

Attempt 2 met the range from 6.8 kohm on, but the trim search at typical
with 7.0 kohm stopped at code 31 with a residual step of 0.42 mV (inl
bench, schematic). In the plain ngspice run a multi-finger device did
not carry what its fingers carry as single devices. With the HSPICE
compatibility that the sign-off tool and the benches set, it does (8.04 um
at nf = 2 gives twice a 4.02 um device), so bits 4 and 5 carried 5 % more
than sized. Codes 16, 32 and 48 then moved the step by 0.94 to 1.07 mV,
against about 0.6 mV for the other codes.

Attempt 3 builds bits 3 to 5 from 4.02 um fingers at l = 4 (0.237 uA a
unit), sizes bits 0 to 2 for binary currents at tt, and makes bits 0 and
1 l = 8. Narrow l=4 devices lose their 12 % excess per width at slow
devices, while the l=8 bits track the wide fingers within 7 %. The carry
at code 32 is then -1.00 units at tt and -1.31 units at ss (ideal -1),
in a block bench of the six units on a 1 uA diode. The 63 units draw
14.95 uA, 0.59 uA more than before. Code 0 still reaches about 3 mV
further than code 63 (21.09 against 18.10 mV at typical), and the mean
step is 0.585, 0.622 and 0.668 mV a code at slow, typical and fast
devices.

With attempt 3 every row met before is still met at the same corners,
apart from the stretch row offset_n_sigma (below) (``signoff sim`` of
each bench at each corner, drawn core). The INL after
trim is 0.152, 0.191 and 0.460 mV at tt, ss_cold and ff_hot (0.071 and
0.527 mV before at tt and ff_hot). settle_trim_codes, missed before, is met: 0.442, 0.322 and
0.587 mV at tt, ss_cold and ff_hot, with code 0 the worst; at typical,
1.62 V and 125 C code 0 still gives 1.028 mV (outside CI). Other figures
moved:

- The wake time at VIN 0.8 V rose from 299 to 429 ns at tt (286 to 480 ns
  at ff_hot), set by codes 0 and 63, whose trim now moves the input by
  about 20 mV; RDY at 100 MHz still comes after it at the three corners.
- The transistors' rising step at ff_hot reaches 0.59 mV at 82.0 ns, not
  66.5 ns, because a shoulder of about -0.53 mV from 70 to 80 ns moved to
  -0.64 mV. model_settle there grew from 15.3 to 26.1 %.
- The enabled power at tt rose from 0.88841 to 0.88871 mW with the
  0.59 uA of the DAC.
- The INL at fast process, 1.62 V and 125 C with low resistors and
  capacitors (a crossing, outside CI) rose from 0.748 to 0.837 mV.
- The mismatch samples are drawn anew with any change of the extracted
  netlist: offset_n_sigma went from 1.94 to 2.08 mV and offset_p_sigma
  from 2.90 to 1.97 mV, with the pairs and their loads unchanged, and
  inl_mismatch from 8 to 11 samples of 30 over 0.59 mV (worst 1.28 and
  1.26 mV). The 30 codes found span 16 to 40, inside the range.
