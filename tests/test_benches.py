# ==============================================================================
# test_benches.py  bench netlists that copy the circuit
# ==============================================================================
import re

import pytest

from conftest import ROOT


def subcircuits(path):
    """Each subcircuit of a SPICE file as its lines, continuations joined and spacing evened."""
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, body = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name, body = words[1], []
            found[name] = body
        if body is not None:
            body.append(words)
        if words[0].lower() == ".ends":
            body = None
    return found


def renamed(body, names):
    return [[names.get(word, word) for word in line] for line in body]


SCHEMATIC = {"core": "core_schematic", "amplifier": "amplifier_schematic"}


@pytest.mark.parametrize("source, name", [("core.spice", "core"), ("dhatu.spice", "amplifier")])
def test_schematic_core_copies_the_circuit(source, name):
    circuit = subcircuits(ROOT / "circuit" / source)[name]
    copy = subcircuits(ROOT / "benches" / "schematic_core.spice")[SCHEMATIC[name]]
    assert renamed(circuit, SCHEMATIC) == copy


def test_copy_check_sees_a_changed_port(tmp_path):
    changed = (ROOT / "benches" / "schematic_core.spice").read_text().replace(" NT PT ", " NT ", 1)
    (tmp_path / "schematic_core.spice").write_text(changed)
    circuit = subcircuits(ROOT / "circuit" / "core.spice")["core"]
    copy = subcircuits(tmp_path / "schematic_core.spice")["core_schematic"]
    assert renamed(circuit, SCHEMATIC) != copy
