# ----------------------------------------------------------------------
# test_spef.py  SPEF writer and reader of coupled RC chains
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from coxtalk.liberty import merge_written
from coxtalk.spef import Chain, Coupling, SpefError, read_spef, write_spef

CASES     = Path(__file__).parent / "cases" / "spef"
LIBRARIES = Path(__file__).parent.parent / "lib" / "tt_025C_1v80"

LENGTH = 200.0          # um
R      = 0.168          # ohm/um
CG     = 46.63e-18      # F/um
CC     = 105.72e-18     # F/um

VICTIM    = Chain("victim", "victim_driver:Y", "victim_receiver:A", R * LENGTH, CG * LENGTH)
AGGRESSOR = Chain("aggressor", "aggressor_driver:X", "aggressor_receiver:A", R * LENGTH,
                  CG * LENGTH)
PAIR      = Coupling("victim", "aggressor", CC * LENGTH)


def point(segments=20):
    return write_spef("point", [VICTIM, AGGRESSOR], [PAIR], segments)


def along(net):
    """Nodes of a net from driver to load, following its resistors."""
    return [net.resistors[0][0]] + [far for _, far, _ in net.resistors]


# ----------------------------------------------------------------------
# Point read back
# ----------------------------------------------------------------------

def test_point_sums_match_hand_calculation(tmp_path):
    path = tmp_path / "point.spef"
    path.write_text(point())
    spef = read_spef(path)
    assert spef.design == "point" and spef.units.capacitance == 1e-15
    assert set(spef.nets) == {"victim", "aggressor"}
    for net in spef.nets.values():
        assert sum(value for _, value in net.ground) == pytest.approx(CG * LENGTH, rel=1e-3)
        assert sum(value for *_, value in net.coupling) == pytest.approx(CC * LENGTH, rel=1e-3)
        assert sum(value for *_, value in net.resistors) == pytest.approx(R * LENGTH, rel=1e-3)
        assert net.total == pytest.approx((CG + CC) * LENGTH, rel=1e-3)
        assert len(net.resistors) == 20


def test_coupling_joins_facing_nodes():
    spef = read_spef(point(8))
    victim, aggressor = spef.nets["victim"], spef.nets["aggressor"]
    assert along(victim)[0] == "victim_driver:Y" and along(victim)[-1] == "victim_receiver:A"
    assert along(victim)[1:-1] == [f"victim:{index}" for index in range(1, 8)]
    for near, far in ((victim, aggressor), (aggressor, victim)):
        assert len(near.coupling) == 9
        for node, other, _ in near.coupling:
            assert along(near).index(node) == along(far).index(other)


def test_ends_carry_half_a_segment():
    victim = read_spef(point(8)).nets["victim"]
    ground = [value for _, value in victim.ground]
    coupling = [value for *_, value in victim.coupling]
    for values, total in ((ground, CG * LENGTH), (coupling, CC * LENGTH)):
        assert values[1:-1] == pytest.approx([total / 8] * 7)
        assert values[0] == pytest.approx(total / 16) and values[-1] == pytest.approx(total / 16)


def test_connections_and_ports():
    spef = read_spef(point())
    assert spef.nets["victim"].connections == [("victim_driver:Y", "O"), ("victim_receiver:A", "I")]
    ports = [Chain("victim_in", "victim_in", "victim_driver:A", 10.0, 1e-15),
             Chain("victim_out", "victim_receiver:Y", "victim_out", 10.0, 1e-15)]
    text = write_spef("point", ports)
    assert "*P victim_in I\n*I victim_driver:A I\n" in text
    assert "*I victim_receiver:Y O\n*P victim_out O\n" in text


def test_same_chains_give_same_bytes():
    assert point() == point()


# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def opensta(tmp_path_factory):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA sta not found on PATH")
    work = tmp_path_factory.mktemp("opensta")
    library = work / "coxtalk_tt_025C_1v80.lib"
    library.write_text(merge_written(sorted(str(path) for path in LIBRARIES.glob("*.lib")),
                                     "coxtalk_tt_025C_1v80"))
    spef = work / "point.spef"
    spef.write_text(point())
    script = work / "point.tcl"
    script.write_text(f"read_liberty {library}\n"
                      f"read_verilog {CASES / 'point.v'}\n"
                      "link_design point\n"
                      f"read_spef {spef}\n"
                      "set_cmd_units -capacitance fF\n"
                      "report_net -digits 4 victim\n"
                      "report_net -digits 4 aggressor\n"
                      "report_checks -unconstrained -through victim_receiver/A "
                      "-fields capacitance -digits 4\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def test_opensta_reads_point_without_warning(opensta):
    returncode, output = opensta
    assert returncode == 0, output
    assert not [line for line in output.splitlines()
                if re.search(r"warning|error", line, re.IGNORECASE)], output
    assert "Startpoint: victim_in (input port)" in output, output
    assert "Endpoint: victim_out (output port)" in output, output
    assert re.search(r"v victim_driver/Y \(sky130_fd_sc_hd__nand3_1\)", output), output


def test_opensta_counts_coupling_once(opensta):
    """Each net lists its coupling capacitors, and OpenSTA grounds them on that net only."""
    returncode, output = opensta
    assert returncode == 0, output
    wire = [float(value) for value in re.findall(r"Wire capacitance: (\S+)", output)]
    assert wire == pytest.approx([(CG + CC) * LENGTH / 1e-15] * 2, rel=1e-3), output
    assert all(value < 0.9 * (CG + 2 * CC) * LENGTH / 1e-15 for value in wire)


# ----------------------------------------------------------------------
# Writer refusals
# ----------------------------------------------------------------------

def chain(net="victim", driver="victim_driver:Y", load="victim_receiver:A", resistance=33.6,
          ground=9.326e-15):
    return Chain(net, driver, load, resistance, ground)


@pytest.mark.parametrize("chains, couplings, segments, message", [
    ([chain(ground=-1e-15)], [], 20, "negative"),
    ([chain(ground=float("nan"))], [], 20, "finite"),
    ([chain(resistance=float("inf"))], [], 20, "finite"),
    ([chain(resistance=0.0)], [], 20, "must be positive"),
    ([chain(net="")], [], 20, "net name is empty"),
    ([chain(driver="")], [], 20, "driver of net victim is empty"),
    ([chain(load="victim_receiver:")], [], 20, "neither"),
    ([chain(), chain()], [], 20, "given twice"),
    ([chain()], [Coupling("victim", "aggressor", 1e-15)], 20, "'aggressor', which is not"),
    ([chain()], [Coupling("victim", "victim", 1e-15)], 20, "to itself"),
    ([chain(), AGGRESSOR], [PAIR, Coupling("aggressor", "victim", 1e-15)], 20, "coupled twice"),
    ([chain(), AGGRESSOR], [Coupling("victim", "aggressor", -1e-15)], 20, "at least 0"),
    ([chain()], [], 0, "segment count"),
    ([chain()], [], 2.5, "segment count"),
    ([chain()], [], True, "segment count"),
    ([chain(driver="victim:3")], [], 20, "appears twice in net victim"),
    ([chain(), chain(net="other", driver="victim_receiver:A", load="other_receiver:A")], [], 20,
     "clashes with a node of net victim"),
])
def test_writer_refuses(chains, couplings, segments, message):
    with pytest.raises(SpefError, match=message):
        write_spef("point", chains, couplings, segments)


# ----------------------------------------------------------------------
# Reader failures
# ----------------------------------------------------------------------

def test_missing_file_and_empty_text(tmp_path):
    with pytest.raises(SpefError, match="no such SPEF file"):
        read_spef(tmp_path / "absent.spef")
    with pytest.raises(SpefError, match="empty"):
        read_spef("")
    with pytest.raises(SpefError, match="empty"):
        read_spef("\n  \n")


@pytest.mark.parametrize("keyword", ["*C_UNIT", "*R_UNIT", "*T_UNIT", "*DIVIDER", "*DELIMITER"])
def test_missing_header_line(keyword):
    text = re.sub(rf"^{re.escape(keyword)} .*\n", "", point(), flags=re.MULTILINE)
    with pytest.raises(SpefError, match=re.escape(f"header has no {keyword}")):
        read_spef(text)


@pytest.mark.parametrize("old, new, message", [
    ("*CONN\n", "", "net victim has no \\*CONN"),
    ("*CAP\n", "", "net victim has no \\*CAP"),
    ("*RES\n", "", "net victim has no \\*RES"),
    ("*END\n", "", "net victim has no \\*END"),
    ("victim:19 victim_receiver:A 1.68", "victim:19 victim_receiver:A 1.6.8", "not a number"),
    ("victim:19 victim_receiver:A 1.68", "victim:19 1.68", "resistor needs"),
    ("victim:19 victim_receiver:A 1.68", "victim:19 victim_receiver:A 1_68", "not a number"),
    ("*D_NET victim 30.47", "*D_NET victim inf", "not finite"),
    ("*D_NET victim 30.47", "*D_NET victim 1e400", "not finite"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 XF", "C_UNIT needs"),
])
def test_broken_text(old, new, message):
    text = point()
    assert old in text
    with pytest.raises(SpefError, match=message):
        read_spef(text.replace(old, new, 1))


def test_missing_end_of_last_net():
    with pytest.raises(SpefError, match="net aggressor has no \\*END"):
        read_spef(point().rstrip().removesuffix("*END") + "\n")
