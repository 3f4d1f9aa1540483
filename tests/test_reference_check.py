# ----------------------------------------------------------------------
# test_reference_check.py  Victim path design, deck editing and searches
# ----------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

import coxtalk.reference_check as check
from coxtalk.extract import extract_cell
from coxtalk.figures import delay_limit
from coxtalk.kit import Kit
from coxtalk.libread import pin_capacitance
from coxtalk.pathdeck import (DeckError, check_edited, join_bare_nets, read_deck, remove_net,
                              replace_includes)
from coxtalk.reference import Instance, ReferenceError, Wire, verilog_netlist

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "pathdeck"
DECK    = CASES / "nand3_1_victim_rise.sp"
CORNER  = "tt_025C_1v80"
VDD     = 1.8
WIRE    = Wire(r=0.168, l=0.5483e-12, m=0.3804e-12, cg=46.63e-18, cc=105.72e-18,
               length_um=200.0)
SHORT   = Wire(r=1.218, l=0.5662e-12, m=0.4021e-12, cg=46.04e-18, cc=112.82e-18, length_um=20.0)
RECEIVER_LIB = ROOT / "lib" / CORNER / "sky130_fd_sc_hd__inv_1.lib"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    for cell in ("nand3_1", "buf_8", "inv_1"):
        extract_cell(cell, folder)
    return folder


def make_design(netlists, folder, wire=WIRE, level="intermediate"):
    load = pin_capacitance(RECEIVER_LIB, "sky130_fd_sc_hd__inv_1", "A")
    return check.write_design(Kit(), CORNER, level, "nand3_1", "A", (("B", True), ("C", True)),
                              wire, load, netlists, folder)


@pytest.fixture(scope="module")
def design(netlists, tmp_path_factory):
    return make_design(netlists, tmp_path_factory.mktemp("design"))


def edited(design, sections=64):
    return check.edit_deck(DECK.read_text(), design, Kit(), sections, check.REFERENCE_ACCURACY, VDD, 25.0)


# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

def test_netlist_ties_side_inputs():
    text = verilog_netlist("top", ["a"], ["y"], ["n"],
                           [Instance("u1", "cell_a", (("A", "a"), ("B", 1), ("C", 0), ("Y", "n"))),
                            Instance("u2", "cell_b", (("A", "n"), ("Y", "y")))])
    assert "cell_a u1 (.A(a), .B(1'b1), .C(1'b0), .Y(n));" in text
    assert text.startswith("module top (a, y);") and text.rstrip().endswith("endmodule")


@pytest.mark.parametrize("instances", [
    [Instance("u1", "cell_a", (("A", "missing"),))],
    [Instance("u 1", "cell_a", (("A", "a"),))],
    [Instance("a", "cell_a", (("A", "a"),))],
])
def test_netlist_refuses_bad_names(instances):
    with pytest.raises(ReferenceError):
        verilog_netlist("top", ["a"], ["y"], [], instances)


def test_design_files(design):
    verilog = design.verilog.read_text()
    assert "sky130_fd_sc_hd__nand3_1 victim_driver (.A(victim_in), .B(1'b1), .C(1'b1), " \
           ".Y(victim));" in verilog
    assert "sky130_fd_sc_hd__buf_8 aggressor_driver (.A(aggressor_in), .X(aggressor));" in verilog
    stubs = design.stubs.read_text()
    assert ".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\n.ends" in stubs
    assert f'.lib "{Kit().models}" tt' in design.models.read_text()


# ----------------------------------------------------------------------
# Deck editing
# ----------------------------------------------------------------------

def test_edited_deck_reads_back(design):
    text, expected = edited(design)
    assert check_edited(text, expected) == []

    lines = text.splitlines()
    assert not [line for line in lines if line.startswith("R") and "victim:" in line]
    # write_path_spice grounds the coupling, so its block is 20 resistors and 21 capacitors
    assert len(expected.old_elements) == 20 + 21
    couplings = [line.split() for line in lines if re.match(r"cc\d+ ", line)]
    assert couplings and all(words[1][1:] == words[2][1:] for words in couplings)
    assert len([line for line in lines if re.match(r"k\d+ lv\d+ la\d+ ", line)]) == 64
    assert "vcoxtalk_aggressor aggressor_in 0 pwl(" in text
    assert re.search(r"^xaggressor_driver aggressor_in 0 0 coxtalk_vdd coxtalk_vdd "
                     r"aggressor_driver/X sky130_fd_sc_hd__buf_8$", text, re.MULTILINE)
    for path in design.netlists.values():
        assert f'.include "{path}"' in lines
    assert not [line for line in lines if "victim_1.subckt" in line]
    assert f'.include "{design.models.resolve()}"' in lines
    assert "v1 victim_driver/B 0 {victim_side_b}" in lines


def test_stub_left_in_place_fails(design):
    text, expected = edited(design)
    stubbed = text.replace(f'.include "{design.netlists["sky130_fd_sc_hd__inv_1"]}"',
                           f'.include "{design.stubs}"')
    found = check_edited(stubbed, expected)
    assert any("not included" in item for item in found)
    assert any("empty stub subcircuit" in item for item in found)


def test_missing_subcircuit_fails(design):
    text, expected = edited(design)
    missing = text.replace(f'.include "{design.netlists["sky130_fd_sc_hd__buf_8"]}"\n', "")
    found = check_edited(missing, expected)
    assert any("sky130_fd_sc_hd__buf_8 has no extracted subcircuit" in item for item in found)


def test_aggressor_source_on_wrong_pin_fails(design):
    text, expected = edited(design)
    moved = text.replace("vcoxtalk_aggressor aggressor_in 0", "vcoxtalk_aggressor aggressor_out 0")
    assert any("sources on the aggressor input" in item for item in check_edited(moved, expected))


def test_old_block_and_coupling_faults_fail(design):
    text, expected = edited(design)
    kept = text.replace(".param victim_from", f"{expected.old_elements[0]}\n.param victim_from")
    assert any("old parasitic block" in item for item in check_edited(kept, expected))
    skewed = re.sub(r"^cc3 v3 a3 ", "cc3 v3 a4 ", text, flags=re.MULTILINE)
    assert any("not facing nodes" in item for item in check_edited(skewed, expected))
    lost = re.sub(r"^k7 .*\n", "", text, flags=re.MULTILINE)
    assert any("K elements" in item for item in check_edited(lost, expected))


def test_bare_nets_joined_by_one_ohm():
    deck = read_deck(DECK.read_text())
    joined = join_bare_nets(deck)
    assert sorted(joined) == ["victim_in", "victim_out"]
    text = deck.text()
    assert "R1 victim_in victim_driver/A 1\n" in text
    assert "R1 victim_receiver/Y victim_out 1\n" in text
    assert "1.000e-04" not in text


def test_deck_keeping_stub_resistor_is_refused(design):
    text, expected = edited(design)
    kept = text.replace("R1 victim_in victim_driver/A 1\n", "R1 victim_in victim_driver/A 1.000e-04\n")
    assert kept != text
    assert any("joining resistor" in item for item in check_edited(kept, expected))


def test_joining_resistor_of_another_value_is_refused():
    deck = read_deck(DECK.read_text().replace("R1 victim_in victim_driver/A 1.000e-04",
                                              "R1 victim_in victim_driver/A 5"))
    with pytest.raises(DeckError, match="joining resistor of 5 ohm"):
        join_bare_nets(deck)


def test_line_pins_must_be_ports():
    deck = read_deck(DECK.read_text())
    with pytest.raises(DeckError, match="not a port"):
        remove_net(deck, "victim", "victim_driver/Y", "victim_receiver/Y")
    with pytest.raises(DeckError, match="no parasitic block"):
        remove_net(read_deck(DECK.read_text()), "nonet", "victim_driver/Y", "victim_receiver/A")


@pytest.mark.parametrize("text, message", [
    ("", "empty deck"),
    ("* title\n.subckt stage1 a b\nR1 a b 1\n", "not closed"),
    ("* title\n.ends\n", "outside a subcircuit"),
])
def test_garbled_decks_fail(text, message):
    with pytest.raises(DeckError, match=message):
        read_deck(text)


def test_includes_must_be_the_model_and_stub_files():
    deck = read_deck(DECK.read_text())
    with pytest.raises(DeckError, match="not the model file"):
        replace_includes(deck, Path("other_models.sp"), [])


# ----------------------------------------------------------------------
# Skew search on the reference's runs
# ----------------------------------------------------------------------

# (least skew, least dip, greatest skew, greatest bump) of each direction, in ps
BUMPS = {"same": (-30.0, 10.0, 20.0, 3.0), "opposite": (40.0, 2.0, -10.0, 12.0)}
QUIET = 100e-12
WIDTH = 25e-12


def bumped(direction, skew):
    low_at, low, high_at, high = BUMPS[direction]
    ps = skew * 1e12
    return QUIET + 1e-12 * (high * math.exp(-((ps - high_at) / 25.0) ** 2)
                            - low * math.exp(-((ps - low_at) / 25.0) ** 2))


class ScriptedSession:
    """Stands in for ngspice: each run writes a victim edge whose delay is set by the skew."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.values = {}
        (self.folder / "ngspice.log").write_text("scripted stand-in for ngspice\n")

    def send(self, lines):
        for line in lines:
            words = line.split()
            if words[0] == "alterparam":
                name, value = words[1].split("=")
                self.values[name] = float(value)
            elif words[0] == "tran":
                self.stop = float(words[2])
            elif words[0] == "wrdata":
                self.write(words[1], words[2:])
        return []

    def write(self, name, vectors):
        values = self.values
        victim_rises = values["victim_from"] > values["victim_to"]
        aggressor_rises = values["aggressor_to"] > values["aggressor_from"]
        direction = "same" if victim_rises == aggressor_rises else "opposite"
        skew = values["aggressor_start"] - values["victim_start"]
        half = (values["victim_start"] + values["victim_end"]) / 2.0
        crossing = half + bumped(direction, skew)
        time = np.array([0.0, crossing - WIDTH, crossing + WIDTH, self.stop])
        victim = np.array([0.0, 0.0, VDD, VDD])
        rows = [" ".join(["time"] + list(vectors))]
        for index, moment in enumerate(time):
            rows.append(" ".join(f"{value:.12e}" for value in [moment] + [victim[index]] * len(vectors)))
        (self.folder / name).write_text("\n".join(rows) + "\n")

    def close(self):
        return 0


def search_job(direction, folder):
    timing = check.Timing(VDD, 88.5e-12, 500e-12, 1e-12,
                          (("victim", "rise", "fall"), ("victim", "fall", "rise"),
                           ("aggressor", "rise", "rise"), ("aggressor", "fall", "fall")))
    deck = folder / f"{direction}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("* scripted\n.end\n")
    return check.SearchJob(str(deck), str(folder / direction), f"scripted {direction}",
                           "rise", direction, timing, (("victim_side_b", VDD),), 0.0, 200e-12,
                           QUIET, 0.1e-12, ("v(victim_receiver/a)",))


@pytest.mark.parametrize("order", [("same", "opposite"), ("opposite", "same")])
def test_reference_search_finds_each_directions_extrema(monkeypatch, tmp_path, order):
    monkeypatch.setattr(check, "Session", ScriptedSession)
    found = {direction: check.run_search(search_job(direction, tmp_path)) for direction in order}
    for direction, result in found.items():
        low_at, low, high_at, high = BUMPS[direction]
        least, greatest = result.found.least, result.found.greatest
        assert result.error == ""
        assert least.skew * 1e12 == pytest.approx(low_at, abs=5.0)
        assert greatest.skew * 1e12 == pytest.approx(high_at, abs=5.0)
        assert least.delay == pytest.approx(bumped(direction, least.skew), abs=1e-15)
        assert least.delay < QUIET - 0.9 * low * 1e-12 * 0.95
        assert greatest.delay > QUIET + 0.9 * high * 1e-12 * 0.95
        assert result.runs == len(result.found.probes)
    assert found["same"].found.least.delay < found["opposite"].found.least.delay
    assert found["opposite"].found.greatest.delay > found["same"].found.greatest.delay


def test_reference_search_at_window_end_is_named(monkeypatch, tmp_path):
    monkeypatch.setattr(check, "Session", ScriptedSession)

    def climbing(direction, skew):
        return QUIET + max(skew, 0.0) if direction == "same" else QUIET

    monkeypatch.setattr(sys.modules[__name__], "bumped", climbing)
    result = check.run_search(search_job("same", tmp_path))
    assert result.found is None
    assert "greatest delay still at a window end" in result.error
    assert "scripted same" in result.error


# ----------------------------------------------------------------------
# Quiet path in ngspice against OpenSTA
# ----------------------------------------------------------------------

def test_quiet_path_against_opensta(netlists, tmp_path):
    design = make_design(netlists, tmp_path / "design", SHORT, "local")
    report = check.victim_path(check.path_settings(design, "fall"), tmp_path / "sta")
    deck = check.edited(report.deck.read_text(), design, Kit(), 64, check.REFERENCE_ACCURACY,
                         VDD, 25.0)
    timing = check.Timing(VDD, 0.0531e-9 / 0.6, 500e-12, 0.0531e-9 / 0.6 / 100,
                          (("victim", "rise", "fall"), ("victim", "fall", "rise"),
                           ("aggressor", "rise", "rise"), ("aggressor", "fall", "fall")))
    setting = check.quiet_setting(timing, "rise", (("victim_side_b", VDD), ("victim_side_c", VDD)),
                                  0.0, "quiet_rise")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = check.run_session(check.SessionJob(str(path), str(tmp_path / "run"), (setting,),
                                                check.probes(design)))
    wave = check.wave_of(result)
    delay, count = check.receiver_delay(wave, timing.lead, VDD, "rise", "quiet rise")
    assert count == 1
    assert abs(delay - report.arrival * 1e-9) <= check.PATH_LIMIT * report.arrival * 1e-9
    wire = (check.half_time(wave, "v(victim_receiver/a)", VDD, "wire")
            - check.half_time(wave, "v(victim_driver/y)", VDD, "wire"))
    assert 0.0 < wire < 2e-12


def test_wire_delay_comparison_limits():
    assert check.wire_agrees(10.9e-12, 10e-12)
    assert not check.wire_agrees(11.1e-12, 10e-12)
    assert not check.wire_agrees(8.9e-12, 10e-12)
    assert check.wire_agrees(1.0e-12, 1.9e-12)
    assert not check.wire_agrees(0.0, 1.01e-12)
    assert delay_limit(100e-12) == pytest.approx(5e-12)


# ----------------------------------------------------------------------
# Limits of the point's own checks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("figure, nominal, converged, within", [
    ("glitch peak, victim low", 0.500, 0.50299, True),
    ("glitch peak, victim low", 0.500, 0.50301, False),
    ("glitch peak, victim high", 0.500, 0.49701, True),
    ("glitch width, victim low", 100e-12, 100.99e-12, True),
    ("glitch width, victim low", 100e-12, 101.01e-12, False),
    ("least delay, victim rise, aggressor same", 300e-12, 296.99e-12, False),
    ("least delay, victim rise, aggressor same", 300e-12, 297.01e-12, True),
    ("quiet delay, victim fall", 10e-12, 10.39e-12, True),
    ("quiet delay, victim fall", 10e-12, 10.41e-12, False),
    ("quiet delay, victim fall", 10e-12, None, False),
])
def test_convergence_fifth_of_budget(figure, nominal, converged, within):
    assert check.converged_within(figure, nominal, converged) is within


class Stated:
    def __init__(self, arrival, wire):
        self.arrival, self.wire_delay = arrival, wire


def stated_reference(level, arrivals, sta):
    reference = check.Reference(level, "nand3_1", None, None)
    for edge, (arrival, wire) in zip(("rise", "fall"), arrivals):
        reference.quiet[edge] = (arrival, 1)
        reference.wire_delay[edge] = wire
    reference.sta = {edge: Stated(*values) for edge, values in zip(("rise", "fall"), sta)}
    return reference


def test_quiet_path_limit_in_both_senses():
    inside = stated_reference("intermediate", [(109.9e-12, 0), (90.1e-12, 0)],
                              [(0.1, 0.0), (0.1, 0.0)])
    assert check.path_failures(inside) == []
    past = stated_reference("intermediate", [(110.1e-12, 0), (89.9e-12, 0)],
                            [(0.1, 0.0), (0.1, 0.0)])
    found = check.path_failures(past)
    assert len(found) == 2 and "victim rise" in found[0] and "victim fall" in found[1]


def test_wire_delay_judged_at_4000_um_only():
    arrivals = [(100e-12, 5e-12), (100e-12, 5e-12)]
    wires = [(0.1, 0.0071), (0.1, 0.0071)]
    assert check.path_failures(stated_reference("intermediate", arrivals, wires)) == []
    found = check.path_failures(stated_reference("global", arrivals, wires))
    assert len(found) == 2 and all("wire delay" in item for item in found)


# ----------------------------------------------------------------------
# Datasheet page
# ----------------------------------------------------------------------

from types import SimpleNamespace

from coxtalk.figures import Extremum, Glitch, Search


def stated_point(level):
    reference = check.Reference(level, "nand3_1",
                                SimpleNamespace(wire=SimpleNamespace(length_um=200.0)),
                                check.Timing(VDD, 88.5e-12, 2e-9, 0.885e-12))
    reference.states = {"victim switching": "B=1 C=1", "victim held low": "A=1 B=1 C=1",
                        "victim held high": "A=0 B=1 C=1", "aggressor held": "A=0"}
    report = SimpleNamespace(arrival=0.3, wire_delay=0.0006, ceff=0.03, receiver_slew=0.36,
                             pi_model=(0.005, 0.017, 0.027))
    reference.sta = {"rise": report, "fall": report}
    reference.glitches = {"low": Glitch(0.78, 230e-12, 1e-10, 2),
                          "high": Glitch(-0.92, 240e-12, 1e-10, 2)}
    reference.noise = {"low": 1e-5, "high": 0.0}
    for edge in check.EDGES:
        reference.quiet[edge] = (300e-12, 1)
        reference.quiet_high[edge] = (296e-12, 1)
        reference.wire_delay[edge] = 0.6e-12
    extremum = Extremum("least", -1e-10, 280e-12, 1, 1e-13, 5, 0, window=(-4e-10, 4e-10))
    greatest = Extremum("greatest", 1e-10, 330e-12, 3, 1e-13, 5, 1, window=(0.0, 8e-10))
    for edge in check.EDGES:
        reference.windows[(edge, "same")] = (0.0, 8e-10)
        reference.searches[(edge, "same")] = Search(extremum, greatest, [1, 2, 3])
        reference.windows[(edge, "opposite")] = (1e-11, 8e-10)
        reference.search_errors[(edge, "opposite")] = "greatest delay still at a window end"
    reference.convergence = [("converged", "glitch peak, victim low", 0.78, None, "x: Timestep too small (log l)"),
                             ("doubled", "glitch peak, victim low", 0.78, 0.781, ""),
                             ("doubled", "least delay, victim rise, aggressor same", 280e-12,
                              283e-12, "")]
    reference.floor, reference.floor_source = 0.1e-12, "quiet delay's move on the doubled deck"
    reference.runs, reference.seconds = 10, 100.0
    return reference


def test_page_and_failures_of_a_stated_check():
    reference = stated_point("intermediate")
    model = check.ModelResult("ABCD", seconds=4.0)
    model.figures = {"glitch peak, victim low": 0.79, "glitch width, victim low": 200e-12,
                     "quiet delay, victim rise": 301e-12,
                     "least delay, victim rise, aggressor same": 270e-12}
    model.crossings = {"glitch width, victim low": 2}
    model.errors = {("fall", "same"): "window end"}
    stated = check.Check("tt_025C_1v80", VDD, 2.4e-15, SimpleNamespace(style="ngspice()"),
                         [reference], {"intermediate": [model]}, 7, 600.0, "ngspice-45", "3.1.0")
    text, flagged = check.markdown(stated, {"command": "python -m coxtalk.reference_check",
                                            "date": "a date", "ngspice": "ngspice-45"})
    assert text.startswith("# Transistor-level reference")
    assert "| intermediate | converged | glitch peak, victim low (mV) | 780.00 | run failed |" in text
    assert "| intermediate | rise | opposite | 10.0 | 800.0 | greatest delay still at a window end |" in text
    assert any("least delay, victim rise, aggressor same: 71%" in item for item in flagged)
    assert any("glitch width, victim high: no figure" in item for item in flagged)
    found = check.failures(stated)
    assert any("converged run failed" in item for item in found)
    assert any("reference search failed" in item for item in found)
    assert not any("doubled" in item for item in found)


def test_figure_cases():
    assert check.case_of("least delay, victim rise, aggressor same") == ("rise", "same")
    assert check.case_of("greatest delay, victim fall, aggressor opposite") == ("fall", "opposite")
    assert check.case_of("quiet delay, victim fall") is None
    assert check.case_of("glitch width, victim low") is None


def test_search_quiet_ends_follow_the_aggressor_edge():
    reference = stated_point("intermediate")
    assert check.search_quiet(reference, "rise", "rise") == (296e-12, 300e-12)
    assert check.search_quiet(reference, "rise", "fall") == (300e-12, 296e-12)


def test_page_of_an_unreadable_run_fails(tmp_path):
    with pytest.raises(check.ReferenceCheckError, match="no run of the check"):
        check.read_run(tmp_path / "none.pickle")
    other = tmp_path / "other.pickle"
    other.write_bytes(__import__("pickle").dumps({"not": "a run"}))
    with pytest.raises(check.ReferenceCheckError, match="not a run of the check"):
        check.read_run(other)
    garbled = tmp_path / "garbled.pickle"
    garbled.write_bytes(b"garbled")
    with pytest.raises(check.ReferenceCheckError, match="no run of the check"):
        check.read_run(garbled)


# ----------------------------------------------------------------------
# Models of a point
# ----------------------------------------------------------------------

from coxtalk.engine import EngineError
from coxtalk.playback import Part, PlaybackError, Setup
from coxtalk.point import PointFigures


def part(short, related, transition, levels=("low", "high")):
    holders = {level: SimpleNamespace(state=((related, level == "high"), ("B", True)))
               for level in levels}
    return Part(short=short, name=f"sky130_fd_sc_hd__{short}", netlist=Path(), ports=(),
                related=related, output="Y", pg=(), state=(("B", True), ("C", True)),
                inverting=True, transition=transition, stages=(), holders=holders)


def model_setup(victim="nand3_1", aggressor="buf_8", receiver="inv_1", levels=("low", "high")):
    return Setup(corner=CORNER, level="intermediate", vdd=VDD, temp=25.0, models="",
                 process="tt", spans={"rise": 0.6, "fall": 0.6}, wire=WIRE, line="line",
                 sections=64, load=2.4e-15, victim=part(victim, "A", 0.0231e-9, levels),
                 aggressor=part(aggressor, "A", 0.0282e-9, levels),
                 receiver=part(receiver, "A", 0.0231e-9, ()))


def test_point_setup_takes_the_points_victim_and_transition():
    setup = model_setup()
    found = check.point_setup(setup, "nand3_1", "A")
    assert found.victim.transition == check.TRANSITION
    assert found.aggressor.transition == check.TRANSITION
    assert found.receiver.transition == 0.0231e-9
    assert setup.victim.transition == 0.0231e-9 and setup.aggressor.transition == 0.0282e-9
    assert found.victim.state == setup.victim.state and found.line == "line"
    held = check.held_states(found)
    assert held[("victim", "high")] == (("A", True), ("B", True))
    assert held[("aggressor", "low")] == (("A", False), ("B", True))


@pytest.mark.parametrize("victim, related, role", [
    ("buf_8", "A", "victim"), ("nand3_1", "B", "victim")])
def test_point_setup_refuses_another_victim(victim, related, role):
    with pytest.raises(check.ReferenceCheckError,
                       match=f"setup's {role} is nand3_1 A, not the point's {victim} {related}"):
        check.point_setup(model_setup(), victim, related)


def test_point_setup_refuses_another_aggressor_or_receiver():
    with pytest.raises(check.ReferenceCheckError, match="setup's aggressor is nand3_1 A"):
        check.point_setup(model_setup(aggressor="nand3_1"), "nand3_1", "A")
    with pytest.raises(check.ReferenceCheckError, match="setup's receiver is buf_8 A"):
        check.point_setup(model_setup(receiver="buf_8"), "nand3_1", "A")


def test_held_states_without_a_holder_fail():
    with pytest.raises(PlaybackError, match="no holder held high"):
        check.held_states(model_setup(levels=("low",)))


class StatedSide:
    def __init__(self, setup, chain, name):
        self.setup, self.chain, self.name = setup, chain, name


def stated_evaluation(failing, floors):
    """evaluate() of a stand-in side: the model named failing raises, 2pi loses one search."""

    def evaluate(side, floor):
        floors.append((side.name, side.chain, floor))
        if side.name == failing:
            raise EngineError(f"{side.name}: Newton iteration did not converge")
        found = PointFigures(side.name, runs=90, seconds=1.0)
        for figure in check.figure_names():
            found.figures[figure] = 100e-12
            found.crossings[figure] = 1
        found.windows = {("rise", "same"): (-1e-11, 2e-10)}
        if side.name == "2pi":
            for sense in check.SENSES:
                del found.figures[f"{sense} delay, victim fall, aggressor opposite"]
            found.errors = {("fall", "opposite"): "greatest delay still at a window end"}
        return found

    return evaluate


@pytest.mark.parametrize("failing", ["ABCD", "8pi"])
def test_failed_evaluation_keeps_its_error_and_the_others_go_on(monkeypatch, failing):
    floors = []
    monkeypatch.setattr(check, "StageSide", StatedSide)
    monkeypatch.setattr(check, "chain_of", lambda model, line: f"chain {model} of {line}")
    monkeypatch.setattr(check, "evaluate", stated_evaluation(failing, floors))
    reference = SimpleNamespace(level="intermediate", floor=0.3e-12)
    found = check.run_models({"intermediate": model_setup()}, [reference], 1, log=lambda _: None)

    results = {result.name: result for result in found["intermediate"]}
    assert list(results) == ["ABCD", "2pi", "4pi", "8pi"]
    assert floors == [(name, f"chain {model} of line", 0.3e-12)
                      for name, model in zip(results, check.MODELS)]
    failed = results[failing]
    assert failed.figures == {} and set(failed.errors) == set(check.PARTS)
    assert all("did not converge" in message for message in failed.errors.values())
    assert failed.seconds >= 0.0
    lost = results["2pi"]
    assert lost.errors == {("fall", "opposite"): "greatest delay still at a window end"}
    assert len(lost.figures) == len(check.figure_names()) - 2
    assert lost.runs == 90 and lost.windows == {("rise", "same"): (-1e-11, 2e-10)}
    for name in set(results) - {failing, "2pi"}:
        assert results[name].errors == {}
        assert set(results[name].figures) == set(check.figure_names())
    assert check.model_error(failed, "quiet delay, victim fall").endswith("did not converge")
    assert check.model_error(lost, "least delay, victim fall, aggressor opposite") == \
        "greatest delay still at a window end"


def test_page_gives_each_evaluation_beside_the_reference():
    reference = stated_point("intermediate")
    evaluated = check.ModelResult("ABCD", runs=103, seconds=4.0, wall=5.5)
    failed = check.ModelResult("2pi", seconds=0.5, wall=0.6,
                               errors={part: "x: Newton iteration did not converge"
                                       for part in check.PARTS})
    stated = check.Check(CORNER, VDD, 2.4e-15, SimpleNamespace(style="ngspice()"), [reference],
                         {"intermediate": [evaluated, failed]}, 3, 600.0, "ngspice-45", "3.1.0")
    text, flagged = check.markdown(stated, {"command": "python -m coxtalk.reference_check",
                                            "date": "a date", "ngspice": "ngspice-45"})
    assert "| intermediate | ABCD | 103 | 4.0 | 5.5 | 100.0 | 4.0% |" in text
    assert "| intermediate | 2pi | 0 | 0.5 | 0.6 | 100.0 | 0.5% |" in text
    assert "| intermediate | 2pi | victim fall, aggressor opposite | x: Newton iteration" in text
    assert "| model evaluations | 2 evaluations, 103 engine runs, 4.5 s of processor time" in text
    assert "reported and gates nothing" in text
    assert "Thevenin" not in text and "holder of the quiet victim" not in text
    assert any("2pi, glitch peak, victim low: no figure (x: Newton" in item for item in flagged)
