# ==============================================================================
# model_bench.py  model fit from block benches, settling against transistors
# ==============================================================================
"""Command bench for the sign-off tool.

The fit is written to the run folder as model_fit.txt and as a .model
card, dhatu_fit.model, which the fine INL and SFDR records read. The
settling time of each step is printed, and the row takes the slower step,
as the settle bench does.
"""

from pathlib import Path

import numpy as np

from dhatu import fit, measure
from dhatu.ngshared import Spice, environment

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "dhatu.osdi"
SETTLE_DECK = ROOT / "benches" / "settle.sp"
TOLERANCE = 0.59e-3
MIDDLE = 0.8

LEVELS = np.round(np.arange(0.2, 1.4001, 0.1), 4)
OFFSET_CODES = (16, 48)
SLEW_SOURCE = "pwl(0 0.2 20n 0.2 22n 1.4 320n 1.4 322n 0.2)"
SLEW_STOP = 620e-9
SLEW_LEVELS = (0.32, 1.28)
WAKE_EDGE = 0.1e-6
WAKE_STOP = 1.1e-6
WAKE_FINAL = 0.3e-6
ROUNDS = 6
# Where the output resistance and the load alone give more phase lag than the
# transistors show, the second pole goes to this floor instead of to zero.
TAU_FLOOR = 5e-12

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# The only lines that instantiate dhatu and amplifier.
DHATU = "xdut vdd 0 vin vout en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy dhatu"
AMPLIFIER = "xdut vdd 0 vin vout fb en tm t0 t1 t2 t3 t4 t5 tbv tbi clk rdy amplifier"
MODEL = "ndut vdd 0 vin vout {feedback} en dhatu_fit"

PREAMBLE = """\
* model bench: {title}
.include {header}
.include {cells}
.include {root}/circuit/dhatu.spice
.include {root}/benches/loads.spice
.param code=32
"""

# Trapezoidal steps stall on the model's wake from VDD at ss_cold with the
# LVT sampling gate, so the model's circuits integrate with Gear.
MODEL_CARD = """\
.control
pre_osdi {osdi}
.endc
.option method=gear
.include {card}
"""

PINS = """\
vtm   tm 0 0
vclk  clk 0 0
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code={code}
xbus  tbv tbi busidle
"""

CORE = """\
vdd   vdd 0 {vdd}
vsrc  inp 0 dc 0.8 ac 1
vrep  irep 0 0.9
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimword code={code}
xbias vdd 0 vdd nb pb nc pc vrn vrp tref bias
xcore vdd 0 0 vdd inp inn nb pb nc pctrl nctrl vrn vrp tref t0 t1 t2 t3 t4 t5 gp gn core
xout  vdd 0 nb pb gp gn vout irep pctrl nctrl output
xsamp vdd 0 vout cs vdd sampler
* output gates held at AC ground, loop closed for DC only
lbreak vout inn 1meg
cinn   inn 0 1
cgp    gp sink 1
cgn    gn sink 1
vsink  sink 0 0
.end
"""

FOLLOWER = """\
vdd   vdd 0 {{vdd}}
vaux  vaux 0 {{vdd}}
vsrc  src 0 {source}
rsrc  src vin 1k
{enable}
{dut}
xsamp vaux 0 vout cs vaux sampler
.end
"""

# loop opened at FB: closed for DC through lbreak, driven for AC through cinject
LOOP = """\
vdd   vdd 0 {{vdd}}
vaux  vaux 0 {{vdd}}
vphi  phi 0 {{vdd}}
vsrc  src 0 dc 0.8
rsrc  src vin 1k
ven   en 0 {{vdd}}
{dut}
lbreak  vout fb 1meg
cinject fb inject 1
vinject inject 0 dc 0 ac 1
iprobe  0 vout dc 0 ac 0
xsamp vaux 0 vout cs phi sampler
.end
"""

ENABLE_HIGH = "ven   en 0 {vdd}"
ENABLE_RISE = f"ven   enin 0 pulse(0 {{vdd}} {WAKE_EDGE} 1n 1n 10u 20u)\nxen   vaux 0 enin en pindrive"


def transistors(feedback=False):
    return (AMPLIFIER if feedback else DHATU) + "\n" + PINS


def model(feedback=False):
    return MODEL.format(feedback="fb" if feedback else "vout")



class Bench:
    """Writes each netlist into the run folder and sources it into one ngspice."""

    def __init__(self, folder, header, cells):
        self.folder = folder
        self.header = header
        self.cells = cells
        self.spice = None
        self.card = folder / "dhatu_fit.model"

    def load(self, name, body, with_model=False):
        text = PREAMBLE.format(title=name, header=self.header, cells=self.cells, root=ROOT)
        if with_model:
            if not OSDI.exists():
                raise SystemExit(f"model: {OSDI} is missing; run make model")
            text += MODEL_CARD.format(osdi=OSDI, card=self.card)
        netlist = self.folder / f"{name}.sp"
        netlist.write_text(text + body)
        if self.spice is None:
            self.spice = Spice(netlist, log=self.folder / "model.log")
        else:
            # drop earlier circuits and plots, which otherwise pile up in memory
            self.spice.command("destroy all")
            self.spice.command("remcirc")
            self.spice.command(f"source {netlist}")
        return self.spice


# ------------------------------------------------------------------------------
# Block benches, for the transistors and the model alike
# ------------------------------------------------------------------------------
def core_gm(spice, level):
    spice.command(f"alter vsrc dc = {level}")
    spice.command("op")
    spice.command("ac lin 1 1k 1k")
    spice.command("let gm_core = mag(i(vsink))")
    return float(spice.vector("gm_core")[0])


def offsets(spice, levels, codes):
    curves = []
    for code in codes:
        spice.command(f"alterparam code={code}")
        spice.command("reset")
        spice.command(f"dc vsrc {levels[0]} {levels[-1] + 1e-6} {levels[1] - levels[0]}")
        curves.append(spice.vector("v(inn)") - spice.vector("v(inp)"))
    return curves


def loop_figures(spice, levels):
    ugf, margin, gain = [], [], []
    for level in levels:
        spice.command(f"alter vsrc dc = {level}")
        spice.command("ac dec 20 10 2g")
        spice.command("let loop_real = real(-v(vout) / v(fb))")
        spice.command("let loop_imag = imag(-v(vout) / v(fb))")
        spice.command("let loop_freq = real(frequency)")
        frequency = spice.vector("loop_freq")
        loop = spice.vector("loop_real") + 1j * spice.vector("loop_imag")
        ugf.append(measure.unity_gain_frequency(frequency, loop))
        margin.append(measure.phase_margin(frequency, loop))
        gain.append(abs(loop[0]))
    return np.array(ugf), np.array(margin), np.array(gain)


def output_impedance(spice, level, frequency):
    """Open-loop output impedance at one frequency, with the sampling switch open."""
    for command in ("alter vinject acmag = 0", "alter iprobe acmag = 1", "alter vphi dc = 0",
                    f"alter vsrc dc = {level}", f"ac lin 1 {frequency} {frequency}",
                    "let probe_mag = mag(v(vout))"):
        spice.command(command)
    return float(spice.vector("probe_mag")[0])


def transient(spice, stop, names, maximum="1n"):
    spice.command(f"tran 0.1n {stop} 0 {maximum}")
    return spice.vector("time"), [spice.vector(name) for name in names]


def wake_time(time, cs):
    final = measure.value_at(time, cs, WAKE_STOP)
    return measure.settling_time(time, cs, WAKE_EDGE, WAKE_STOP, final, TOLERANCE)


def slew_rates(spice):
    """Rates of the rising and the falling edge from 10 to 90 % of the swing."""
    time, (vout,) = transient(spice, SLEW_STOP, ["v(vout)"])
    middle = np.searchsorted(time, SLEW_STOP / 2)
    return np.array([fit.slew_rate(time[part], vout[part], *SLEW_LEVELS, rising)
                     for part, rising in ((slice(None, middle), True),
                                          (slice(middle, None), False))])


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def write_card(path, parameters):
    lines = ["* dhatu_fit: written by dhatu/model_bench.py from block benches of the transistors",
             ".model dhatu_fit dhatu_model"]
    lines += [f"+ {name:<10} = {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def curve_parameters(prefix, coefficients):
    return {f"{prefix}{order}": float(value) for order, value in enumerate(coefficients)}


def fit_model(bench):
    """Parameters from the transistors, then loop and slew matched on the model's own benches."""

    # transconductance of the core, and its offset at two codes
    spice = bench.load("core", CORE)
    gm_middle = core_gm(spice, MIDDLE)
    low_curve, high_curve = offsets(spice, LEVELS, OFFSET_CODES)
    trim_step, step_mid, v_cross, w_cross = fit.crossover(LEVELS, low_curve, high_curve,
                                                          *OFFSET_CODES)
    share = (32 - OFFSET_CODES[0]) / (OFFSET_CODES[1] - OFFSET_CODES[0])
    middle_curve = low_curve + share * (high_curve - low_curve)
    offset_curve = fit.offset_curve(LEVELS, middle_curve, step_mid, v_cross, w_cross, MIDDLE)

    # loop gain over the input range, and the output impedance at mid-range
    spice = bench.load("loop", LOOP.format(dut=transistors(feedback=True)))
    ugf, margin, gain = loop_figures(spice, LEVELS)
    middle = int(np.argmin(np.abs(LEVELS - MIDDLE)))
    impedance = output_impedance(spice, MIDDLE, ugf[middle])

    # slew and wake
    spice = bench.load("slew", FOLLOWER.format(source=SLEW_SOURCE, enable=ENABLE_HIGH,
                                               dut=transistors()))
    slew = slew_rates(spice)
    spice = bench.load("wake", FOLLOWER.format(source=f"dc {MIDDLE}", enable=ENABLE_RISE,
                                               dut=transistors()))
    time, (supply, cs) = transient(spice, WAKE_STOP, ["i(vdd)", "v(cs)"], maximum="2n")
    tau_wake = fit.wake_constant(time, -supply, WAKE_EDGE, WAKE_FINAL)
    wake = wake_time(time, cs)

    # first guess: a Miller capacitance that gives the mid-range crossover with the core's gm
    cc = gm_middle / (2 * np.pi * ugf[middle])
    gm_levels = 2 * np.pi * cc * ugf
    tau_levels = np.array([fit.second_pole(u, m) for u, m in zip(ugf, margin)])
    currents = slew * cc
    parameters = dict(cc=cc, a0=gain[middle], rout=impedance, step_mid=step_mid,
                      trim_step=trim_step, v_cross=v_cross, w_cross=w_cross, tau_wake=tau_wake,
                      **curve_parameters("os", offset_curve))

    def card():
        parameters.update(curve_parameters("gm", fit.polynomial(LEVELS, gm_levels, MIDDLE)))
        parameters.update(curve_parameters("tau", fit.polynomial(LEVELS, np.log(tau_levels),
                                                                 MIDDLE)))
        parameters["i_rise"], parameters["i_fall"] = (float(value) for value in currents)
        write_card(bench.card, parameters)

    # loop: gm and the second pole at each level until the model's crossover and margin agree
    for _ in range(ROUNDS):
        card()
        spice = bench.load("model_loop", LOOP.format(dut=model(feedback=True)), with_model=True)
        model_ugf, model_margin, _ = loop_figures(spice, LEVELS)
        gm_levels = gm_levels * ugf / model_ugf
        lag = np.arctan(2 * np.pi * ugf * tau_levels) + np.radians(model_margin - margin)
        tau_levels = np.maximum(np.tan(np.clip(lag, 0, np.radians(85))) / (2 * np.pi * ugf),
                                TAU_FLOOR)

    # slew: the stage current limit of each direction until the model's rates agree
    for _ in range(ROUNDS):
        card()
        spice = bench.load("model_slew", FOLLOWER.format(source=SLEW_SOURCE, enable=ENABLE_HIGH,
                                                         dut=model()), with_model=True)
        model_slew = slew_rates(spice)
        currents = currents * slew / model_slew
    card()

    measured = dict(gm_core_us=gm_middle * 1e6, cc_pf=cc * 1e12, a0_db=20 * np.log10(gain[middle]),
                    ugf_mhz=ugf[middle] / 1e6, ugf_low_mhz=ugf[0] / 1e6, ugf_high_mhz=ugf[-1] / 1e6,
                    pm_deg=margin[middle], pm_low_deg=margin[0], pm_high_deg=margin[-1],
                    p2_mhz=1 / (2 * np.pi * tau_levels[middle]) / 1e6,
                    rout_ohm=impedance,
                    slew_rise_v_us=slew[0] / 1e6, slew_fall_v_us=slew[1] / 1e6,
                    wake_tau_ns=tau_wake * 1e9, wake_ns=wake * 1e9, trim_step_mv=trim_step * 1e3,
                    crossover_step_mv=step_mid * 1e3,
                    fit_ugf_error_pct=float(np.max(np.abs(model_ugf / ugf - 1)) * 100),
                    fit_pm_error_deg=float(np.max(np.abs(model_margin - margin))),
                    fit_slew_error_pct=float(np.max(np.abs(model_slew / slew - 1))) * 100)
    return parameters, measured


# ------------------------------------------------------------------------------
# Settling, model against transistors
# ------------------------------------------------------------------------------
def settle(bench, name, dut, with_model, stimulus):
    spice = bench.load(name, FOLLOWER.format(source=stimulus.source, enable=ENABLE_HIGH, dut=dut),
                       with_model=with_model)
    time, (cs, vout) = transient(spice, stimulus.stop, ["v(cs)", "v(vout)"])
    np.savetxt(bench.folder / f"{name}.txt", np.column_stack((time, cs, vout)),
               header="time cs vout")
    return fit.settling_times(time, cs, stimulus.starts, stimulus.ends, TOLERANCE)


def main():
    header = environment("SIGNOFF_HEADER", "model")
    cells = environment("SIGNOFF_NETLIST", "model")
    folder = Path(environment("SIGNOFF_DIR", "model"))
    bench = Bench(folder, header, cells)

    parameters, measured = fit_model(bench)
    with open(folder / "model_fit.txt", "w") as record:
        for name, value in {**parameters, **measured}.items():
            record.write(f"{name} = {value:.9g}\n")

    spice = bench.load("model_wake", FOLLOWER.format(source=f"dc {MIDDLE}", enable=ENABLE_RISE,
                                                     dut=model()), with_model=True)
    time, (cs,) = transient(spice, WAKE_STOP, ["v(cs)"], maximum="2n")
    measured["model_wake_ns"] = wake_time(time, cs) * 1e9

    stimulus = fit.stimulus_steps(SETTLE_DECK.read_text())
    reference = settle(bench, "settle", transistors(), False, stimulus)
    fitted = settle(bench, "model_settle", model(), True, stimulus)
    bench.spice.close()

    for name, value in measured.items():
        print(f"{name} = {value:.5g}")
    # each edge, printed for the record; the row takes the slowest edge, as the settle bench does
    for before, after, own, model_time in zip(stimulus.before, stimulus.after, reference, fitted):
        edge = "rise" if after > before else "fall"
        print(f"{edge}_ns = {own * 1e9:.3f}")
        print(f"model_{edge}_ns = {model_time * 1e9:.3f}")
        print(f"{edge}_error_pct = {abs(model_time - own) / own * 100:.3f}")
    print(f"settle_ns = {max(reference) * 1e9:.3f}")
    print(f"model_settle_ns = {max(fitted) * 1e9:.3f}")
    print(f"settle_error_pct = {fit.settle_error_percent(reference, fitted):.3f}")


if __name__ == "__main__":
    main()
