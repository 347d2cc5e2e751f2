# dhatu

dhatu is a rail-to-rail-input, unity-gain ADC driver on SKY130's 1.8 V
devices. It buffers a 0.2 to 1.4 V input from a 1 kohm source onto the 2 pF
sampling capacitor of a 10-bit SAR ADC, where a full-scale step must settle
to 0.59 mV (half an LSB) within 100 ns. It sleeps between conversion bursts
(EN low) and, with TM high, routes VOUT and a 1:50 replica of the output
quiescent current to two test-bus lines for the production tester.

Complementary nfet_01v8_lvt and pfet_01v8_lvt input pairs are held at
constant transconductance by current switches and 3x mirrors. Each switch
senses the input in a replica pair of its own, so neither handover feeds
the other; a DC sweep at ss_cold through both handovers, up and down,
shows no hysteresis (handover bench). A folded-cascode stage sums the four
drain currents and carries a 6-bit crossover trim. Its loads carry fixed
currents, because the part of each fold current that follows a tail is
folded away by devices mirrored from a copy of that tail. A class-AB
push-pull stage with a translinear driver and split Miller compensation
drives the load.

```
            VDD
             |
 VIN ---+---[ input_pairs ]==DN1,DN2,DP1,DP2==>[ summing ]==GP,GN==>[ output ]---+--- VOUT
        |    N pair, P pair,                    folded cascodes,     class AB,   |
        |    switch replicas,                   trim DAC <- TRIM[5:0] Miller caps|
        |    3x mirrors                                               1:50 replica
        |          ^                                  ^                  |       |
        +----------|----------- VOUT (FB, inverting input of both pairs) |-------+
                   |                                  |                  | IREP  |
              [ bias ] NB PB NC PC VRN VRP TREF ------+------------------+       |
                   ^                                                     v       v
 EN, TM, CLK -> [ ctrl ] PD PD_B TB TB_B -------------------------> [ switches ] --> TBV, TBI
                    |
                    +--> RDY
```

## Pins

The pins of the top cell dhatu are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | in | 0.2 to 1.4 V, from a 1 kohm source with 2 ns edges |
| VOUT | out | drives the sampling switch and 2 pF; also the inverting input |
| EN | in | high: enabled; low: every current path off and VOUT parked at VDD by a weak pull-up |
| TM | in | high with EN: test-bus gates closed |
| TRIM0 to TRIM5 | in | crossover trim, offset binary, code 32 near zero |
| TBV | analog out | VOUT through a test-bus gate (tester: 10 Mohm and 50 pF) |
| TBI | analog out | sources 1/50 of the output PMOS quiescent current into the tester, which holds the line at 0.9 V |
| CLK | in | SAR clock, up to 100 MHz, used only by the wake timer |
| RDY | out | high from the 65th rising edge of CLK after EN rises, once 64 full periods have passed (63.5 at least if EN rises while CLK is high); low while EN is low |

EN must be low while VDD ramps, because RDY is valid only after EN has been
low once.

## Wake timer

The logic block ctrl decodes EN and TM and holds the wake timer. EN gates
CLK through a plain AND cell (sky130_fd_sc_hd__and2_2) ahead of every flop,
so no flop is clocked while the buffer sleeps, and EN low resets every flop
asynchronously. A two-flop synchroniser releases the counter's reset on the
second edge of CLK. A 6-bit ripple counter then counts 63 more edges, and
RDY, the AND of its bits, rises on the edge that ends the 64th full period
(WAKE_CYCLES = 64 in rtl/ctrl.sv). PD follows EN directly, so the analog
wake-up never waits for CLK. If EN rises while CLK is high, the AND cell
passes that edge to the first synchroniser stage, and RDY may come one CLK
edge earlier.

The timer is built for low clock power, because the analog blocks leave
the logic little of the enabled power limit at 100 MHz. The synchroniser is clocked
through a kit clock gate (sky130_fd_sc_hd__dlclkp_1) that stops once it
has released the counter. Only the counter's first stage runs on the gated
clock, and each later stage is clocked by the inverted output of the stage
before. The first stage holds once every bit is set, which stops the
counter, so after RDY only the AND cell, the clock gate's latch and the
first stage see CLK. A later stage toggles only after the first stage has
fallen, so RDY never glitches.

The logic is synthesised by rtl/synth.ys and typed out by rtl/ctrl_spice.py
into circuit/ctrl.spice. The script refuses a netlist in which a flop's
clock does not come from the one and2 cell of EN and CLK, directly, through
a kit clock gate, or through the inverter of a ripple stage that EN low
holds in reset. Each inner net of ctrl.spice gets the Liberty's default
wire load for its fanout. The benches simulate the kit's cells of ctrl from
their own layouts, which rtl/ctrl_cells.py extracts with Magic into
build/ctrl/cells.spice (capacitance only, with junction areas and the
wiring inside each cell). Its checks are listed below.

| Check | Command | Content |
|---|---|---|
| logic bench | `signoff sim signoff/dhatu.toml logic` | tb/ctrl_tb.sv and tb/ctrl_reset_tb.sv in Icarus on the synthesised netlist with the kit's functional cell models (unit delay) |
| sleep current | `signoff sim signoff/dhatu.toml ctrl_sleep` | circuit/ctrl.spice alone on a supply of its own, EN low, CLK at 20 MHz; row ctrl_sleep, at most 0.5 uA |
| flow | `make flow` | flow/run_flow.py runs the stock OpenROAD flow (flow/config.mk, flow/ctrl.sdc) into build/flow, then OpenSTA on the routed design at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate, adding the counter's stage clocks (flow/ripple.sdc) |

The self-checking testbench drives EN pulses of 1 to 64 CLK edges, EN
falling while counting, a stopped clock (low and high), EN rising again,
EN rising in either phase of CLK and TM toggling while counting. The reset
test starts every flop unknown, with EN, TM and CLK unknown, and counts the
outputs still unknown after EN falls. The flow places and routes the same
netlist that circuit/ctrl.spice holds, adding hold buffers and a buffer on
each port except CLK. Each gated clock drives two or three flops, so the
buffers that clock tree synthesis inserts are taken out again
(flow/unbuffer_clock.tcl), and the row flow_clock_tree holds the routed
logic to no clock-tree cell. The flow's clock tree synthesis crashes
(signal 11) on a generated clock at a cell pin, so the flow itself times
only CLK, and the counter's stage clocks are defined for the timing after
the flow alone. Two paths are false there: the run line to the later
stages, which see no clock edge until it has released them, and those
stages to RDY, which they cannot move. The benches simulate
circuit/ctrl.spice, so the port and hold buffers of the routed logic are
not in them. The flow's LVS target is not used, because it fails on
sky130hd as installed, so the routed logic has no LVS.

The logic and flow figures are in the table of results below.

## Results

The figures below come from one `signoff run signoff/dhatu.toml` of
revision 2 of the speed path with the low-power wake timer and the
steered trim DAC with binary units (design review, sections 7 to 9 and
rows 11 and 12), in which the core is the drawn layout extracted by the
sign-off tool (Magic, capacitance only), the bias, output and switches
are their schematics, and the logic is its synthesised netlist of kit
cells extracted from their layouts. The typical column is at tt (1.8 V, 27 C)
and the worst column gives the worst value over tt, ss_cold (1.62 V,
-40 C) and ff_hot (1.98 V, 125 C) with its corner. The three
settle_cold rows run the settle bench at -40 C above 1.62 V, and the three
settle_hot rows at 125 C and 1.62 V, at the devices, supply and temperature
named in their worst column. settle_trim_codes runs the same steps at trim
codes 0 and 63, and trim_range reads the change of the crossover step from
code 32 to codes 0 and 63 through the test bus at 27 C and 1.8 V at each
corner's process. model_settle compares
the Verilog-A model with those transistors, and the logic and flow rows
come from Icarus and the OpenROAD flow.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| settle | at most 0.59 mV | 0.176 mV | 0.330 mV, ss_cold | met |
| settle_cold_slow_1v8 | at most 0.59 mV | | 1.415 mV, slow devices, 1.8 V, -40 C | missed, pending |
| settle_cold_slow_1v98 | at most 0.59 mV | | 1.727 mV, slow devices, 1.98 V, -40 C | missed, pending |
| settle_cold_typical_1v98 | at most 0.59 mV | | 1.259 mV, typical devices, 1.98 V, -40 C | missed, pending |
| settle_hot_typical_1v62 | at most 0.59 mV | | 0.300 mV, typical devices, 1.62 V, 125 C | met |
| settle_hot_slow_1v62 | at most 0.59 mV | | 0.365 mV, slow devices, 1.62 V, 125 C | met |
| settle_hot_fast_1v62 | at most 0.59 mV | | 0.305 mV, fast devices, 1.62 V, 125 C | met |
| settle_trim_codes | at most 0.59 mV | 0.442 mV (code 0) | 0.587 mV, ff_hot (code 0) | met |
| function_tt | at most 0.59 mV | 0.413 mV | | met |
| function | at most 0.59 mV | 0.413 mV | 0.413 mV, tt | met |
| wake | at most 0.59 mV | 0.024 mV (vin 0.2 V) | 0.036 mV, ff_hot (vin 0.2 V) | met |
| inl | at most 0.59 mV | 0.152 mV | 0.460 mV, ff_hot | met |
| inl_mismatch | at most 0.59 mV | 1.26 mV (sample 4) | | 11 of 30 samples over, pending |
| trim_range | at least 16 mV | 18.1 mV | 16.9 mV, ss_cold | met |
| ugf_spread | at most 25 % | 16.9 % | 29.9 %, ss_cold | missed at ss_cold and ff_hot, pending |
| power | at most 0.9 mW | 0.889 mW (vin 1.4 V, CLK at 100 MHz, timer counting) | | met |
| disabled | at most 2 uA | (held at ff_hot only) | 1.10 uA, ff_hot, CLK at 20 MHz | met |
| testbus | at most 0.5 mV | 0.275 mV | 0.296 mV, ss_cold | met |
| stability_sample (VIN 0.2, 0.8 and 1.4 V) | at least 45 deg | 51.6 deg (vin 1.4 V) | 49.3 deg, ss_cold (vin 1.4 V) | met |
| stability_tester (VIN 0.2, 0.8 and 1.4 V) | at least 45 deg | 69.1 deg (vin 1.4 V) | 68.8 deg, ff_hot (vin 1.4 V) | met |
| startup | at most 12 us | 9.70 us | 9.77 us, ss_cold | met |
| model_settle | at most 15 % | 12.4 % | 26.1 %, ff_hot | missed at ff_hot, pending |
| logic_bench | 0 failures | 0 | | met |
| logic_reset | 0 unknown outputs | 0 | | met |
| flow_violations | 0 | 0 | | met |
| flow_setup | at least 0 ns | 2.95 ns (slow and fast, 5% derate) | | met |
| flow_hold | at least 0 ns | 0.068 ns (slow and fast, 5% derate) | | met |
| flow_clock_tree | 0 cells | 0 | | met |
| noise_allocation | at most 195 uV | 315 uV (vin 0.8 V) | 468 uV, ff_hot (vin 1.4 V) | missed, pending |
| slew | at least 50 V/us | 42.3 V/us | 21.1 V/us, ss_cold | missed at tt and ss_cold, pending |
| ugf_window_low | at least 24 MHz | | 21.2 MHz, ss_cold | missed, pending |
| ugf_window_high | at most 37 MHz | | 42.3 MHz, ff_hot | missed, pending |
| routing_skew | at most 10 % | 16.9 % | 20.1 %, ss_cold | missed at tt and ss_cold, pending |
| load_flatness | at most 20 % | 29.6 % | 35.5 %, ss_cold | missed at tt and ss_cold, pending |
| branch_current | at least 15 uA | 29.9 uA | 25.0 uA, ss_cold | met |
| inrange_settle | at most 0.59 mV | 0.155 mV | 1.88 mV, ss_cold | missed at ss_cold, pending |
| slew_no_cutoff_branch | at least 1 uA | 0 uA | 0 uA | missed, pending |
| slew_no_cutoff_output | at least 1 uA | 30.9 uA | 8.46 uA, ss_cold | met |
| replica_ratio | 47.5 to 52.5 | 50.0 | 49.5, ff_hot | met |
| replica_gate | at most 3000 ohm | 370 ohm | 1337 ohm, ss_cold | met |
| testbus_well | at most 300 mV | 84 mV | 90 mV, ss_cold | met |
| power_ready | at most 0.9 mW | 0.870 mW (vin 1.4 V, CLK at 100 MHz, after RDY) | | met |
| ctrl_sleep | at most 0.5 uA | 0.0003 uA | 0.041 uA, ff_hot | met |
| offset_n_sigma (stretch) | at most 2 mV | 2.08 mV | | missed |
| offset_p_sigma (stretch) | at most 2 mV | 1.97 mV | | met |
| noise (stretch) | at most 100 uV | 315 uV | | missed |
| inl_sigma (stretch) | at most 0.15 mV | 0.383 mV (schematic core) | | missed |
| handover_tails (stretch) | recorded | 1.54 at ss_cold, no hysteresis | | recorded |

Every open row is listed with its reason in `signoff/pending`, and the
datasheet (doc/datasheet.rst) gives the analysis behind each. While EN is
low, VOUT is parked at VDD by a weak pull-up, so the sampling capacitor
starts every wake from VDD.

## Set-up

The machine needs ngspice 45, Yosys with read_slang, OpenVAF, Icarus, the
OpenROAD flow in `$FLOW_HOME`, the SKY130A kit under
`$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which the
project needs and does not contain. Two commands build and check the
design:

    make            # Python environment, logic synthesis, core layout, model, function bench at typical
    make check      # tests, then `signoff run` on each configuration in signoff/

Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has failed items, each listed with its reason in
`signoff/pending`.

## Core layout

`layout/core.py` draws the cell core (input_pairs and summing) with
klayout.db into build/layout/core.gds. It reads every device's model, W, L,
nf and nets from circuit/core.spice and the two block netlists, so a resized
device needs no edit; the placement table at the top of the script gives
rows, islands and their order, and a device that it does not name goes to a
default row by polarity and body. `make layout` draws it, `make layout-plot`
renders doc/plots/core_layout.png, and `layout/core.py --plan` prints each
island's finger order. The rows keep the fold and mirror nets short. From
the P pair up to the N pair each matched group has a row of its own,
centred on the core: P pair, fold-away sinks, bottom mirror, bottom
cascodes, top cascodes and N pair. The fold-away and fold sources share
the top row, and every net of the fold nodes and the mirror gate carries
under 50 fF of wire (datasheet, section 12). The
diffusion columns of DN1, DN2, DP1, DP2, BI, GP and GN are joined by a met2
line over their own strip instead of straps out to the tracks, and each of
these nets climbs through its neighbouring rows on one met3 trunk with no
other trunk beside it. The bottom degeneration resistors lie in a row
under the P pair and the fold-source resistors in a row above the fold
sources. Dummies take a diffusion of their own on the body, shared diffusion
goes to drains first, and single-finger diodes tie their gates in li.
`signoff run signoff/core.toml` judges the drawn core
alone: DRC in the kit's KLayout deck and Magic, LVS, extraction, and the
core_gm row on the extracted netlist at tt, ss_cold and ff_hot, and
plants two faults from tests/faults/ in copies of the project: a swapped
switch replica, which the core_gm row must catch, and a dropped strap in the
layout script, which LVS must catch.

The whole buffer's configuration simulates the extracted core. The
schematic core is simulated with `-D core_layout=`, for example
`signoff sim signoff/dhatu.toml settle --corner tt -D core_layout=`.

## Behavioural model

`model/dhatu.va` describes the buffer as a Miller-compensated follower for
OpenVAF, in continuous time only. `make model` compiles it into
build/model/dhatu.osdi, which ngspice loads with `pre_osdi`. Its pins are
VDD, VSS, VIN, VOUT, FB and EN, and a follower ties FB to VOUT. The stage
current is gm(VIN) times the input error, saturated by a tanh at a separate
limit for each direction, and it charges the Miller capacitance. A second
pole follows, then the output resistance, which drives the same sampling
switch and 2 pF as the transistors. The input error includes an offset
curve and the crossover step, which the trim code moves in proportion to
the P pair's share of the input stage. EN acts through a tanh, and the
stage wakes with an exponential recovery. While asleep, VOUT is parked at
VDD by a weak pull-up, and the integrator follows it, so a wake starts
from VDD as it does in the transistors.

The model bench (`dhatu/model_bench.py`, row model_settle) fits every
parameter at the corner where it runs, from block benches of the
transistors with the drawn core. The table below lists each part of the
model with the bench that sets it.

| Model part | Block bench |
|---|---|
| Miller capacitance | core transconductance at 0.8 V over the loop's crossover frequency there |
| gm(VIN), second pole | loop gain with the sampling load at 13 input levels; the model's own loop is then matched in crossover frequency and margin, with both curves as polynomials |
| output resistance | open-loop output impedance at the crossover frequency, sampling switch open |
| slew limits | 10 to 90 % rate of each edge of a 1.2 V step; the model's own rates are then matched |
| offset curve, crossover step, trim step | core offset over 0.2 to 1.4 V at trim codes 16 and 48 |
| wake constant | time for the supply current to reach 1 - 1/e of its final value after EN rises |

The fitted model and the transistors then run the settle bench's stimulus,
and the figure is the difference of their settling times to 0.59 mV, taken
on the slower step as the settle bench does. Each step is printed as well,
and so is the wake from EN to 0.59 mV at 0.8 V, which no row judges. The
results below come from the model bench in `signoff run
signoff/dhatu.toml` at each corner, with times in ns. The model's circuits
integrate with Gear, because trapezoidal steps stalled on its wake at
ss_cold.

| Corner | Settling, transistors | Settling, model | settle_error_pct | Falling step, transistors | Falling step, model | Wake, transistors | Wake, model |
|---|---|---|---|---|---|---|---|
| tt | 79.6 | 69.8 | 12.4 | 64.1 | 55.5 | 308 | 59 |
| ss_cold | 87.1 | 94.3 | 8.2 | 81.8 | 94.3 | 465 | 89 |
| ff_hot | 82.0 | 60.6 | 26.1 | 73.4 | 39.4 | 216 | 55 |

The model settles the falling step 14 % sooner than the transistors at tt
and 46 % sooner at ff_hot, where the transistors carry a slow tail from
the tail copy lines, for which the model has no element. At ss_cold the
model's falling step is the slower one. At ff_hot the transistors' rising
step has a shoulder just past 0.59 mV from 70 to 80 ns and is their slower
step. The loop fit leaves up to 21 % in crossover frequency and 13 degrees
of margin at ff_hot (datasheet, section 10).

Two records too long for CI run on the model fit that the model bench makes
at tt. `make inl-fine` sweeps 0.2 to 1.4 V in 1 mV steps with the code that
the trim search finds on the model and writes doc/records/inl_fine.txt.
`make sfdr` samples a 1024-point coherent sine of 101 cycles over 0.2 to
1.4 V every 200 ns, with 100 ns of tracking on the sampling switch, into
an ideal 10-bit quantiser. It writes doc/records/sfdr.txt and the quantised
record as build/model/sfdr_record.txt. The recorded model figures at tt
are listed below.

| Record | Figure |
|---|---|
| fine INL, code 32 | 0.034 mV |
| SFDR at 493 kHz | 59.2 dB (ideal quantiser alone: 76.8 dB) |

The largest spur is the second harmonic. With 11 cycles instead of 101 (a
single run outside the records, on an earlier build with the earlier
sampling gate) it fell by 18.6 dB, close to the ratio of the tone
frequencies, so it comes from a delay that changes with the input level
rather than from the static curve. This follows the crossover frequency,
which falls from 35 MHz at 0.2 V to 31 MHz at 1.4 V at tt (loop bench).

## INL over temperature

`make inl-temperature` runs the inl bench with its 30 mismatch samples at
tt and -40 C and 125 C, each sample with the code that its own trim search
finds at 27 C, and writes the row lines to doc/records/inl_temperature.txt.
It takes about 34 minutes on 8 cores, so it runs outside CI. The recorded
run gave 16 of 30 samples over 0.59 mV at -40 C (worst 2.42 mV) and 7 of 30
at 125 C (worst 1.21 mV).

## Repository

The tree follows the blocks and views below.

| Folder | Content |
|---|---|
| circuit/ | one hand-written SPICE file for each block; ctrl.spice is generated |
| rtl/ | ctrl.sv, its Yosys script and the script that types out ctrl.spice |
| tb/ | the logic's self-checking testbench and reset test |
| flow/ | config.mk, the SDC and the script for the stock OpenROAD flow |
| benches/ | ngspice decks, one for each row, and the bench loads |
| layout/ | the core layout script and its picture script |
| model/ | the Verilog-A model of the buffer |
| dhatu/ | Python measures, the trim search, and the INL and trim range command benches |
| signoff/ | dhatu.toml, core.toml, the locked limits and the pending list |
| tests/ | pytest of dhatu/ and of the layout script, with inputs in tests/cases/ |
| doc/ | datasheet, design review, failure log, records of the long model runs and plots |
