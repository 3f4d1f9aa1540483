# ----------------------------------------------------------------------
# test_review.py  Short runs behind cases of the design review
# ----------------------------------------------------------------------

import itertools
import re
import shutil
import subprocess

import pytest

from coxtalk.extract import extract_cell
from coxtalk.kit import Kit

NAND3 = "sky130_fd_sc_hd__nand3_1"
VDD = 1.8


def holding_currents(netlist, models, states, level):
    """Current that nand3_1 sources into its output held at level, for each input state."""
    lines = ["* coxtalk review  nand3_1 holding current at half supply",
             f'.lib "{models}" tt', f'.include "{netlist}"', ".temp 25",
             ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
             f"VVPWR vpwr 0 {VDD}", "VVGND vgnd 0 0"]
    for number, state in enumerate(states):
        nodes = [f"{pin}{number}" for pin in "abc"]
        lines.append(f"X{number} {' '.join(nodes)} vgnd vgnd vpwr vpwr y{number} {NAND3}")
        lines += [f"V{node} {node} 0 {VDD * bit}" for node, bit in zip(nodes, state)]
        lines.append(f"VY{number} y{number} 0 {level}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vy{number})" for number in range(len(states))]
    lines += ["quit", ".endc", ".end"]
    return lines


@pytest.fixture(scope="module")
def nand3_netlist(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    return extract_cell("nand3_1", tmp_path_factory.mktemp("extracted"))


def test_nand3_1_weakest_high_holder_is_one_pmos(nand3_netlist, tmp_path):
    states = [state for state in itertools.product((0, 1), repeat=3) if not all(state)]
    deck = tmp_path / "holder.sp"
    deck.write_text("\n".join(holding_currents(nand3_netlist, Kit().models, states, VDD / 2)) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    found = dict((int(number), float(value)) for number, value in
                 re.findall(r"^i\(vy(\d+)\)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    assert run.returncode == 0 and len(found) == len(states), run.stdout + run.stderr

    current = {state: found[number] for number, state in enumerate(states)}
    weakest = min(current, key=current.get)
    assert sum(weakest) == 2
    assert 0.25 < current[weakest] / current[(0, 0, 0)] < 0.45
