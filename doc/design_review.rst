.. ==============================================================================
.. design_review.rst  faults found in the plan and their fixes
.. ==============================================================================

Design Review
=============

The plan was reviewed before any circuit was drawn, by reading the kit's
model cards and working concrete cases through with arithmetic; no circuit
was simulated for that review. A second reading of the plan
added five cases (B1 to B5). The table below gives each failing case, its
severity, the fix taken and the run that covers it. Where the fix is not
built yet, the case stands in ``signoff/pending``.

1. Findings
-----------

The findings are listed in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Current switches that sense each other's tail nodes form a loop of
       gain 9 fn fp; at ss_cold both handovers overlap near 0.78 V and the
       tails run away.
     - blocker
     - Each switch senses INP in a replica pair of its own on a fixed
       10 uA tail; the mirrored share takes current from one pair and
       gives three times that to the other. Pair bodies are tied to their
       common sources.
     - ugf_spread row; the ss_cold DC sweep of both tails over 0.70 to
       0.90 V is not run
   * - 2
     - Phase margin under 45 degrees from the Miller right-half-plane zero
       and the output pole.
     - blocker
     - A 5 kohm res_high_po resistor in series with each Miller capacitor,
       above 1/gm of the output devices, so the zero lies in the left
       half-plane; gm_out of 2.4 mS at 100 uA at typical, from the block
       bench benches/output_ac.sp run outside CI with ``ngspice -b
       output_ac.sp`` in benches/.
     - stability_sample and stability_tester rows at 0.2, 0.8 and 1.4 V
   * - 3
     - Wake-timer flops clocked while EN is low exceed the disabled current
       at ff_hot.
     - blocker
     - EN gates CLK with an AND cell ahead of every flop.
     - disabled row at ff_hot with CLK toggling at 20 MHz across EN's fall
       and over the 4 us where the current is taken; rtl/ctrl_spice.py
       refuses a netlist whose flops are not all clocked by one and2 cell
       of EN and CLK; ctrl_sleep row for the logic's own supply current
       (section 5, W3).
   * - 4
     - Settling fails at ss_cold, where bias current, unity-gain frequency
       and slew rate all fall.
     - major
     - Budget at ss_cold, slew boost in the summing stage, res_high_po,
       reltol=1e-4.
     - settle row; the slew boost acts on the falling edge only, and
       the rising edge is listed in the pending list (``rising_boost``)
   * - 5
     - The PMOS translinear stack does not fit 1.62 V at -40 C.
     - major
     - Wide stack devices in weak inversion; each class-AB control device
       is a series pair matched by the stacks.
     - the block bench benches/output_ac.sp, run outside CI with
       ``ngspice -b output_ac.sp`` in benches/ after its ``.lib`` line was
       set to the ss section, at 1.62 V and -40 C (nominal resistors and
       capacitors): stack sink Vds
       0.234 V, I_Q 72 uA; the whole-circuit corners come next
   * - 6
     - A trim voltage that follows the bias current drifts with
       temperature while the step it cancels does not.
     - major
     - The trim unit current is V/R from a temperature-flat reference, and
       the trim resistors are the same res_high_po.
     - project stretch row over -40 and 125 C with each sample's 27 C code
       (pending ``inl_temperature_mismatch``)
   * - 7
     - Test-bus gate dead zone near 0.9 V at ss_cold, where the PMOS is cut
       off by body effect.
     - major
     - Each gate's PMOS sits in its own n-well, which follows the higher
       terminal while TB is high and VDD while TB is low.
     - testbus row, a DC sweep of 0.2 to 1.4 V in 25 mV steps
   * - 8
     - Output noise of 150 to 200 uV against the 100 uV stretch target.
     - major
     - Long fold sources; the noise bench gives the total.
     - noise row (stretch); 262 uV at typical in ``signoff run``, so the
       stretch target is missed
   * - 9
     - CI time underestimated by about 2.
     - minor
     - Each bench timed at typical; see section 2.
     - CI log: 1558 s for .ci/run on a clean clone with the model, the
       wake timer and its flow (section 2)
   * - 10
     - RDY counted too few cycles and had no power-on reset.
     - minor
     - WAKE_CYCLES = 64; EN must be low while VDD ramps.
     - logic_bench row (RDY on the exact edge, short EN pulses, stopped
       clock) and logic_reset row (every flop unknown at the start); the
       function bench requires RDY on the 65th CLK edge and prints the VOUT
       error at that edge
   * - B1
     - A bias that never starts passes the wake, startup and function rows,
       because each compares the output with its own settled value.
     - major
     - settle, function and wake fail (print 1000) when the settled output
       is more than 50 mV from VIN, which leaves room for the trim range
       and the untrimmed offset; startup fails when its final bias current
       is more than 10% from the live operating point.
     - settle, function, wake and startup rows
   * - B2
     - The test-bus PMOS well, tied to VOUT, is forward biased when VOUT
       falls faster than TBV.
     - major
     - The well follows the higher of the two gate terminals through a
       cross-coupled PMOS pair.
     - testbus_well row of the project's configuration: the whole buffer
       on a 1.4 to 0.2 V step with TM high and the tester, largest forward
       bias of a gate terminal over its well (benches/buswell.sp)
   * - B3
     - Wake-up is never tested with a trim code that uses the trim
       reference.
     - major
     - The wake bench runs codes 32, 0 and 63 and prints the worst error.
     - wake row
   * - B4
     - TBI has no defined direction or voltage and no row checks it.
     - major
     - The replica copies the output PMOS and sources I_Q/50 into TBI,
       which the tester holds at 0.9 V.
     - replica_ratio and replica_gate rows of the project's configuration
       (benches/replica.sp)
   * - B5
     - The 100 ns limit is not applied when the sampling switch closes.
     - major
     - Every track phase of the function bench lasts 100 ns and starts
       with the capacitor at the opposite end of the range.
     - function and function_tt rows
   * - 11
     - Off trim units coupled the TA and TB swing into TREF (0.92 mV,
       1.62 V, 125 C). Steered, codes 0 to 18 miss the falling step there.
     - major
     - Units steered; TREF shield not built.
     - settle_hot rows, settle_trim_codes
   * - 12
     - Trim reached 11.8 mV: replica gates 28 mV above VOUT, units not
       binary, offset follows ln(1 + z).
     - major
     - Binary units; 7.0 kohm trim resistors.
     - trim_range row

2. Run time
-----------

Each bench was timed once at typical on the schematic, one ngspice thread
each, with ``signoff sim signoff/dhatu.toml BENCH --corner tt``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Content
     - Wall time (s)
   * - settle
     - one 4.5 us transient
     - 10.2
   * - function
     - one 4.4 us transient
     - 15.3
   * - wake
     - three 2.2 us transients for each of three inputs, run in parallel
     - 13.4
   * - inl
     - trim search and one DC sweep, nominal sample only
     - 33.4
   * - ugf
     - 25 AC sweeps
     - 11.5
   * - power
     - three 0.4 us transients
     - 2.4
   * - disabled
     - three 1.5 us transients
     - 3.5
   * - testbus
     - one DC sweep of 49 points
     - 20.6
   * - loop
     - two AC sweeps for each of three inputs
     - 3.7
   * - startup
     - one 20 us transient of the bias alone
     - 1.3
   * - offset
     - one DC sweep of two points, nominal sample only
     - 2.3
   * - noise
     - one .noise sweep
     - 1.8

The whole ``signoff run signoff/dhatu.toml`` (three corners, 30 mismatch
samples for inl_mismatch and offset) took 3 min 36 s of wall time and
27.7 CPU-minutes on 8 cores, so about 14 minutes on 2 cores. This replaces
the estimate of 130 to 200 CPU-minutes, because a 4 us transient of the
whole circuit takes about 10 s rather than 3 minutes.

With the drawn core, .ci/run on a clean clone with an empty HOME (tests,
logic synthesis, core layout, ``signoff run`` on signoff/core.toml with its
two planted faults and on signoff/dhatu.toml) took 472 s of wall time on 8
cores, as printed by its last line. Of that, the spec rows of
signoff/dhatu.toml took 415 s.

With the behavioural model, the wake timer and its OpenROAD flow, the same
.ci/run on a clean clone took 1558 s (26 minutes) on 8 cores, of which the
spec rows of signoff/dhatu.toml took 1465 s and its two planted faults
21 s. The mismatch run of the inl bench takes most of it: each of its 30
samples runs a trim search and a DC sweep of the whole circuit, and each
has taken about three CPU-minutes since the wake timer's cells joined the
netlist, against the 33 s of the table above. The disabled bench clocks
only EN's fall and its last 4 us, because a 20 MHz clock over its whole
80 us record took 26 minutes of wall time on its own.

With the logic's sleep bench and the LVT sampling gate (section 6, R3),
.ci/run on a clean clone took 1658 s (27 min 38 s) of wall time and 204
CPU-minutes on 8 cores, of which the spec rows of signoff/dhatu.toml took
1559 s.

3. Review of the summing-stage change
-------------------------------------

The summing stage was changed in four ways: the input branch folds
straight into the bottom mirror, the top cascodes have a gate line of
their own at W/L 128/1, a slew boost copies the excess P current at DP1
into GN, and the output PMOS runs at L = 1.5. The switches park VOUT at
VDD in sleep. The change was reviewed against the specification before the
core was drawn, on the schematic, with the benches of
``signoff/dhatu.toml`` run by ``signoff sim`` at tt, ss_cold and ff_hot and
with scratch probe decks of internal nodes. The findings and their
disposition are listed below. Figures are from the reviewed netlist unless
the response says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - #
     - Finding
     - Severity
     - Response
   * - R1
     - Settle at ss_cold is 3.34 mV. The boost doubles the falling slew
       rate (22 V/us against 11 V/us) and leaves the rising edge at
       20 V/us, against about 80 V/us that the settling budget allows.
     - fault
     - Open, on the pending list. Attempts are in the failure log
       (entries 9 and 14).
   * - R2
     - The boost drives GN alone. At ss_cold the falling VOUT drags GP
       down through its Miller capacitor faster than xco can lift it, so
       GP - GN falls to 10 mV and the output PMOS carries up to 114 uA
       against the NMOS. VOUT rebounds by 12 mV when the boost lets go.
     - fault
     - Injecting into GP, and splitting the boost between GP and GN, were
       both worse at ss_cold on the drawn core (73 and 61 mV against
       17 mV). Open.
   * - R3
     - The boost's gate line cannot reach its design point. It would sit
       one back-biased LVT Vsg below SR1, which is at or below VSS at tt
       and ss_cold, so xsr3 is in triode and the detector's onset is its
       own threshold (DP1 near 1.1 V at ss_cold). SR1 is not a replica of
       DP1's level.
     - fault
     - The netlist comment now states what the line does. A detector
       with a threshold that exists at every corner is open.
   * - R4
     - The boost mirror releases its charge with a 1/t tail, about
       0.07 uA at 100 ns at ss_cold, worth 0.37 mV at the output.
     - fault
     - Open. A keep-alive current in xsd2 and xsd4 is the proposed fix.
   * - R5
     - The 128/1 cascodes halve the fold pole at DN1 and DN2. Phase
       margin with the sampling load fell to 39.5 to 42.6 degrees at
       1.4 V.
     - fault
     - Miller capacitors of 0.45 pF and 7 kohm zero resistors give 48.4
       degrees or more on the schematic. On the drawn core the margin
       falls again (failure log entry 13).
   * - R6
     - ugf_spread is over 25 % at every corner (30.9, 35.2 and 36.4 %),
       wider than before the change.
     - fault
     - Open, on the pending list.
   * - R7
     - With the floating-source copy gone, xci and xco see different
       drain voltages. DN1 - DN2 is 11.6 mV at ff_hot and INL there is
       0.49 mV. The boost's rest current does not cancel, because xsd3
       and xsd5 run at other drain voltages than their diodes.
     - risk
     - The copy was put back in a trial together with a P-tail copy into
       NT. The fold sources and bottom cascodes then went into triode at
       ff_hot. Open.
   * - R8
     - The margin bench lists only the original summing devices. xsr3,
       xsd1 and xsd4 are below saturation at ff_hot.
     - risk
     - The margin bench now lists the cascode gate line and the boost.
   * - R9
     - xsd5 is an LVT PMOS that leaks into GN in sleep (46 nA at ff_hot),
       and the VOUT pull-up puts the supply across the output NMOS (20 nA).
     - risk
     - The disabled row holds (0.77 uA at ff_hot against 2 uA).
   * - R10
     - SBG and SR1 have no power-down state, the disabled bench watches
       only VOUT, CS, CSN and CSP, and the bias start-up comment on PC
       still names the core cascodes.
     - note
     - The comment is corrected. The other two are open.
   * - R11
     - The VOUT pull-up changes the pin contract from high impedance to
       a weak pull-up of roughly 20 to 50 kohm.
     - note
     - The pin table says so.
   * - R12
     - Power at tt is 0.802 mW at 1.4 V, noise 381 uV, offset sigma 2.22
       and 2.11 mV, and one of 30 mismatch samples misses inl with a dip
       in the handover zone from 0.74 to 0.92 V.
     - note
     - Recorded. The handover dip belongs to the pairs and the trim.
   * - R13
     - The layout must route PCS away from DN1, DN2 and GP, match the
       wiring of DN1 and DN2, and keep the fold sources and the boost
       mirrors together.
     - note
     - The fold sources are drawn in one common-centroid row. Equal
       wiring of DN1 and DN2 is not drawn.
   * - R14
     - The larger Miller capacitors raised settle at ss_cold from 3.34 to
       10.4 mV, with the mid-range crossover at 24 MHz.
     - fault
     - Open, on the pending list.

4. Range crossings
------------------

The shortest bench of each block was run once, outside CI, at four
crossings of the specification's ranges with ``make crossings``, which runs
``signoff sim benches/crossings.toml BENCH --corner C`` for each bench and
corner, with the drawn core extracted. The whole run took 34 min 30 s of
wall time on 8 cores, three model bench runs sharing them for its first
4 minutes (9 min 43 s with the earlier sampling gate). The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.62
     - -40
     - nominal
   * - fast_hot_low
     - ff
     - 1.62
     - 125
     - low
   * - slow_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - fast_rc_high
     - ff
     - 1.98
     - 125
     - high

Each figure below is the worst over the bench's input levels, from the
run made after the sampling gate of the bench load was changed to LVT
devices (section 6, R3).

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
   * - startup (at most 12 us)
     - 9.79
     - 9.68
     - 11.38
     - 9.53
   * - settle (at most 0.59 mV)
     - 1.81
     - 0.176
     - 0.801
     - 0.208
   * - ugf_spread (at most 25 %)
     - 73.4
     - 52.6
     - 79.9
     - 30.8
   * - stability_sample (at least 45 deg)
     - 47.1
     - 45.6
     - 40.9
     - 58.1
   * - stability_tester (at least 45 deg)
     - 66.5
     - 72.2
     - 62.4
     - 73.5
   * - testbus (at most 0.5 mV)
     - 0.269
     - 0.249
     - 0.240
     - 0.287
   * - disabled (at most 2 uA)
     - 0.0016
     - 1.31
     - 0.0016
     - 1.51
   * - inl, 27 C code (at most 0.59 mV)
     - 0.201
     - 1.24
     - 0.193
     - 0.474

Every figure comes from the ``make crossings`` run. The settle and
ugf_spread misses are those of the specification's corners and are listed
in the pending list with their attempts. Two cases are new, and the
failure log keeps their analysis and attempts.

- inl at fast_hot_low is 1.24 mV with the 27 C code. At 1.62 V the N tail
  runs in triode up to VIN = 1.05 V with the currents of that corner, and
  its current keeps rising over the N region, while the copy that feeds
  the fold sources does not follow it. The fold sources, 36 to 45 mV from
  triode, turn the Vsg difference between xco and xci (DIBL) into an
  offset that moves with VIN. Of three attempts with the inl bench
  (entry 22), the best, the N tail mirror at twice the width and the N
  pair at 1.5 times, gave 0.654 mV on the schematic and was not kept.
  Meeting the row takes a tail that stays in saturation at 1.62 V and a
  fold-source copy taken from the tail's own current. Not mended.
- stability_sample at slow_rc_low is 40.9 degrees at 1.4 V (43.0 degrees
  with the earlier sampling gate, whose resistance hid part of the 2 pF
  from the loop). fast_hot_low keeps 45.6 degrees at 0.8 V. Added
  capacitance on one net at a time places the lag in the path from DN2
  through the bottom mirror into GN, whose poles sit lowest at 1.4 V,
  where the mirror carries the branch current alone, while low MIM
  capacitance lifts the crossover towards them. Seven changes to the
  Miller capacitors and nulling resistors (entry 21, all with the earlier
  sampling gate) reached 45.3 to 47.3 degrees there, but every one whose
  model bench was run lost the model_settle row at tt or ss_cold, which is
  met at the specification's corners. Not mended.

Both stand in the pending list under ``crossings``.

5. Review of the wake timer
---------------------------

The wake timer changed the structure of the logic block, so it was reviewed
against the specification before the sign-off run, by reading the RTL, the
synthesis and netlist scripts, the testbenches, the flow script and the
function, disabled and power benches, and by running the logic bench, an
extra Icarus testbench at 64 MHz and the post steps on synthetic records.
No whole-circuit simulation or flow run was part of the review. No fault
was found in the logic itself; the findings below concern the checks
around it.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Action
   * - W1
     - The function bench passed RDY on any CLK edge between EN and the
       burst (records with counts of 30 to 99 passed), and no bench
       printed the VOUT error at the RDY edge that finding 10 names.
     - minor
     - Fixed. The post step requires RDY on the 65th CLK edge after EN
       and prints ready_error_mv (0.009 mV at tt); tests cover counts of
       64 and 66.
   * - W2
     - With EN rising while CLK is high, RDY comes after 63.5 to 64
       periods, so "at least 1 us up to 64 MHz" was not true.
     - minor
     - The pin table and the datasheet give at least 63.5 periods.
   * - W3
     - The logic's own sleep current is not printed apart, because ctrl
       shares VDD inside the amplifier. The kit's Liberty data at ff,
       1.95 V and 100 C sum to about 0.26 uA for the whole cell.
     - minor
     - Fixed. The ctrl_sleep bench runs the logic alone on a supply of
       its own, with EN low and CLK at 20 MHz, and a project row holds it
       to the 0.5 uA that finding 3 leaves for it. It draws 0.064 uA at
       ff_hot (``signoff sim signoff/dhatu.toml ctrl_sleep --corner
       ff_hot``, schematic). A separate supply pin for the logic was not
       added.
   * - W4
     - The power row was taken with CLK stopped, although the gated clock
       drives nine flops while EN is high.
     - minor
     - Fixed. The power bench runs CLK at 100 MHz; 0.836 mW at tt against
       0.800 mW before.
   * - W5
     - Internal nets of the logic (the gated clock, the counter) carry no
       estimated wire load; rtl/ctrl_spice.py loads only the ports.
     - note
     - Fixed. rtl/ctrl_spice.py gives every inner net the Liberty's
       default wire load for its fanout (0.33 fF for one pin to 1.55 fF
       for the gated clock's nine). The routed logic's parasitics are not
       extracted.

6. Review of the two-edge slew boost
------------------------------------

A rising-edge boost and a second output of the falling boost into GP
(failure log, entry 23) changed the structure of the summing stage, so
the change was reviewed against the specification before it could be
merged. The review read the netlist and its failure-log entry, and ran
the settle, inl (tt and ss_cold), wake (ss_cold and ff_hot) and loop
benches on the drawn core, the loop and disabled benches at the crossings
slow_rc_low and fast_rc_high, and scratch decks outside CI for steps of
several sizes, the boost currents during a rising step, rest currents
against VIN at the fast crossings and 20 us of sleep. INL with mismatch,
the ugf, testbus, power, startup and function benches, an AC analysis
with the boost partly on, and a sine near the dead zones were not run.
The change was not kept (entry 23), so findings R1, R2 and R5 have no
action beyond that.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Action
   * - R1
     - Settle at ss_cold stays missed (4.196 mV on the rising step), and
       the rising boost raises the overshoot of rising steps of every
       size (0.6 to 1.3 V: 46 mV before, 85 mV after). The boost is off
       by 50 ns, but it leaves GP 128 mV below its settled value when VOUT
       arrives, and the 6 uA branch current must pull it back.
     - major
     - Change not kept. Settle and function at ss_cold stay in the
       pending list.
   * - R2
     - stability_sample at slow_rc_low fell from 43.04 to 42.18 degrees
       at 1.4 V, from the drains of xsd6 and xrd5 on GP.
     - minor
     - Change not kept. The pending list keeps 43.0 degrees.
   * - R3
     - The bench's sampling gate was open near mid-range at ss_cold: a
       falling step from 1.4 to 1.0 V left 3.2 mV on the capacitor at
       100 ns while VOUT was within 0.06 mV. A DC probe of the gate gave
       89 kohm at 0.9 V and 13 kohm at 1.0 V at ss_cold, and 1.1 kohm at
       1.0 V at tt, against the 400 ohm its comment claimed. Present
       before the change, and no row steps to mid-range.
     - major
     - Fixed in benches/loads.spice: LVT devices at twice the width, at
       most 635 ohm over 0.2 to 1.4 V at every corner (sampler_ron bench,
       5 mV steps). The settle row keeps the specification's full-scale
       step.
   * - R4
     - In sleep at ff_hot the falling boost's detector xsd1 still passes
       about 0.12 uA from DP1, which holds SW 0.1 V below VDD, so xsd5
       passes about 0.27 uA into GN, some 0.39 uA of the disabled
       current. The netlist's comment said the detector was cut. Present
       before the change.
     - note
     - Comment corrected. A sleep pull-up on SW was not added, because
       the disabled row is met (1.51 uA at ff_hot) and the drawn core
       would need a new review and layout.
   * - R5
     - The VOUT track of the extracted core couples 8.3 and 5.1 fF to the
       new nodes RW and RZ, which rises 89 mV above VDD on a step at
       ff_hot. No output error was found.
     - note
     - Change not kept.

7. Speed path, revision 2
-------------------------

Revision 2 of the speed path (dhatu: Rail-to-Rail ADC Driver,
Architecture, section 4.9) changed the summing stage, its bias and the
output stage's compensation. The earlier build was measured first, and
ten cases (E1 to E10) came out of it. The plan's own review (Design Review
of the Architecture, R2-1 to R2-5) was read before the change was made.
The change was then reviewed twice against the specification and the
plan, each time independently of its design. The first review
(R3) read the netlist at the first cut and ran the margin and noise
benches and step probes on the schematic. The second (R4) read the
revised netlist and ran the wake, disabled, noise and step_currents
benches, on the drawn core where the bench allowed it. Both reviews were
made before the redrawn core was accepted. INL with mismatch, ugf and the
model bench were not part of either review.

The table gives each case, its severity, the action and the run or row
that covers it. Figures marked "run" come from the ``signoff run
signoff/dhatu.toml`` recorded in section 8, on the drawn core.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Action
     - Covered by
   * - E1
     - Settle at ss_cold slew-limited by a class-A branch current of
       4.8 uA (7.48 mV on the drawn core).
     - major
     - Constant load currents with fold-away devices, a branch current
       of 27 uA from the trim reference, keep-alive on the tail copies
       (failure log, entries 25 and 26). Settle is met at every corner.
       The slew stays under 50 V/us at ss_cold.
     - settle, slew and slew_no_cutoff rows
   * - E2
     - UGF spread from asymmetric routing of the two pairs' signals.
     - major
     - Miller capacitance split 0.33 pF on GP and 0.60 pF on GN (entry
       27). The skew and spread are not met at ss_cold.
     - routing_skew and ugf_spread rows
   * - E3
     - Noise about 30 times kT/Cc.
     - major
     - Loads degenerated, PCTRL bypassed (entries 27 and 31). Still
       missed.
     - noise_allocation row at 0.2, 0.8 and 1.4 V
   * - E4
     - INL over mismatch from tail-following load currents.
     - major
     - Constant loads, fold sources at 192 um2 and degenerated (entry 28).
       Still missed.
     - inl_mismatch row, vth_sweep bench
   * - E5
     - Bias does not track: UGF 20.2 to 47.9 MHz, branch currents a
       factor of 3 over the corners.
     - major
     - Branch current from the trim reference (24 to 37 uA), cascode
       line clamped by an output-PMOS replica (entry 29). The UGF window
       is not met (entry 30).
     - ugf_window_low, ugf_window_high, branch_current rows; margin bench
   * - E6
     - Small steps through the handover slow at ss_cold (0.89 mV at
       100 ns for 0.75 to 0.85 V).
     - major
     - Bench and row added. Still missed at ss_cold.
     - inrange_settle row
   * - E7
     - Rising step overshoots by about 70 mV and rings.
     - minor
     - The keep-alive shortens the collapse of DN1. About 55 mV remain at
       ss_cold (entry 26).
     - settle bench waveform
   * - E8
     - Power by block not printed.
     - minor
     - The power bench prints the supply current at three levels.
       Branch reference halved, one more stack finger (entry 32).
     - power row
   * - E9
     - The handover DC sweep at ss_cold was never run.
     - minor
     - handover bench, 0.70 to 0.90 V in 10 mV steps both ways. No
       hysteresis.
     - handover_tails row
   * - E10
     - gm_min of the core held for 0.72 pF.
     - minor
     - Row derived from the 0.93 pF Miller capacitance (140.24 uS).
     - gm_min row of signoff/core.toml
   * - R2-1
     - Pole rules cannot give the assumed margin.
     - blocker
     - Mirror at L = 0.75, Miller split, nulling resistors in inverse
       proportion. Stability held at 49.0 degrees or more (run).
     - stability_sample at 0.2, 0.8 and 1.4 V
   * - R2-2
     - Both-on window at ss_cold narrower than a switch transition.
     - major
     - Six threshold settings run (entry 30). The trough stays, so the
       input pairs need the change the plan describes. Not made.
     - ugf bench with 10 mV steps, handover bench
   * - R2-3
     - INL sigma 0.2 to 0.27 mV from the fold-away devices and the Gm
       ripple.
     - major
     - Fold-away devices regular-threshold (192 and 96 um2), the NMOS
       ones degenerated. The PMOS ones cannot be (entry 28).
     - inl_mismatch, vth_sweep
   * - R2-4
     - Noise at ff_hot needs F of 5.45.
     - major
     - Noise taken at three levels at tt and ff_hot. Missed.
     - noise_allocation
   * - R2-5
     - Slew current a gate under 57 V/us times its Miller capacitance.
     - minor
     - Settle bench prints both edges' slew. Missed at ss_cold and tt.
     - slew row
   * - R3-1
     - Summing devices cut off on full-scale steps, no class-AB push
       on the falling edge.
     - blocking
     - Not mended. The fold sources would need 37 to 73 uA (entry 26).
     - slew_no_cutoff_branch row
   * - R3-2
     - Tail copy lines too slow (NT carries about 4 pF of gate).
     - blocking
     - Keep-alive on NT and PT (entry 25).
     - settle row
   * - R3-3
     - Settle at ss_cold 2.30 mV.
     - blocking
     - Mended by R3-2 and the compensation changes.
     - settle row
   * - R3-4
     - xco in triode at ff_hot, fold sources short of headroom at
       ss_cold.
     - major
     - Cascode line clamped by an output-PMOS replica (entry 29).
     - margin bench
   * - R3-5
     - Noise 443 uV at ff_hot.
     - major
     - Fold sources degenerated. Still missed.
     - noise_allocation
   * - R3-6
     - Fold sources small LVT devices, fold-away devices undegenerated.
     - major
     - Fold sources at 192 um2, degenerated (entry 28).
     - inl_mismatch, offset rows
   * - R3-7
     - Fold and mirror currents not from the 1/R loop.
     - major
     - Kept on the trim reference, because the branch current is also
       the slew current, and at ss_cold the 1/R loop gives about 0.6 of
       typical.
     - stability rows, ugf
   * - R3-8
     - Margin bench and layout stale.
     - major
     - Margin bench reads the schematic core and the new device list;
       the core is redrawn.
     - margin bench, lvs of signoff/core.toml
   * - R3-9
     - No power margin.
     - minor
     - Branch reference halved, one more stack finger (entry 32).
     - power row
   * - R4-1
     - Wake at ss_cold 3.29 mV at 1.4 V, from the slow fold-source gate
       line.
     - blocking
     - Fold sources back in LVT, 8 uA sink (entry 33).
     - wake row
   * - R4-2
     - Disabled current 2.05 uA at ff_hot.
     - blocking
     - P tail copies switched off the fold-away diode in sleep (entry
       34).
     - disabled row
   * - R4-3
     - Summing devices still cut off; the keep-alive is reduced to
       0.6 uA at ss_cold by the copy's drive past zero.
     - major
     - Comment corrected. Not mended.
     - slew_no_cutoff_branch row
   * - R4-4
     - Slew not class AB; the split raises the need on GN to 34 uA.
     - major
     - Not mended (entry 26).
     - slew row
   * - R4-5
     - Dropping the NCTRL bypass added about a fifth of the noise power.
     - major
     - Kept for phase margin (entry 27). Noise stays missed.
     - noise_allocation
   * - R4-6
     - The mirror at 9 um2 is the largest mismatch term left.
     - major
     - Kept for its pole (entry 27). Recorded by vth_sweep.
     - vth_sweep, inl_mismatch
   * - R4-7
     - Thin headroom: xfo1 63 mV and xbco 43 mV at ff_hot, xbso 31 mV at
       ss_cold.
     - minor
     - Margin bench lists every summing device. Not changed.
     - margin bench
   * - R4-8
     - The PCS replica does not use the output PMOS's finger width.
     - minor
     - Drawn in 1.5 um fingers.
     - margin bench
   * - R4-9
     - Both nulling zeros in the left half-plane.
     - note
     - None needed.
     -
   * - R4-10
     - Stale benches and comments.
     - minor
     - step_currents, core_dc and margin device lists follow the
       netlist, comments corrected.
     - tests/test_benches.py
   * - R4-11
     - Power margin too small for a class-AB fix that adds current.
     - note
     - Recorded.
     - power row

8. Revision 2 on the drawn core
-------------------------------

The redrawn core keeps every net of the fold nodes and the mirror gate
under 50 fF of wire. The figures below are the sum of every capacitor on
the net in the extracted netlist of ``signoff run signoff/core.toml``
(build/signoff/core/netlists/core.spice), which holds wire only, because
Magic's diffusion capacitance is off.

.. list-table::
   :header-rows: 1

   * - Net
     - First drawn core
     - Revision 2, first cut
     - Revision 2, as drawn
   * - DN1
     - 95 to 99 fF
     - 42.4 fF
     - 47.7 fF
   * - DN2
     - 95 to 99 fF
     - 43.7 fF
     - 47.3 fF
   * - DP1, DP2
     - 58 fF
     - 28.4, 29.2 fF
     - 27.5, 27.6 fF
   * - BI
     - 78 fF
     - 35.4 fF
     - 27.9 fF

``signoff run signoff/core.toml`` passes DRC, LVS, the gm_min row
(149.9 uS at ss_cold against 140.24 uS) and both planted faults.

The whole ``signoff run signoff/dhatu.toml`` on this version took 1265 s
for its spec rows on 8 cores. It ran before the pending list was brought
up to date, so it ended SIGNOFF FAIL on the stale pending row of settle,
which the run found met. Its figures are those of the README, the
datasheet (section 4) and signoff/pending.

The crossings of section 4 were run again on this version, outside CI,
with the commands of ``make crossings`` (the four corners split over
three streams run side by side, drawn core extracted, with trim units 5 %
wider than the 0.475 um units that the steered DAC then had, which moves
the DAC current alone). Each figure is the worst over the bench's input
levels.

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
   * - startup (at most 12 us)
     - 9.78
     - 9.69
     - 11.48
     - 9.52
   * - settle (at most 0.59 mV)
     - 0.146
     - 0.335
     - 0.228
     - 0.462
   * - ugf_spread (at most 25 %)
     - 31.4
     - 59.1
     - 36.1
     - 26.4
   * - stability_sample (at least 45 deg)
     - 45.1
     - 47.4
     - 40.1
     - 61.3
   * - stability_tester (at least 45 deg)
     - 66.4
     - 68.4
     - 63.5
     - 73.6
   * - testbus (at most 0.5 mV)
     - 0.269
     - 0.249
     - 0.240
     - 0.287
   * - disabled (at most 2 uA)
     - 0.0014
     - 0.986
     - 0.0014
     - 1.10
   * - inl, 27 C code (at most 0.59 mV)
     - 0.111
     - 0.748
     - 0.118
     - 0.256

Two figures miss apart from ugf_spread: inl at fast_hot_low (0.748 mV)
and stability_sample at slow_rc_low (40.1 degrees at 1.4 V). Neither was
analysed further, and both stand in the pending list under
``crossings``. The ugf_spread figures miss at every crossing, as they do
at the sign-off corners.

After the trim units were resized to binary currents and the trim
resistors raised to 7.0 kohm (row 12), the inl bench alone was run again
at the four crossings (``signoff sim benches/crossings.toml inl --corner
C --samples 0``, drawn core): 0.205, 0.837, 0.200 and 0.322 mV at
slow_cold, fast_hot_low, slow_rc_low and fast_rc_high. The other rows of
the table were not run again.

With the pending list brought up to date, .ci/run on a clean clone with an
empty HOME took 1270 s (21 min 10 s) of wall time on 8 cores, as printed by
its last line, of which the spec rows of signoff/dhatu.toml took 1168 s.
It ended SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for
signoff/dhatu.toml, with every figure equal to those of the run above.
Once the crossings of revision 2 were first recorded, the same .ci/run took 1492 s
(24 min 52 s), of which the spec rows took 1389 s, with the same figures
and verdicts. The
margin, sampler_ron and switch_step benches feed no row, so CI does not
run them; the margins quoted in the failure log come from ``signoff sim``.

9. Review of the low-power wake timer
-------------------------------------

With the logic's kit cells extracted from their layouts, enabled power at
tt reached 0.928 mW while the timer counted, because all nine flops ran
on the gated clock (failure log, entry 37). The timer was rebuilt as a
ripple counter behind a clock gate.

The change to the logic block was reviewed against the specification
before the sign-off run, by reading the RTL, the synthesis, netlist and
extraction scripts, the flow's constraints and the power bench, and by
running the Icarus testbenches, OpenSTA on the routed design and ngspice
decks of the logic alone with extracted cells: EN rising in either phase
of CLK at tt and at ff, 1.98 V, -40 C, a full count checked for glitches
on RDY, the reset release of each stage, and the routed netlist with its
wire capacitance. The function, wake, settle and disabled benches, power
at ss and ff, the settling time of a metastable synchroniser stage and the
least EN pulse were not part of the review.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Action
   * - L1
     - The routed logic carried a clock tree of ten clkbuf_8 cells, seven
       of them switching at 100 MHz while EN is high. A deck of the routed
       netlist drew 60.6 uA while counting, against 16.9 uA for
       circuit/ctrl.spice, which puts the whole buffer near 0.97 mW.
     - blocker
     - Fixed. The flow takes the tree's buffers out after clock tree
       synthesis (flow/unbuffer_clock.tcl), and the row flow_clock_tree
       holds the routed logic to none. The routed logic then drew 18.0 uA
       counting and 7.1 uA after RDY (failure log, entry 37).
   * - L2
     - rtl/ctrl_spice.py passed a flop clocked from a ripple stage but not
       held in reset by EN, which sees an edge when that stage resets as
       EN falls.
     - minor
     - Fixed. Such a flop must be held in reset too; two test cases.
   * - L3
     - After an RTL change and the copy of the new netlist, ``make sim``
       did not extract the cells again, and a cell missing from the
       extraction falls back to the kit's schematic netlist unnoticed.
     - minor
     - ``make sim`` and the model fit now depend on the extraction, which
       fails when Magic writes no netlist for a cell of circuit/ctrl.spice.
   * - L4
     - The routed logic adds a delay buffer (clkdlybuf4s15_1) on every port
       but CLK, and a hold buffer, which circuit/ctrl.spice and so the
       benches do not have. This predates the change.
     - note
     - Not mended. The README states it; the buffers sit on static lines
       and on RDY, so the power figures are not moved by more than the
       0.8 uA that the routed deck shows in all.

The review found the logic sound in every case it ran: RDY on the 65th
edge after EN rising in the low phase, between 63.7 and 64.5 periods with
EN rising in the high phase, no glitch on RDY over a full count, and the
reset release of stage 0 at least 0.55 ns from its clock edge at ff,
1.98 V and 125 C. Both false paths of flow/ripple.sdc were found to be
false, and OpenSTA leaves nothing else untimed but the static decode
lines.

With this change, .ci/run on a clean clone with an empty HOME took 1997 s
(33 min 17 s) on 8 cores, of which the spec rows of signoff/dhatu.toml
took 1842 s, against 1408 and 1299 s for the run before it. The power
bench now records 1.05 us instead of 0.4 us. Run side by side, the inl
bench at tt without mismatch took 184 s with this logic and 254 s with the
former one, both with extracted cells, so the rest of the increase was not
traced. A second .ci/run of the same circuits, with only documents
changed, took 2472 s (spec rows 2304 s), so the run time on this machine
varies by more than the change explains. CI misses its aim of 30 minutes
in both. Between those two runs startup at ss_cold moved from 9.760 to
9.778 us and model_settle at ff_hot from 23.594 to 23.579 %, because
Magic wrote the extracted cells' capacitors in another order. The
extraction script now sorts them. Every row of
that run but the power, flow and ctrl_sleep rows, the disabled current
(1.10 against 1.12 uA) and the mismatch rows gave the figure of the run
before it. The
mismatch rows moved because every sample's draw follows the netlist text,
which the logic's extracted cells changed: inl_mismatch has 9 of 30
samples over with the worst at 1.31 mV, against 12 of 30 at 1.14 mV, and
the offset sigmas of the pairs, which no change here touches, went from
2.43 and 2.37 to 2.55 and 2.41 mV. The threshold step bench, which draws
nothing, gives the same INL sigma (0.333 mV).

10. Review of the P tail drive
------------------------------

A full-scale rising step misses the settle row at -40 C above 1.62 V
(1.61 mV at slow devices and 1.98 V), because the P pair's common source
returns to its parked level on a drive past zero that shrinks with the
supply (failure log, entry 38). A first mend drove the P tail 10 uA past
zero with a 3x mirror on a 2 uA keep-alive. It changed the switch law of
the input pairs, so it was reviewed against the specification before the
core was redrawn, by reading the netlists and running, on the schematic
core, the settle, inrange, ugf, core_dc, loop, wake, power, startup and
disabled benches at tt, ss_cold and ff_hot, and scratch decks of steps
from 0.6 V to levels near the P cut-off, DC sweeps of the device currents
and the settle step with FPD and CSP probed. The extracted core was not
run. The change was not kept, nor were the two that followed it.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Action
   * - R1
     - A step that ends just past the P cut-off leaves CSP to fall about
       0.5 V on a drive near zero. With the change the worst errors at
       100 ns were 1.45 mV at 0.84 V (ss_cold), 1.03 mV at 1.03 V (tt)
       and 0.55 mV at 1.25 V (ff_hot), and inrange_settle at tt rose from
       0.206 to 0.606 mV. The built circuit has the same band higher up:
       steps from 0.6 V at tt leave 0.327, 0.602 and 0.888 mV from
       100 ns on at 1.03, 1.06 and 1.10 V (scratch copy of the settle bench, schematic).
     - blocker
     - Change not kept. The band in the built circuit is open, since no
       bench ends a step in it; the parked level just below conduction
       that would remove it is not built (failure log, entry 38).
   * - R2
     - The P tail reaches zero at fp = 2/3, so the Gm notch at the P
       cut-off is deeper: 167 against 186 uS at 0.96 V at tt, ugf_spread
       19.0 against 16.4 % at tt and 30.7 against 25.6 % at ff_hot.
     - major
     - Change not kept.
   * - R3
     - load_flatness at ff_hot rose from 17.7 to 31.3 %, as PT runs above
       a quarter of the P tail through the handover. Besides that, xpt1
       runs 2.0 uA above a quarter of xbp.
     - major
     - Change not kept. No P tail law tried keeps ff_hot under 20 % with
       a drive of 7 uA (failure log, entry 38).
   * - R4
     - The PT keep-alive left at 1.4 V fell from 1.61 to 0.88 uA at
       ss_cold.
     - minor
     - Change not kept.
   * - R5
     - The rising slew fell by 7 to 10 %, to 50.7 V/us at ff_hot.
     - minor
     - Change not kept.
   * - R6
     - xcp carried 17.6 to 19.5 uA at 1.4 V, and at ss_cold and 0.85 V CSP
       sat 17 mV above DP1.
     - note
     - Change not kept.
   * - R7
     - FPD at 2 uA released within 0.25 mV of its final value by 40 ns on
       the falling step, as before.
     - note
     - None.
   * - R8
     - xfpk and xtp carried 14 and 18 % more than their width ratio to
       xrpt, and the keep-alive sigma was about 0.13 uA.
     - note
     - Change not kept.
   * - R9
     - Disabled current, wake-up, start-up, power and phase margin did not
       move. The hand decks benches/switch_step.sp and
       benches/pairs_dc.sp lack the PT port of input_pairs and do not run.
     - note
     - The two hand decks are not mended here.
