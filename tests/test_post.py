# ==============================================================================
# test_post.py  bench figures from written tables
# ==============================================================================
import numpy as np
import pytest

from dhatu import measure, post
from dhatu.wrdata import WaveformError

TAU = 8e-9


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def settle_record(offset=0.0):
    time = np.linspace(0, 4.5e-6, 45001)
    source = np.where((time >= 0.5e-6) & (time < 2.5e-6), 1.4, 0.2)
    cs = np.full_like(time, 0.2 + offset)
    rise = (time >= 0.5e-6) & (time < 2.5e-6)
    cs[rise] = 1.4 + offset - 1.2 * np.exp(-(time[rise] - 0.5e-6) / TAU)
    fall = time >= 2.5e-6
    cs[fall] = 0.2 + offset + 1.2 * np.exp(-(time[fall] - 2.5e-6) / (2 * TAU))
    return {"time": time, "v(cs)": cs, "v(src)": source, "v(vout)": cs}


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


def test_settle_takes_the_slower_step(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "settle.txt", settle_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.settle()
    got = figures(capsys.readouterr().out)
    assert got["time_ns"] == pytest.approx(2 * TAU * np.log(1.2 / 0.59e-3) * 1e9, rel=2e-3)
    assert got["error_mv"] == pytest.approx(1200 * np.exp(-100e-9 / (2 * TAU)), rel=2e-3)


def test_settle_flags_a_dead_buffer(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "settle.txt", settle_record(offset=0.3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.settle()
    assert figures(capsys.readouterr().out)["error_mv"] == post.DEAD


def test_settle_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "settle.txt").write_text("time v(cs)\n0 0.2\n1e-9 nan-ish\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        post.settle()


def test_settle_codes_takes_the_worse_code(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "settle_0.txt", settle_record())
    slow = settle_record()
    fall = slow["time"] >= 2.5e-6
    slow["v(cs)"][fall] = 0.2 + 1.2 * np.exp(-(slow["time"][fall] - 2.5e-6) / (3 * TAU))
    write_table(tmp_path / "settle_63.txt", slow)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.settle_codes()
    got = figures(capsys.readouterr().out)
    assert got["error_mv"] == pytest.approx(1200 * np.exp(-100e-9 / (3 * TAU)), rel=2e-3)


def test_settle_codes_missing_code_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "settle_0.txt", settle_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        post.settle_codes()


def test_testbus_worst_in_either_direction(tmp_path, monkeypatch, capsys):
    vout = np.linspace(0.2, 1.4, 49)
    tbv = vout.copy()
    tbv[10] -= 0.3e-3
    tbv[40] += 0.2e-3
    write_table(tmp_path / "testbus.txt", {"v(v-sweep)": vout, "v(tbv)": tbv, "v(vout)": vout})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.testbus()
    got = figures(capsys.readouterr().out)
    assert got["error_mv"] == pytest.approx(0.3, rel=1e-6)
    assert got["worst_v"] == pytest.approx(vout[10], abs=1e-4)


def power_record(tmp_path, ready_at=640e-9):
    """300 uA while the timer counts, 250 uA once RDY is high."""
    time = np.linspace(0, 1050e-9, 2101)
    rdy = np.where(time >= ready_at, 1.8, 0.0)
    current = np.where(time >= ready_at, 250e-6, 300e-6)
    write_table(tmp_path / "power.txt", {"time": time, "i(vdd)": -current, "v(vdd)": np.full_like(time, 1.8),
                                         "v(rdy)": rdy})


def test_power_from_supply_current(tmp_path, monkeypatch, capsys):
    power_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.power()
    got = figures(capsys.readouterr().out)
    assert got["enabled_mw"] == pytest.approx(0.54)
    assert got["ready_mw"] == pytest.approx(0.45)
    assert got["idd_ua"] == pytest.approx(300)


@pytest.mark.parametrize("ready_at", [300e-9, 900e-9, 2e-6])
def test_power_fails_when_rdy_misses_its_windows(tmp_path, monkeypatch, ready_at):
    power_record(tmp_path, ready_at)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.measure.MeasureError, match="RDY"):
        post.power()


def test_power_short_record_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 400e-9, 401)
    write_table(tmp_path / "power.txt", {"time": time, "i(vdd)": np.full_like(time, -300e-6),
                                         "v(vdd)": np.full_like(time, 1.8), "v(rdy)": np.zeros_like(time)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.measure.MeasureError):
        post.power()


# ------------------------------------------------------------------------------
# Function, with RDY
# ------------------------------------------------------------------------------
def function_record(ready_at=None, ready_falls_at=None, vdd=1.8):
    """EN at 0.2 us, burst from 1.2 us as in the deck, CS tracking VIN 0.1 mV low."""
    time = np.linspace(0, 4.4e-6, 44001)
    samples = int(round((time[-1] - 1.2e-6) / 200e-9))
    source = np.full_like(time, 0.2)
    # VIN moves 2 ns after PHI falls, as in the deck
    for k in range(samples):
        start = 1.202e-6 + k * 200e-9
        source[(time >= start) & (time < start + 200e-9)] = 1.4 if k % 2 == 0 else 0.2
    phi = np.where((time >= 1.2e-6) & (((time - 1.2e-6) % 200e-9) >= 100e-9), vdd, 0.0)
    phi[time < 1.2e-6] = vdd
    en = np.where(time >= 0.2e-6, vdd, 0.0)
    # 100 periods of a 100 MHz CLK, rising at 3.25 ns and every 10 ns after
    clk = np.where((time < 1.0e-6) & (((time - 3.25e-9) % 10e-9) < 5e-9) & (time >= 3.25e-9), vdd, 0.0)
    rdy = np.zeros_like(time)
    if ready_at is not None:
        rdy[time >= ready_at] = vdd
    if ready_falls_at is not None:
        rdy[time >= ready_falls_at] = 0.0
    return {"time": time, "v(cs)": source - 0.1e-3, "v(src)": source, "v(phi)": phi,
            "v(vdd)": np.full_like(time, vdd), "v(en)": en, "v(vout)": source, "v(rdy)": rdy,
            "v(clk)": clk}


def run_function(tmp_path, monkeypatch, capsys, record):
    write_table(tmp_path / "function.txt", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.function()
    return figures(capsys.readouterr().out)


def test_function_ready_before_the_burst(tmp_path, monkeypatch, capsys):
    got = run_function(tmp_path, monkeypatch, capsys, function_record(ready_at=0.85e-6))
    assert got["ready_us"] == pytest.approx(0.65, abs=1e-3)
    assert got["error_mv"] < 0.5


@pytest.mark.parametrize("ready_at", [0.8395e-6, 0.8535e-6])
def test_function_fails_on_a_count_of_64_or_66(tmp_path, monkeypatch, capsys, ready_at):
    got = run_function(tmp_path, monkeypatch, capsys, function_record(ready_at=ready_at))
    assert got["error_mv"] == post.DEAD


@pytest.mark.parametrize("ready_at, falls_at", [(1.3e-6, None), (None, None), (0.1e-6, None),
                                                (0.85e-6, 2.0e-6)])
def test_function_fails_without_ready_in_time(tmp_path, monkeypatch, capsys, ready_at, falls_at):
    got = run_function(tmp_path, monkeypatch, capsys, function_record(ready_at, falls_at))
    assert got["error_mv"] == post.DEAD


def test_function_without_rdy_fails(tmp_path, monkeypatch):
    record = function_record(ready_at=0.85e-6)
    del record["v(rdy)"]
    write_table(tmp_path / "function.txt", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(KeyError):
        post.function()


# ------------------------------------------------------------------------------
# Disabled current
# ------------------------------------------------------------------------------
def disabled_record(tau=1e-6, end=40e-6, burst=4e-6):
    time = np.linspace(0, end, 80001)
    en = np.where(time < 0.2e-6, 1.98, 0.0)
    vout = 1.98 - 1.78 * np.exp(-np.clip(time - 0.2e-6, 0, None) / tau)
    settling = np.where(time < 0.2e-6, 0.0, 2e-6 * np.exp(-np.clip(time - 0.2e-6, 0, None) / tau))
    current = np.where(time < 0.2e-6, 500e-6, 0.6e-6 + settling)

    # 20 MHz clock over the last `burst` seconds, which adds 0.3 uA
    start = end - burst + 0.25e-9
    clocked = time >= start
    clk = np.where(clocked & ((time - start) % 50e-9 < 25e-9), 1.98, 0.0)
    current = current + np.where(clocked, 0.3e-6, 0.0)
    return {"time": time, "i(vdd)": -current, "v(vdd)": np.full_like(time, 1.98), "v(en)": en,
            "v(clk)": clk, "v(vout)": vout, "v(cs)": vout}


def test_disabled_takes_the_rest_current(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "disabled.txt", disabled_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.disabled()
    got = figures(capsys.readouterr().out)
    assert got["idd_ua"] == pytest.approx(0.9, rel=0.01)
    assert got["clock_edges"] == 80
    # VOUT moves 1.78 V/us at first and 1 mV/us after ln(1780) time constants
    assert got["rest_us"] == pytest.approx(np.log(1780), abs=0.15)
    assert got["entry_pc"] == pytest.approx(2.0 + 0.6 * got["rest_us"], rel=0.02)


def test_disabled_still_moving_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "disabled.txt", disabled_record(tau=5e-6, end=20e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.disabled()


def test_disabled_nodes_resting_inside_the_clock_burst_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "disabled.txt", disabled_record(tau=3e-6, end=40e-6, burst=25e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="after the closing clock burst starts"):
        post.disabled()


def test_disabled_without_clock_burst_fails(tmp_path, monkeypatch):
    record = disabled_record()
    record["v(clk)"] = np.zeros_like(record["time"])
    write_table(tmp_path / "disabled.txt", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="no clock burst"):
        post.disabled()


def test_disabled_without_en_edge_fails(tmp_path, monkeypatch):
    record = disabled_record()
    record["v(en)"] = np.full_like(record["time"], 1.98)
    write_table(tmp_path / "disabled.txt", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="EN fell 0 times"):
        post.disabled()


# ------------------------------------------------------------------------------
# Noise shares
# ------------------------------------------------------------------------------
def noise_table(drop=None):
    parts = {"xdut.xamp.xcore.xsum.xbso": 4e-8, "xdut.xamp.xcore.xpairs.xmp1": 1e-8,
             "xdut.xamp.xoutput.xrzn": 2e-9}
    lines = [f"onoise_total = {sum(parts.values()):.12e}", "inoise_total = 3.0e-07"]
    for device, power in parts.items():
        if device == drop:
            continue
        if device.endswith("xrzn"):
            lines += [f"onoise_total_r.{device}.rbody = {0.75 * power:.12e}",
                      f"onoise_total_r.{device}.rbody_thermal = {0.75 * power:.12e}",
                      f"onoise_total_r.{device}.rhead = {0.25 * power:.12e}"]
        else:
            model = f"m.{device}.msky130_fd_pr__nfet_01v8"
            lines += [f"onoise_total.{model} = {power:.12e}",
                      f"onoise_total.{model}.id = {0.9 * power:.12e}",
                      f"onoise_total.{model}.1overf = {0.1 * power:.12e}"]
    return "\n".join(lines) + "\n"


def test_noise_total_and_largest_share(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise_vout.txt").write_text(noise_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.noise()
    out = capsys.readouterr()
    assert figures(out.out)["vout_uv"] == pytest.approx(np.sqrt(5.2e-8) * 1e6, rel=1e-6)
    ranked = [line.split()[-1] for line in out.err.splitlines() if line.startswith("#")]
    assert ranked == ["xdut.xamp.xcore.xsum.xbso", "xdut.xamp.xcore.xpairs.xmp1",
                      "xdut.xamp.xoutput.xrzn"]


def test_noise_shares_must_add_up(tmp_path, monkeypatch):
    (tmp_path / "noise_vout.txt").write_text(noise_table(drop="xdut.xamp.xcore.xpairs.xmp1"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="add up"):
        post.noise()


# ------------------------------------------------------------------------------
# Slew of the settle steps
# ------------------------------------------------------------------------------
def test_settle_slew_of_each_edge(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "settle.txt", settle_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.settle()
    got = figures(capsys.readouterr().out)
    # 10 to 90 % of a single pole takes ln(9) time constants
    rise = 0.8 * 1.2 / (TAU * np.log(9)) * 1e-6
    assert got["slew_rise_vus"] == pytest.approx(rise, rel=2e-3)
    assert got["slew_fall_vus"] == pytest.approx(rise / 2, rel=2e-3)
    assert got["slew_min_vus"] == got["slew_fall_vus"]


def test_settle_slew_of_a_dead_buffer_is_zero(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "settle.txt", settle_record(offset=0.3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.settle()
    assert figures(capsys.readouterr().out)["slew_min_vus"] == 0


# ------------------------------------------------------------------------------
# Crossover and core transconductance
# ------------------------------------------------------------------------------
def write_complex_table(path, scale, columns):
    """A wrdata table in which each complex vector takes two columns of one name."""
    names, data = [scale[0]], [scale[1]]
    for name, values in columns.items():
        names += [name, name]
        data += [np.real(values), np.imag(values)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(data), fmt="%.12e")


def write_ugf_tables(folder, crossover, gm, skip=()):
    """One table for each level of the deck, a single-pole loop crossing at crossover(level)."""
    frequency = np.logspace(5, 9, 161)
    for level in post.UGF_LEVELS_MV:
        if level in skip:
            continue
        gain = crossover(level) / (1j * frequency)
        write_complex_table(folder / f"ugf_{level}.txt", ("frequency", frequency),
                            {"v(vout)": -gain, "v(fb)": np.ones_like(frequency) + 0j,
                             "i(vgmsink)": np.full_like(frequency, -gm(level)) + 0j})


def test_ugf_window_and_routing_skew(tmp_path, monkeypatch, capsys):
    # the P pair alone sees a crossover 10 % higher for the same Gm
    crossover = {200: 33e6, 800: 31e6, 1400: 30e6}
    write_ugf_tables(tmp_path, lambda level: crossover.get(level, 31.5e6),
                     lambda level: 150e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.ugf()
    got = figures(capsys.readouterr().out)
    assert got["levels"] == len(post.UGF_LEVELS_MV) == 57
    assert got["mid_mhz"] == pytest.approx(31.0, rel=1e-4)
    assert got["min_mhz"] == pytest.approx(30.0, rel=1e-4)
    assert got["max_mhz"] == pytest.approx(33.0, rel=1e-4)
    assert got["gm_p_us"] == pytest.approx(150.0)
    assert got["routing_skew_pct"] == pytest.approx(10.0, rel=1e-3)


def test_ugf_skew_follows_gm(tmp_path, monkeypatch, capsys):
    # crossover in proportion to Gm is the same compensation for both pairs
    write_ugf_tables(tmp_path, lambda level: 30e6 * (1 + level / 7000),
                     lambda level: 150e-6 * (1 + level / 7000))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.ugf()
    assert figures(capsys.readouterr().out)["routing_skew_pct"] == pytest.approx(0.0, abs=1e-3)


def test_ugf_missing_level_fails(tmp_path, monkeypatch):
    write_ugf_tables(tmp_path, lambda level: 31e6, lambda level: 150e-6, skip=(870,))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="none at 0.87 V"):
        post.ugf()


def test_ugf_without_gm_fails(tmp_path, monkeypatch):
    write_ugf_tables(tmp_path, lambda level: 31e6, lambda level: 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="no core transconductance"):
        post.ugf()


# ------------------------------------------------------------------------------
# Tables written by the DC benches
# ------------------------------------------------------------------------------
def copy_case(cases, name, folder, as_name):
    """A case table without its first line, which names the run that wrote it."""
    text = (cases / name).read_text().split("\n", 1)[1]
    (folder / as_name).write_text(text)


def test_core_dc_of_a_recorded_run(cases, tmp_path, monkeypatch, capsys):
    copy_case(cases, "core_dc_tt.txt", tmp_path, "core_dc.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.core_dc()
    got = figures(capsys.readouterr().out)
    assert got["load_swing_pct"] == pytest.approx(17.583, abs=1e-3)
    assert got["branch_min_ua"] == pytest.approx(28.5124, abs=1e-4)


def test_core_dc_needs_the_whole_sweep(cases, tmp_path, monkeypatch):
    copy_case(cases, "core_dc_tt.txt", tmp_path, "core_dc.txt")
    lines = (tmp_path / "core_dc.txt").read_text().splitlines()
    (tmp_path / "core_dc.txt").write_text("\n".join(lines[:-5]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not 0.2 to 1.4 V"):
        post.core_dc()


def test_core_dc_buffer_not_following_fails(cases, tmp_path, monkeypatch):
    copy_case(cases, "core_dc_tt.txt", tmp_path, "core_dc.txt")
    data = post.read(tmp_path / "core_dc.txt")
    data["v(vout)"] = np.full_like(data["v(vout)"], 1.7)
    write_table(tmp_path / "core_dc.txt", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not working"):
        post.core_dc()


def test_handover_of_a_recorded_run(cases, tmp_path, monkeypatch, capsys):
    copy_case(cases, "handover_up_ss_cold.txt", tmp_path, "handover_up.txt")
    copy_case(cases, "handover_down_ss_cold.txt", tmp_path, "handover_down.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.handover()
    got = figures(capsys.readouterr().out)
    # four currents at 21 levels in each direction, and the two summaries
    assert len(got) == 4 * 21 * 2 + 2
    up = post.read(tmp_path / "handover_up.txt")
    assert got["ntail_up_800mv_ua"] == pytest.approx(up["ntail"][10] * 1e6, abs=1e-4)
    assert got["fpd_down_700mv_ua"] > 0
    assert got["tail_max_ratio"] >= 1
    assert got["hysteresis_ua"] >= 0


def test_handover_sweeps_must_hold_the_same_levels(cases, tmp_path, monkeypatch):
    copy_case(cases, "handover_up_ss_cold.txt", tmp_path, "handover_up.txt")
    copy_case(cases, "handover_up_ss_cold.txt", tmp_path, "handover_down.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="0.9 to 0.7 V"):
        post.handover()


# ------------------------------------------------------------------------------
# In-range steps
# ------------------------------------------------------------------------------
def inrange_record(tau=TAU, offset=0.0):
    time = np.linspace(0, 5.5e-6, 55001)
    source = np.full_like(time, 0.75)
    cs = np.full_like(time, 0.75 + offset)
    for step, end, before, after in post.INRANGE_STEPS:
        inside = (time >= step) & (time < end + (end == 5.5e-6))
        source[inside] = after
        cs[inside] = after + offset + (before - after) * np.exp(-(time[inside] - step) / tau)
    # the set-up step from 0.75 to 0.6 V before the second pair
    setup = (time >= 2.5e-6) & (time < 3.5e-6)
    source[setup] = 0.6
    cs[setup] = 0.6 + offset + 0.15 * np.exp(-(time[setup] - 2.5e-6) / tau)
    return {"time": time, "v(cs)": cs, "v(src)": source, "v(vout)": cs}


def test_inrange_takes_the_largest_step(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "inrange.txt", inrange_record(tau=20e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.inrange()
    got = figures(capsys.readouterr().out)
    assert got["error_mv"] == pytest.approx(400 * np.exp(-100e-9 / 20e-9), rel=2e-3)


def test_inrange_flags_a_dead_buffer(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "inrange.txt", inrange_record(offset=0.2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.inrange()
    assert figures(capsys.readouterr().out)["error_mv"] == post.DEAD


def test_inrange_other_schedule_fails(tmp_path, monkeypatch):
    record = inrange_record()
    record["v(src)"] = np.where(record["time"] >= 3.5e-6, 0.9, record["v(src)"])
    write_table(tmp_path / "inrange.txt", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not at 1.00 V"):
        post.inrange()


# ------------------------------------------------------------------------------
# Device currents on full-scale steps
# ------------------------------------------------------------------------------
def step_currents_record(dip=None):
    record = settle_record()
    time = record["time"]
    record = {"time": time, "v(src)": record["v(src)"], "v(vout)": record["v(vout)"]}
    for device in ("xco", "xci", "xfi1", "xfo1", "xbco", "xbci", "xbsi", "xbso"):
        record[f"branch_{device}"] = np.full_like(time, 30e-6)
    record["out_pmos"] = np.full_like(time, 100e-6)
    record["out_nmos"] = np.full_like(time, 115e-6)
    if dip:
        column, at, least = dip
        record[column] = record[column] - (record[column][0] - least) * np.exp(-((time - at) / 5e-9) ** 2)
    return record


@pytest.mark.parametrize("column, figure", [("branch_xbci", "least_branch_ua"),
                                            ("out_nmos", "least_output_ua")])
def test_step_currents_least_in_either_step(tmp_path, monkeypatch, capsys, column, figure):
    write_table(tmp_path / "step_currents.txt", step_currents_record((column, 2.52e-6, -0.4e-6)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.step_currents()
    got = figures(capsys.readouterr().out)
    assert got[figure] == pytest.approx(-0.4, abs=1e-3)
    other = {"least_branch_ua": "least_output_ua", "least_output_ua": "least_branch_ua"}[figure]
    assert got[other] == pytest.approx(30.0 if other == "least_branch_ua" else 100.0)


def test_step_currents_of_a_dead_buffer_fail(tmp_path, monkeypatch):
    record = step_currents_record()
    record["v(vout)"] = record["v(vout)"] + 0.3
    write_table(tmp_path / "step_currents.txt", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not working"):
        post.step_currents()
