# ==============================================================================
# test_post.py  bench figures from written tables
# ==============================================================================
import numpy as np
import pytest

from dhatu import post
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


def test_power_from_supply_current(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 400e-9, 401)
    write_table(tmp_path / "power.txt", {"time": time, "i(vdd)": np.full_like(time, -300e-6),
                                         "v(vdd)": np.full_like(time, 1.8)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.power()
    assert figures(capsys.readouterr().out)["enabled_mw"] == pytest.approx(0.54)
