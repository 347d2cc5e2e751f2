.. ==============================================================================
.. datasheet.rst  dhatu rail-to-rail ADC driver datasheet
.. ==============================================================================

dhatu Rail-to-Rail ADC Driver
=============================

1. Description
--------------

dhatu is a unity-gain buffer that drives the 2 pF sampling capacitor of a
10-bit SAR ADC on SKY130's 1.8 V devices. A full-scale step of 1.2 V from a
1 kohm source settles on the sampling capacitor to half an LSB (0.59 mV)
within 100 ns at the three sign-off corners (section 4), but not at -40 C
with the supply above 1.62 V (section 13). The input range is rail to
rail in the sense of the ADC's range, 0.2 to 1.4 V, on a supply of 1.62
to 1.98 V from -40 to 125 C. The buffer sleeps between conversion bursts, wakes within 1 us, and
in test mode routes VOUT and a 1:50 replica of its output quiescent current
to two test-bus lines.

The signal path has three stages. Complementary LVT input pairs are held at
constant transconductance by current switches and 3x mirrors. A
folded-cascode summing stage adds the four drain currents and carries the
crossover trim. Its loads carry fixed currents, because the part of each
fold current that follows a tail is folded away by devices mirrored from a
copy of that tail. A class-AB push-pull output with a translinear driver and
split Miller compensation drives the load. A beta-multiplier bias with start-up
feeds every block, and a small logic block decodes EN and TM and times the
wake-up.

.. code-block:: text

               VDD
                |
    VIN ---+---[ input pairs ]==DN1 DN2 DP1 DP2==>[ summing ]==GP GN==>[ output ]---+--- VOUT
           |    N pair, P pair                    folded cascodes      class AB    |
           |    current switches                  fold-away devices    Miller caps |
           |    3x mirrors                        trim DAC <- TRIM[5:0]     |       |
           |          ^                                 ^                   |       |
           +----------|------- VOUT, inverting input of both pairs ---------|-------+
                      |                                 |                   | IREP  |
                 [ bias ] NB PB NC PC VRN VRP TREF -----+-------------------+       |
                      ^                                                     v       v
    EN TM CLK --> [ ctrl ] PD PD_B TB TB_B RDY ----------------------> [ switches ] --> TBV TBI

The input pairs and the summing stage form the drawn core. The bias,
output stage, switches and logic are simulated from their schematics.

2. Pins
-------

The top cell dhatu has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VIN
     - input
     - 0.2 to 1.4 V, from a 1 kohm source with 2 ns edges
   * - VOUT
     - output
     - drives the sampling switch and 2 pF, and is the inverting input
   * - EN
     - input
     - high: enabled; low: every current path off and VOUT parked at VDD by
       a weak pull-up
   * - TM
     - input
     - high with EN: test-bus gates closed
   * - TRIM0 to TRIM5
     - input
     - crossover trim, offset binary, code 32 near zero
   * - CLK
     - input
     - SAR clock, used only by the wake timer
   * - RDY
     - output
     - high once the wake timer has counted 64 periods of CLK after EN
   * - TBV
     - analog output
     - VOUT through a test-bus gate (tester: 10 Mohm and 50 pF)
   * - TBI
     - analog output
     - sources 1/50 of the output PMOS quiescent current into the tester,
       which holds the line at 0.9 V

EN must be low while VDD ramps, so that the wake timer starts from reset.

3. Operating Conditions
-----------------------

The figures of this datasheet hold under the conditions below. The three
sign-off corners combine process, supply, temperature and the kit's
resistor and capacitor corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8
     - 27
     - nominal
   * - ss_cold
     - slow
     - 1.62
     - -40
     - high
   * - ff_hot
     - fast
     - 1.98
     - 125
     - low

The load is the ADC's sampling switch (a transmission gate of kit LVT
devices, at most 635 ohm over 0.2 to 1.4 V at every corner, from the
sampler_ron bench) and a 2 pF MIM
capacitor. A gate of regular-threshold devices would be open near 0.9 V at
1.62 V and -40 C (89 kohm there, failure log), so the ADC must use LVT devices or a
bootstrapped switch. In test mode the tester adds 10 Mohm and 50 pF on
TBV and holds TBI at 0.9 V.

4. Results
----------

The figures below come from one ``signoff run signoff/dhatu.toml`` of this
version. The core is the drawn layout with its capacitance extracted by
Magic, the bias, output stage and switches are their schematics, and the
logic is its synthesised netlist of kit cells extracted from their
layouts. The core_dc, handover, step_currents and vth_sweep benches
read device currents inside the core and run its schematic instead. The
typical column is at tt, and the worst column gives the worst value over
tt, ss_cold and ff_hot with its corner. The rows of settling at -40 C
and at 125 C run at the devices and supply that they name, with high
resistors and capacitors for slow devices and low ones for fast devices,
and the row of trim codes runs the same steps at codes 0 and 63. The
trim range row reads the test bus at 27 C and 1.8 V at each corner's
process (section 7). The last column names the bench that printed the
figure.

.. list-table::
   :header-rows: 1
   :widths: 20 16 18 22 10 14

   * - Row
     - Limit
     - Typical
     - Worst
     - Status
     - Bench
   * - settling of a 1.2 V step at 100 ns
     - 0.59 mV max
     - 0.176 mV
     - 0.330 mV, ss_cold
     - met
     - settle
   * - settling at -40 C, slow devices, 1.8 and 1.98 V
     - 0.59 mV max
     -
     - 1.727 mV, slow devices at 1.98 V
     - missed
     - settle
   * - settling at -40 C, typical devices, 1.98 V
     - 0.59 mV max
     -
     - 1.259 mV
     - missed
     - settle
   * - settling at 125 C and 1.62 V, typical, slow and fast devices
     - 0.59 mV max
     -
     - 0.365 mV, slow devices
     - met
     - settle
   * - settling at trim codes 0 and 63
     - 0.59 mV max
     - 0.442 mV (code 0)
     - 0.587 mV, ff_hot (code 0)
     - met
     - settle_codes
   * - burst after wake, at tt
     - 0.59 mV max
     - 0.413 mV
     -
     - met
     - function
   * - burst after wake, every corner
     - 0.59 mV max
     - 0.413 mV
     - 0.413 mV, tt
     - met
     - function
   * - wake-up error at 1 us
     - 0.59 mV max
     - 0.024 mV
     - 0.036 mV, ff_hot
     - met
     - wake
   * - INL after trim
     - 0.59 mV max
     - 0.152 mV
     - 0.460 mV, ff_hot
     - met
     - inl
   * - INL after trim, 30 mismatch samples
     - 0.59 mV max
     - 1.26 mV, 11 of 30 over
     -
     - missed
     - inl
   * - crossover trim range from code 32, each way
     - 16 mV min
     - 18.1 mV
     - 16.9 mV, ss_cold
     - met
     - trim_range
   * - UGF spread over the input range
     - 25 % max
     - 16.9 %
     - 29.9 %, ss_cold
     - missed
     - ugf
   * - enabled power, CLK at 100 MHz, wake timer counting
     - 0.9 mW max
     - 0.889 mW (VIN 1.4 V)
     -
     - met
     - power
   * - enabled power, CLK at 100 MHz, after RDY
     - 0.9 mW max
     - 0.870 mW (VIN 1.4 V)
     -
     - met
     - power
   * - disabled current, CLK at 20 MHz
     - 2 uA max
     -
     - 1.10 uA, ff_hot
     - met
     - disabled
   * - test-bus error
     - 0.5 mV max
     - 0.275 mV
     - 0.296 mV, ss_cold
     - met
     - testbus
   * - phase margin, sampling load, VIN 0.2, 0.8 and 1.4 V
     - 45 deg min
     - 51.6 deg (VIN 1.4 V)
     - 49.3 deg, ss_cold (VIN 1.4 V)
     - met
     - loop
   * - phase margin, tester load, VIN 0.2, 0.8 and 1.4 V
     - 45 deg min
     - 69.1 deg (VIN 1.4 V)
     - 68.8 deg, ff_hot (VIN 1.4 V)
     - met
     - loop
   * - bias start-up
     - 12 us max
     - 9.70 us
     - 9.77 us, ss_cold
     - met
     - startup
   * - model settling against transistors
     - 15 % max
     - 12.4 %
     - 26.1 %, ff_hot
     - missed
     - model
   * - logic testbench failures
     - 0
     - 0
     -
     - met
     - logic
   * - outputs unknown after reset
     - 0
     - 0
     -
     - met
     - logic
   * - flow routing and DRC violations
     - 0
     - 0
     -
     - met
     - flow
   * - setup slack, slow and fast, 5 % derate
     - 0 ns min
     - 2.95 ns
     -
     - met
     - flow
   * - hold slack, slow and fast, 5 % derate
     - 0 ns min
     - 0.068 ns
     -
     - met
     - flow
   * - clock-tree cells in the routed logic
     - 0 max
     - 0
     -
     - met
     - flow
   * - output noise, 1 kHz to 100 MHz, at 0.2, 0.8 and 1.4 V
     - 195 uV max
     - 315 uV (VIN 0.8 V)
     - 468 uV, ff_hot (VIN 1.4 V)
     - missed
     - noise
   * - slew rate, slower edge
     - 50 V/us min
     - 42.3 V/us
     - 21.1 V/us, ss_cold
     - missed
     - settle
   * - UGF at 0.8 V, low edge of the window
     - 24 MHz min
     -
     - 21.2 MHz, ss_cold
     - missed
     - ugf
   * - UGF at 0.8 V, high edge of the window
     - 37 MHz max
     -
     - 42.3 MHz, ff_hot
     - missed
     - ugf
   * - crossover over Gm, P pair against N pair
     - 10 % max
     - 16.9 %
     - 20.1 %, ss_cold
     - missed
     - ugf
   * - swing of the load currents over the range
     - 20 % max
     - 29.6 %
     - 35.5 %, ss_cold
     - missed
     - core_dc
   * - least output-branch current
     - 15 uA min
     - 29.9 uA
     - 25.0 uA, ss_cold
     - met
     - core_dc
   * - 100 and 400 mV steps across 0.8 V at 100 ns
     - 0.59 mV max
     - 0.155 mV
     - 1.88 mV, ss_cold
     - missed
     - inrange
   * - least summing-branch current on a step
     - 1 uA min
     - 0 uA
     - 0 uA
     - missed
     - step_currents
   * - least output-device current on a step
     - 1 uA min
     - 30.9 uA
     - 8.46 uA, ss_cold
     - met
     - step_currents
   * - output current over TBI current
     - 47.5 to 52.5
     - 50.0
     - 49.5, ff_hot
     - met
     - replica
   * - TBI gate resistance
     - 3000 ohm max
     - 370 ohm
     - 1337 ohm, ss_cold
     - met
     - replica
   * - test-bus well forward bias
     - 300 mV max
     - 84 mV
     - 90 mV, ss_cold
     - met
     - buswell
   * - logic supply current in sleep, CLK at 20 MHz
     - 0.5 uA max
     - 0.0003 uA
     - 0.041 uA, ff_hot
     - met
     - ctrl_sleep
   * - offset sigma, N pair (stretch)
     - 2 mV max
     - 2.08 mV
     -
     - missed
     - offset
   * - offset sigma, P pair (stretch)
     - 2 mV max
     - 1.97 mV
     -
     - met
     - offset
   * - output noise (stretch)
     - 100 uV max
     - 315 uV
     -
     - missed
     - noise
   * - INL sigma from one-device threshold steps (stretch)
     - 0.15 mV max
     - 0.383 mV (schematic core)
     -
     - missed
     - vth_sweep
   * - sum of both tails at the handover over its value at 0.8 V (stretch)
     - recorded
     -
     - 1.54, ss_cold, no hysteresis
     - recorded
     - handover

The loop bench opens the loop at FB and drives FB from an ideal source,
which leaves out the load of the inverting input on VOUT. Read with that
load in place, by double injection at FB in a run outside the project's
benches, the margin with the sampling load falls below 45 degrees between
those input levels at ss_cold and ff_hot, while the buffer stays stable.

Noise figures are estimates from .noise on the buffer at VOUT, because
ngspice has no periodic noise analysis. At ff_hot the noise bench's
operating point converges only through ngspice's transient op. The logic rows come from Icarus on
the synthesised netlist and the flow rows from the stock OpenROAD flow. The
INL after trim and the settling at tt are plotted below (settle and inl
benches at tt, extracted core).

.. image:: plots/settle.png
   :width: 600

.. image:: plots/inl.png
   :width: 600


5. Gain and Bandwidth Budget
----------------------------

The budget follows from 10-bit settling at unity feedback. A 1.2 V step
must settle to 0.59 mV, a ratio of 2030, which is 7.6 time constants of a
single pole. The 100 ns are split at ss_cold, the slowest corner, into the
budget below.

.. list-table::
   :header-rows: 1

   * - Part
     - Time (ns)
     - What it sets
   * - source edge and sampling switch
     - 5
     - switch resistance under 1 kohm with the 2 ns edge
   * - tail handover after a full-scale step
     - 5
     - each new tail at 90 % within 5 ns
   * - slewing from 1.2 V
     - 16
     - 50 V/us on both edges with the high-corner Miller capacitors
   * - linear settling to 0.59 mV
     - 56
     - 20.4 MHz at the low edge of the UGF window, real pole at 60 degrees
   * - margin for the extracted core
     - 18
     -

The unity-gain frequency must therefore be at least 24 MHz at 0.8 V at
ss_cold, with 30 MHz at typical as the design target and 37 MHz at
ff_hot as the ceiling. The loop bench gives 30.5 MHz at tt, 21.2 MHz at
ss_cold and 42.3 MHz at ff_hot at 0.8 V with the sampling load (extracted
core), so the window is missed at both ends (section 13). At ss_cold the
slew rate is 21.1 V/us on the falling step and 37.2 V/us on the rising
one (settle bench), under the 50 V/us of the budget, so slewing takes
about 50 ns. The settle row is still met at ss_cold, with 0.330 mV on
the rising step, which overshoots by 52 mV. The figure below
gives the UGF over the input range at tt (ugf bench).

.. image:: plots/ugf.png
   :width: 600

The gain requirement comes from linearity. The follower's error is
VOUT/A, so a gain that moves over the range bends the transfer curve. The
end-point INL limit of 0.59 mV over 1.2 V is a gain variation of 4.9e-4,
which needs an open-loop gain above 75 dB over the whole output range at
every corner, including VOUT = 1.4 V at 1.62 V, where the output PMOS has
only 0.22 V across it. At 125 C it leaves saturation there, and the loop
gain at 1 kHz with the sampling load falls to 62.0 dB at VIN 1.4 V against
85.5 dB at 0.8 V, and the UGF to 16.1 MHz against 30.2 MHz (loop bench
at tt, 1.62 V and 125 C, drawn core before the trim units were resized
to binary currents, run outside CI). The summing stage cannot give GP the room that a wider
output PMOS would need at ff_hot (failure log, entry 39). The static gain error (1/A, 66 dB for half an LSB)
is calibrated by the ADC together with the offset. The low-frequency loop
gain at 0.8 V, read by the model bench from the loop bench, is 98.4 dB at
tt, 96.6 dB at ss_cold and 84.1 dB at ff_hot, and the inl rows of section
4 measure the result over the range.

Stability is set by the output pole, the right-half-plane zero of each
Miller capacitor and the gate capacitances. The Miller capacitance is
split 0.33 pF on GP and 0.60 pF on GN, so that each pair's signal meets
the same compensation, with poly nulling resistors of 10.5 and 5.25 kohm
in series, which move both zeros into the left half-plane. The output
stage's quiescent current puts the output pole above the top of the UGF
window.

6. Constant-gm Input Stage
--------------------------

Both pairs carry their tail current in the middle of the range. Near the
top of the range the P pair runs out of headroom, and a current switch
moves its tail into the N pair through a 3x mirror, so the N pair runs at
four times the current and, in strong inversion, twice the gm. A second
switch does the same for the P pair near the bottom. In SKY130's LVT
devices the pairs run in moderate inversion, where gm grows faster than
the square root of the current, so the step is 2.5x rather than 3x.

The two switches never sense a node that the other one feeds. Each senses
VIN in a replica pair of its own on a fixed current, against a reference
(VRN or VRP) from the bias block, so no loop forms through the two
handovers even where they overlap at ss_cold. The P pair sits in its own
n-well and the N pair in a deep n-well, each with its body on its common
source. Each switch diode keeps a small current at the ends of the range,
so its mirrors release within a few ns after a full-scale step.

At ss_cold there is no input level at which both pairs conduct fully,
because the N pair's Vgs, the P pair's Vsg and two saturation voltages add
up to about the supply (a DC sweep of the pair currents on the schematic,
failure log). The handover edge then sits on the 0.8 V reference
point, which is why the UGF spread is missed there (section 13). The
SFDR of section 11 follows the same spread.

7. Trim
-------

The trim removes the step between the P-only and the N-only offset, which
the ADC's calibration cannot remove because it changes with the input.
A replica finger of the P pair on the P pair's common source carries a
trim voltage at its gates, so its share follows the P pair's gm in every
region. The trim voltage is made by a 6-bit offset-binary current DAC of
0.237 uA units in two 7.0 kohm poly resistors, 3.3 mV a code at the
replica. Each bit has one unit source, steered by two switches to the TA
or the TB resistor, so every unit carries its current at every code. The
unit current is V/R from a temperature-flat reference and the resistors
are the same poly, so the trim voltage does not move with temperature.
The step at the input follows the P pair's Id/gm, which rises with
temperature: the model bench fits 0.516 mV a code at ss_cold (-40 C) and
0.773 mV at ff_hot (125 C) from codes 16 and 48 (section 10).

The P-region offset follows (Id/gm) ln(1 + z) of the P pair, where z is
the replicas' current difference over a pair device's current. A code
therefore moves the step by more near code 0 than near code 63, and code 0
reaches about 3 mV further than code 63. The table below gives the change
of the crossover step from code 32, read as the tester reads it (trim
range bench, row trim_range, drawn core, 27 C and 1.8 V at each process).

.. list-table::
   :header-rows: 1

   * - Process
     - Code 0 against code 32
     - Code 63 against code 32
     - Mean step a code
   * - typical
     - +21.09 mV
     - -18.10 mV
     - 0.622 mV
   * - slow (ss_cold's process, resistors and capacitors)
     - +20.00 mV
     - -16.86 mV
     - 0.585 mV
   * - fast (ff_hot's process, resistors and capacitors)
     - +22.45 mV
     - -19.60 mV
     - 0.668 mV

The part without mismatch has a step of -0.38, -0.49 and -0.28 mV at
code 32 at typical, slow and fast devices, so codes 0 and 63 cancel a
step of at least 19.5 and 17.3 mV from there.

The tester finds the code at 27 C and 1.8 V through the test bus, with TM
high and the tester load on TBV. It reads VOUT - VIN at two levels in the
P-only region (0.25 and 0.45 V) and two in the N-only region (1.15 and
1.35 V), fits a line to each pair, and takes the step between the two lines
at 0.8 V. The step is close to linear in the code, so codes 16 and 48 give
an estimate, and the estimate and its neighbours are then read and the best
is kept. The same routine (the Python package's trim module, with its own
tests) runs on the benches, and the code found is then applied with TM low
at the corner's own supply and temperature.

8. Test Mode
------------

With EN and TM high, two low-threshold transmission gates connect VOUT to
TBV and the output current replica to TBI. The PMOS of each gate sits in
its own n-well, which follows the higher of its two terminals through a
cross-coupled pair, so the gate has no dead zone near mid-supply at
ss_cold and its well never forward-biases on a falling step. A series
resistor isolates the tester's 50 pF from the loop. The replica copies the
output PMOS at 1:50 and sources its current into TBI.

9. Power-Down and Wake-Up
-------------------------

PD follows EN directly, so wake-up never waits for the clock. With EN low,
every NMOS gate line is pulled to VSS and every PMOS gate line to VDD, the
cascode and fold-source gate lines are pulled to VDD, the fold-away
diode line is cut from its tail copies and pulled to VSS, and
VOUT is parked at VDD by a weak pull-up, so the sampling capacitor starts
every wake-up from VDD. The disabled current is taken once every floating
node has stopped moving, after the charge drawn on entering sleep. The
wake timer counts 64 periods of CLK after EN rises and then raises RDY.
If EN rises while CLK is high, the edge that follows counts as the first,
so the count is at least 63.5 periods, which is 1 us for a clock of up to
63.5 MHz. EN gates CLK ahead of
every flop and holds the flops in reset, so a clock that keeps running
while the buffer sleeps reaches only the gating cell. The logic's own share
of the disabled current is taken apart by the ctrl_sleep bench, which runs
the logic alone on a supply of its own. A project row holds it to 0.5 uA.
While EN is high, only the first stage of the ripple counter and the
latch of the synchroniser's clock gate run at the CLK rate, and after RDY
the counter stops, so the logic draws about 17 uA while it counts and
7 uA after RDY with CLK at 100 MHz (logic alone with its cells extracted,
a deck outside CI, failure log, entry 37).

The table below gives the wake-up figures of the whole circuit (wake,
model, function and disabled benches, extracted core) and the logic's own
current (ctrl_sleep bench, synthesised netlist with extracted cells). The wake time is from EN to
0.59 mV at VIN = 0.8 V, starting from the settled sleep state with VOUT at
VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wake time to 0.59 mV (ns)
     - 429
     - 464
     - 480
   * - error at 1 us, worst of 0.2, 0.8 and 1.4 V (mV)
     - 0.024
     - 0.012
     - 0.036
   * - disabled current with CLK at 20 MHz (uA)
     -
     -
     - 1.10
   * - logic's own supply current, CLK at 20 MHz (uA)
     - 0.0003
     - 0.0004
     - 0.041
   * - time for the floating nodes to rest after EN falls (us)
     -
     -
     - 2.6 to 5.0
   * - charge drawn on entering sleep (pC)
     -
     -
     - 14 to 18

The wake time was 107 ns at tt before revision 2 of the speed path. The
fold-source gate line and the fold-away diode line now start from the
rails, and at ss_cold a probe of the wake-up traced the delay to the
former (failure log, entry 33).
The wake bench wakes the buffer at codes 0, 32 and 63 and takes the
slowest. Codes 0 and 63 set the wake time, where the trim moves the input
by about 20 mV (section 7): 300 ns after EN the error is 1.83 mV at code
0 at tt, VIN 0.8 V, and 3.05 and -2.03 mV at codes 0 and 63 at ff_hot,
VIN 0.2 V, and it stays above 0.59 mV until 428 ns (tt) and 561 ns
(ff_hot, code 0). At code 32
the wake takes 306 ns at tt, VIN 0.8 V. The slow part was not traced to
a node.
With CLK at 100 MHz, RDY rises 0.643 us after EN at tt, on the 65th CLK
edge. Waking at VIN 0.2 V, VOUT is then 0.035 mV from its settled value at
tt, 0.020 mV at ss_cold and 0.008 mV at ff_hot (function bench). The wake
bench gives at most 562 ns to 0.59 mV at any corner and input level
(ff_hot, VIN 0.2 V, code 0), so RDY marks a settled output at 100 MHz as
well.

10. Behavioural Model
---------------------

The behavioural model is Verilog-A for OpenVAF, in continuous time only.
A stage current gm(VIN) times the input error, saturated by a tanh at a
separate limit for each direction, charges the Miller capacitance. A
second pole and the output resistance follow and drive the same sampling
switch and 2 pF as the transistors. The input error carries an offset
curve and the crossover step, which the trim code moves. EN acts through a
tanh, and the stage wakes with an exponential recovery. While asleep, VOUT
is pulled to VDD as in the transistors.

The model bench fits every parameter at the corner where it runs, from
block benches of the transistors with the extracted core, and then runs
the fitted model and the transistors on the settle stimulus. The model's
circuits integrate with Gear, because trapezoidal steps stalled on its
wake from VDD at ss_cold (failure log). The fitted
parameters are listed below (model bench, ``signoff run``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - core transconductance at 0.8 V (uS)
     - 204
     - 169
     - 240
   * - Miller capacitance (pF)
     - 1.062
     - 1.271
     - 0.902
   * - low-frequency loop gain (dB)
     - 98.4
     - 96.6
     - 84.1
   * - UGF at 0.8 V (MHz)
     - 30.5
     - 21.2
     - 42.3
   * - phase margin at 0.8 V (deg)
     - 54.9
     - 57.3
     - 51.0
   * - second pole (MHz)
     - 43.0
     - 212
     - 75.6
   * - output resistance (ohm)
     - 1280
     - 1733
     - 1040
   * - slew rate, rising and falling (V/us)
     - 42.3, 43.4
     - 37.2, 21.1
     - 64.8, 73.5
   * - wake time constant (ns)
     - 1.51
     - 2.51
     - 12.2
   * - trim step (mV a code)
     - 0.631
     - 0.516
     - 0.773
   * - crossover step at code 32 (mV)
     - 0.04
     - 0.11
     - 0.78

The agreement row compares the settling times to 0.59 mV on the slower of
the two steps, as the settle bench does. Each step is also printed, and the
table below lists both.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - ss_cold
     - ff_hot
   * - rising step, transistors
     - 79.6
     - 87.1
     - 82.0
   * - rising step, model
     - 69.8
     - 86.6
     - 60.6
   * - falling step, transistors
     - 64.1
     - 81.8
     - 73.4
   * - falling step, model
     - 55.5
     - 94.3
     - 39.4
   * - difference on the slower step (model_settle, %)
     - 12.4
     - 8.2
     - 26.1

The model settles the falling step 14 % sooner than the transistors at tt
and 46 % sooner at ff_hot, where the transistors carry a slow tail from
the tail copy lines (0.46 mV at 80 ns and 0.23 mV at 100 ns on the
settle bench), for which the model has no element. At ff_hot the
transistors' rising step has a shoulder of -0.64 to -0.66 mV from 70 to
80 ns, just past the 0.59 mV bound, so it reaches the bound only at
82.0 ns and is the slower step; the model reaches it at 60.6 ns, and
model_settle is missed there (section 13). The loop fit leaves up to
21 % in crossover frequency and 13 degrees of margin at ff_hot, and the
five fits tried there are in the failure log.

11. Linearity and Spectrum
--------------------------

Two records too long for CI run on the model fitted at tt, and their
results are committed under doc/records with the command that made them. Both were
made with the model fitted to this version at tt.
``make inl-fine`` sweeps 0.2 to 1.4 V in 1 mV steps with the code that the
trim search finds on the model. ``make sfdr`` samples a coherent sine of
101 cycles in 1024 points over 0.2 to 1.4 V every 200 ns, with 100 ns of
tracking on the sampling switch, into an ideal 10-bit quantiser. The
results are listed below.

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
   * - fine INL, end point, code 32
     - 0.034 mV
   * - SFDR at 493 kHz
     - 59.2 dB
   * - SFDR of the ideal quantiser alone, same record
     - 76.8 dB

The largest spur is the second harmonic, 59.2 dB below the tone, and the
third follows at 63.1 dB. With 11 cycles instead of 101 (a single run on
an earlier build, with the earlier sampling gate) the second harmonic fell
by 18.6 dB, close to the ratio of the tone frequencies, so it comes from a
delay that changes with the input level rather than from the static
transfer curve. It follows the crossover frequency, which falls from
35 MHz at 0.2 V to 31 MHz at 1.4 V at tt (loop bench), so the SFDR is
limited by the UGF spread of section 13 and not by the INL. The spectrum is plotted below.

.. image:: plots/spectrum.png
   :width: 600

12. Layout
----------

The core (input pairs, switch replicas, 3x mirrors, trim sources and
resistors, summing stage) is drawn by one klayout.db script from kit
layers. Each pair and the trim pair are interleaved about a common centre
with dummies, the 1:3 mirrors are equal unit devices in one interleaved
row, the trim units form a centred array, and the fold sources and the
bottom mirror are interleaved. The N pair sits in a deep n-well with its
body on CSN and the P pair in its own n-well on CSP. The drawn core passes
DRC (the kit's KLayout deck and Magic) and LVS (Magic and Netgen), and its
capacitance-only extraction replaces the schematic in every whole-circuit
bench.

Each matched group from the P pair to the top cascodes has a row of its
own, centred on the core, and the fold sources share the top row with the
fold-away sources, so the fold and mirror nets climb through neighbouring
rows on one short trunk each. Their drain and source columns
are joined by a met2 line over the strip itself. The wire capacitance of
these nets is listed below, summed over every capacitor on the net in the
extracted netlist of ``signoff run signoff/core.toml`` (device junctions
are not in it).

=====  ============  ==========================================
Net    Wire (fF)     Largest part
=====  ============  ==========================================
DN1    47.9          10.3 fF to VDD (the fold devices' n-well)
DN2    47.4          9.2 fF to VDD
DP1    27.4          5.3 fF to DP2
DP2    27.6          5.3 fF to DP1
BI     27.9          5.9 fF to PCS
GP     14.0          6.2 fF to PCS
GN     2.1           0.9 fF to DP1
=====  ============  ==========================================

.. image:: plots/core_layout.png
   :width: 600

13. Open Rows
-------------

The rows below are not met. The attempts with their figures are kept in
the failure log, and every row is listed with its reason in the pending
list of the sign-off configuration. The stretch rows gate nothing and are
listed with their figures.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Row
     - Best figure
     - Cause
   * - INL over mismatch
     - 11 of 30 samples over, worst 1.26 mV (8 of 30, worst 1.28 mV, on
       the draw before the trim units were resized)
     - The loads carry fixed currents now, but their offsets become
       ΔI/Gm, and the core's Gm moves by about 20 % over the range. The
       threshold step bench predicts 0.33 mV of INL sigma against the
       0.15 mV needed, from the bottom mirror, the fold sources and the
       NMOS fold-away devices.
   * - UGF spread, UGF window, routing skew
     - 29.9 % (ss_cold); 21.2 and 42.3 MHz; 20.1 % (ss_cold)
     - At ss_cold both pairs lack headroom from 0.6 to 0.8 V, so the UGF
       has a trough there, and the core's Gm varies by -18 and +19 % over
       the corners, twice what a Gm following 1/R gives.
   * - settling at -40 C above 1.62 V
     - 1.415 mV (slow, 1.8 V), 1.727 mV (slow, 1.98 V), 1.259 mV
       (typical, 1.98 V)
     - After a rising step the P pair's common source falls to its parked
       level on the P tail's drive past zero, and the INP gate draws the
       displacement current through the source. The drive shrinks with the
       supply, and a larger one cuts the P tail off earlier, which loses
       load flatness at ff_hot.
   * - model settling at ff_hot
     - 26.1 %
     - One second pole per level cannot match the transistors' phase at
       ff_hot, and the model has no element for the slow tail of the tail
       copy lines. The transistors' rising step there has a shoulder just
       past 0.59 mV from 70 to 80 ns (section 10).
   * - output noise
     - 315 uV (tt), 468 uV (ff_hot, 1.4 V)
     - F of about 23 over kT/Cc, spread over many devices. The largest
       term, the NMOS translinear stack, needs a bypass that costs phase
       margin.
   * - slew rate, summing devices on a step
     - 21.1 V/us (ss_cold), 0 uA
     - The stage slews on its branch current. Class-AB slewing needs fold
       sources above the half tail, 37 to 73 uA, which 0.9 mW does not
       pay for.
   * - load flatness
     - 35.5 % (ss_cold)
     - The tail copies' drive past zero at the range ends cancels part of
       the keep-alive.
   * - steps across the handover
     - 1.88 mV (ss_cold)
     - The 0.6 to 1.0 V steps cross the UGF trough at ss_cold.
   * - offset sigma (stretch)
     - 2.08 mV (N; P met at 1.97 mV)
     - The folded loads add to the pairs' own mismatch. Each change of the
       extracted netlist redraws the 30 samples; the draw before the trim
       units were resized gave 1.94 mV (N) and 2.90 mV (P).

Settling fails at -40 C when the supply is above 1.62 V, with slow and
with typical devices (settle bench, drawn core). Steps that end just past
the P pair's cut-off settle slowly for the same reason, because the drive
past zero is small there: steps from 0.6 V at tt leave 0.327, 0.602 and
0.888 mV from 100 ns on when they end at 1.03, 1.06 and 1.10 V (a scratch copy
of the settle bench, schematic core, outside CI). No row covers such
steps.

Settling also depends on the trim code. The settle_trim_codes row runs the
settle bench's steps at codes 0 and 63 and is met, with the falling step
at code 0 the worst: 0.442, 0.322 and 0.587 mV at tt, ss_cold and ff_hot.
At typical devices, 1.62 V and 125 C the same bench gives 1.028 mV at
code 0 (``signoff sim signoff/dhatu.toml settle_codes --corner tt --at
vdd=1.62 --at temp=125``, drawn core, outside CI), against 0.300 mV at
code 32 in the settle_hot_typical_1v62 row, so a part trimmed to a low code
misses the 100 ns limit there. The codes between were not run. The falling
step kicks TREF through the units' gate-drain overlap and the wiring to TB
and the unit drains (failure log, entry 39).

The crossings of the specification's ranges outside the three sign-off
corners were run on revision 2 before the trim units were resized
(``make crossings`` commands, extracted core), and the inl bench alone
again after it (design review, section 8). Two figures miss their
rows: an INL of 0.837 mV with the 27 C code (0.748 mV before the resizing,
1.24 mV before revision 2)
at fast process, 1.62 V and 125 C with low resistors and capacitors, and
a phase margin of 40.1 degrees with the sampling load at slow process,
1.62 V and -40 C with low resistors and capacitors, at VIN 1.4 V. The UGF
spread misses at every crossing, and most at fast process, 1.62 V and
125 C, with 59.1 %, twice the 29.9 % of the table above. None was
analysed further (design review, section 8).
The INL stretch row over temperature with
each mismatch sample's 27 C code runs outside CI (``make inl-temperature``,
doc/records) and was last run on the build before revision 2: with the code found at 27 C, 16 of 30 samples exceed
0.59 mV at -40 C (worst 2.42 mV) and 7 of 30 at 125 C (worst 1.21 mV),
against 7 of 30 at 27 C, while the part without mismatch gives 0.195 and
0.260 mV. Every sample over the limit at 27 C is over at -40 C as well,
where nine more join them, and at 125 C the set is nearly the one of 27 C.
The run does not separate the trim's own drift from the growth of the
mismatch offset that moves with VIN at the cold end.
