# ----------------------------------------------------------------------
# test_driver_check.py  Stage models in the engine against the cells
# ----------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

import numpy as np

import coxtalk.driver_check as driver_check
from coxtalk.driver_check import (EARLIER, DriverCheckError, applicability, branch_edge,
                                  ends_inside, extremes_of, extremum_skews, failures,
                                  point_names, read_earlier, rows_of, uncut_of, window_ends)
from coxtalk.figures import delay_limit
from coxtalk.playback import budget_of
from coxtalk.point import Run
from coxtalk.reference import ReferenceError, cell_lines, input_ramp, line_nodesets

PS = 1e-12
PG = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
ROOT = Path(__file__).resolve().parent.parent


def test_cell_lines_map_ports_in_order():
    text = cell_lines("victim", "sky130_fd_sc_hd__nand3_1",
                      ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], "Y",
                      {"A": "dc 0", "B": "dc 1.8", "C": "dc 1.8"}, PG)
    assert text.splitlines()[-1] == ("xvictim victim_a victim_b victim_c vgnd vnb vpb vpwr "
                                     "victim_near sky130_fd_sc_hd__nand3_1")
    assert "vvictim_b victim_b 0 dc 1.8" in text


def test_cell_lines_refuse_a_loose_port():
    with pytest.raises(ReferenceError, match="port C"):
        cell_lines("victim", "sky130_fd_sc_hd__nand3_1", ["A", "B", "C", "VGND", "Y"], "Y",
                   {"A": "dc 0", "B": "dc 0"}, PG)


@pytest.mark.parametrize("edge, first, last", [("rise", "0", "1.8"), ("fall", "1.8", "0")])
def test_input_ramp_crosses_half_at_its_time(edge, first, last):
    # a 50 ps ramp centred on 100 ps
    text = input_ramp(1.8, edge, 100 * PS, 50 * PS)
    values = re.findall(r"\S+", text[4:-1])
    assert values == ["0", first, "7.5e-11", first, "1.25e-10", last]


def test_input_ramp_before_zero_fails():
    with pytest.raises(ReferenceError, match="before"):
        input_ramp(1.8, "rise", 20 * PS, 50 * PS)


def test_nodesets_cover_every_line_node():
    text = line_nodesets(4, 1.8, 0.0)
    values = dict(item.split("=") for line in text.splitlines() for item in line.split()[1:])
    assert values["v(victim_near)"] == "1.8" and values["v(aggressor_far)"] == "0"
    assert {f"v(xline.v{node})" for node in range(1, 4)} <= set(values)
    assert {f"v(xline.am{node})" for node in range(1, 5)} <= set(values)
    assert len(values) == 2 * (2 + 3 + 4)


# ----------------------------------------------------------------------
# Engine against a second simulation
# ----------------------------------------------------------------------

def pair(first, second):
    return ({name: (value, None) for name, value in first.items()},
            {name: (value, None) for name, value in second.items()})


def test_budgets_of_peak_and_time():
    assert budget_of("glitch peak, victim low", 0.3) == 15e-3
    assert budget_of("glitch width, victim low", 100 * PS) == delay_limit(100 * PS)
    assert budget_of("delay, victim rise, quiet", 20 * PS) == 2 * PS


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure, base, step, within", [
    ("glitch peak, victim low", 0.3, 2.99e-3, True),
    ("glitch peak, victim low", 0.3, 3.01e-3, False),
    ("delay, victim rise, aggressor same", 100 * PS, 0.99 * PS, True),
    ("delay, victim rise, aggressor same", 100 * PS, 1.01 * PS, False),
    ("glitch width, victim high", 20 * PS, 0.39 * PS, True),
    ("glitch width, victim high", 20 * PS, 0.41 * PS, False),
])
def test_row_just_inside_and_past_a_fifth(figure, base, step, within, sign):
    # a fifth of 15 mV is 3 mV, of 5% of 100 ps 1 ps, and of 2 ps 0.4 ps
    engine, playback = pair({figure: base + sign * step}, {figure: base})
    row, = rows_of(engine, playback)
    assert row.within is within
    assert row.difference == pytest.approx(sign * step)


def test_row_lacking_a_figure_fails():
    engine, playback = pair({"glitch peak, victim low": 0.3},
                            {"glitch peak, victim low": 0.3, "glitch peak, victim high": 0.3})
    with pytest.raises(DriverCheckError, match="glitch peak, victim high"):
        rows_of(engine, playback)


@pytest.mark.parametrize("value", [float("nan"), None, "0.3"])
def test_garbled_figure_fails(value):
    engine, playback = pair({"glitch peak, victim low": value}, {"glitch peak, victim low": 0.3})
    with pytest.raises(DriverCheckError, match="not a number"):
        rows_of(engine, playback)


class Found:
    def __init__(self, figures):
        self.figures = figures


class Checked:
    def __init__(self, level, engine, playback, doubled, uncut=()):
        self.setup = type("Setup", (), {"level": level})()
        self.engine, self.doubled = Found(engine), Found(doubled)
        self.playback = playback
        self.uncut = list(uncut)


def test_failures_name_the_level_and_the_simulation():
    name = "delay, victim fall, aggressor opposite"
    engine, playback = pair({name: 101.5 * PS}, {name: 100 * PS})
    moved, _ = pair({name: 100 * PS}, {})
    before = {"least " + name: (101.5 * PS, None)}
    uncut = rows_of(before, {"least " + name: (100 * PS, 1)})
    found = failures([Checked("intermediate", engine, playback, moved, uncut)])
    assert len(found) == 3
    assert found[0].startswith("intermediate: engine misses the playback on " + name)
    assert found[1].startswith("intermediate: doubling the terms")
    assert found[2].startswith("intermediate: the run before the cuts moves least " + name)
    assert failures([Checked("local", playback, playback, playback)]) == []


# ----------------------------------------------------------------------
# The full evaluation run again before the cuts
# ----------------------------------------------------------------------

def test_extremum_skews_of_each_sense_leave_out_a_failed_search():
    point = SimpleNamespace(skews={
        "least delay, victim rise, aggressor same": -20e-12,
        "greatest delay, victim rise, aggressor same": 40e-12,
        "least delay, victim fall, aggressor opposite": 35e-12,
        "greatest delay, victim fall, aggressor opposite": -15e-12})
    assert extremum_skews(point, "least") == {("rise", "same"): -20e-12,
                                              ("fall", "opposite"): 35e-12}
    assert extremum_skews(point, "greatest") == {("rise", "same"): 40e-12,
                                                 ("fall", "opposite"): -15e-12}


def test_point_names_of_a_run_at_extremum_skews():
    figures = {"glitch peak, victim low": (0.2, None), "delay, victim rise, quiet": (80e-12, 1),
               "delay, victim rise, aggressor same": (70e-12, 1)}
    assert point_names(figures, "greatest") == {
        "glitch peak, victim low": (0.2, None), "quiet delay, victim rise": (80e-12, 1),
        "greatest delay, victim rise, aggressor same": (70e-12, 1)}


def stated_uncut(monkeypatch, values_before):
    """uncut_of with the engine replaced: the cut side gives the point's own values, the side
    before the cuts values_before."""
    sides = []

    def side_of(setup, step=None, terms=None, tolerance=None):
        sides.append((step, tolerance))
        return SimpleNamespace(before=step is not None)

    def at(side, skews):
        figures = {"glitch peak, victim low": (values_before["peak"] if side.before else 0.2,
                                               None)}
        for (edge, direction) in skews:
            figures[f"delay, victim {edge}, aggressor {direction}"] = (
                values_before["delay"] if side.before else 70e-12, 1)
        return SimpleNamespace(figures=figures, seconds=2.0 if side.before else 0.5)

    monkeypatch.setattr(driver_check, "engine_side", side_of)
    monkeypatch.setattr(driver_check, "engine_at", at)
    point = SimpleNamespace(
        figures={"glitch peak, victim low": 0.2, "least delay, victim rise, aggressor same": 70e-12,
                 "greatest delay, victim rise, aggressor same": 70e-12},
        skews={"least delay, victim rise, aggressor same": -20e-12,
               "greatest delay, victim rise, aggressor same": 40e-12})
    rows, seconds, jumps = uncut_of(SimpleNamespace(level="local"), point)
    assert jumps == []
    return rows, seconds, sides


# 70 ps has a budget of 3.5 ps, a fifth of it 0.7 ps
@pytest.mark.parametrize("step, within", [(0.69, True), (-0.69, True), (0.71, False),
                                          (-0.71, False)])
def test_uncut_rows_just_inside_and_past_a_fifth(monkeypatch, step, within):
    rows, seconds, sides = stated_uncut(monkeypatch, {"peak": 0.2, "delay": (70 + step) * PS})
    assert sides == [(None, None), (driver_check.UNCUT_STEP, driver_check.UNCUT_TOLERANCE)]
    assert seconds == (1.0, 4.0)
    assert len(rows) == 3
    moved = [row for row in rows if "delay" in row.figure]
    assert all(row.within == within for row in moved)
    assert all(row.second == 70e-12 for row in moved)


def test_uncut_run_lacking_a_figure_fails(monkeypatch):
    def at(side, skews):
        return SimpleNamespace(figures={"glitch peak, victim low": (0.2, None)}, seconds=0.1)

    monkeypatch.setattr(driver_check, "engine_side", lambda setup, *args, **kw: None)
    monkeypatch.setattr(driver_check, "engine_at", at)
    point = SimpleNamespace(figures={"glitch peak, victim low": 0.2,
                                     "least delay, victim rise, aggressor same": 70e-12},
                            skews={"least delay, victim rise, aggressor same": -20e-12})
    with pytest.raises(DriverCheckError, match="before the cuts gives no least delay"):
        uncut_of(SimpleNamespace(level="local"), point)


# A coupled delay whose crossing count drops from 3 to 1 past a jump, rising with the skew on
# both sides, as the 200 um least same-direction falling delay of the run of 2026-12-24
# 22:54 UTC did (row P31).
def jumped(jump, sense=1.0):
    def at(side, edge, direction, skew):
        past = sense * (skew - jump) > 0.0
        return (0.9 * skew - 25 * PS if past else skew + 10 * PS), (1 if past else 3)
    return at


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_branch_edge_finds_the_edge_on_either_side(monkeypatch, sense):
    jump = -160 * PS
    monkeypatch.setattr(driver_check, "coupled_at", jumped(jump, sense))
    skew = jump - sense * 0.1 * PS
    edge, (value, crossings) = branch_edge(None, "fall", "same", skew, 1, "here")
    assert crossings == 1
    assert sense * (edge - jump) > 0.0
    assert abs(edge - jump) <= driver_check.EDGE_STEP / 2 ** driver_check.EDGE_HALVINGS
    assert value == pytest.approx(0.9 * edge - 25 * PS)


@pytest.mark.parametrize("beyond, found", [(-0.01, True), (0.01, False)])
def test_branch_edge_just_inside_and_past_its_steps(monkeypatch, beyond, found):
    reach = driver_check.EDGE_STEPS * driver_check.EDGE_STEP
    skew = -160 * PS
    monkeypatch.setattr(driver_check, "coupled_at", jumped(skew + reach + beyond * PS))
    if found:
        edge, (_, crossings) = branch_edge(None, "fall", "same", skew, 1, "here")
        assert crossings == 1 and edge > skew + reach + beyond * PS
    else:
        with pytest.raises(DriverCheckError, match="here: no skew within 2 ps of -160.00 ps "
                                                   "gives 1 crossings"):
            branch_edge(None, "fall", "same", skew, 1, "here")


@pytest.mark.parametrize("gap, within", [(0.39, True), (0.41, False)])
def test_uncut_figure_at_a_jump_is_taken_at_the_edge(monkeypatch, gap, within):
    """The cut run finds its least at the jump with 1 crossing; the run before the cuts gives
    3 crossings at that skew and is taken at the edge of the side with 1 crossing. Below 40 ps
    a delay's budget is 2 ps, a fifth of it 0.4 ps."""
    skew, jump = -160 * PS, -159.9 * PS
    least = -28 * PS
    name = "least delay, victim fall, aggressor same"

    def at(side, skews):
        figures = {}
        for (edge, direction), value in skews.items():
            figures[f"delay, victim {edge}, aggressor {direction}"] = (
                (skew + 170 * PS, 3) if side.before else (least, 1))
        return SimpleNamespace(figures=figures, seconds=0.1)

    def near(side, edge, direction, value):
        past = value > jump
        return (least + gap * PS if past else value + 170 * PS), (1 if past else 3)

    monkeypatch.setattr(driver_check, "engine_side",
                        lambda setup, step=None, terms=None, tolerance=None:
                        SimpleNamespace(before=step is not None))
    monkeypatch.setattr(driver_check, "engine_at", at)
    monkeypatch.setattr(driver_check, "coupled_at", near)
    point = SimpleNamespace(figures={name: least}, skews={name: skew})
    rows, _, jumps = uncut_of(SimpleNamespace(level="intermediate"), point)
    assert len(jumps) == 1 and jumps[0].figure == name and jumps[0].crossings == 1
    assert jumps[0].at_skew == (skew + 170 * PS, 3)
    assert jumps[0].edge > jump and jumps[0].edge - jump < 0.001 * PS
    (row,) = rows
    assert row.second == least
    assert row.within == within


# ----------------------------------------------------------------------
# Reach of the tables
# ----------------------------------------------------------------------

def wave_run(low, high):
    time = np.linspace(0.0, 1e-9, 11)
    shape = np.zeros(11)
    shape[3], shape[7] = low, high
    wave = {"time": time}
    for number, node in enumerate(("victim_near", "victim_far", "aggressor_near",
                                   "aggressor_far")):
        wave[f"v({node})"] = 0.9 + shape + 0.01 * number
    return Run(wave, "test")


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_over_runs_whose_ends_differ_from_their_start(order):
    runs = [wave_run(-1.0, 0.2), wave_run(-0.3, 1.1)][::order]
    found = extremes_of(runs)
    assert found["victim_near"] == pytest.approx((-0.1, 2.0))
    assert found["aggressor_far"] == pytest.approx((-0.07, 2.03))


class Stage:
    inputs = np.array([-1.8, 0.0, 3.6])


class Setup:
    level = "local"
    receiver = type("Part", (), {"stages": (Stage(),)})()


@pytest.mark.parametrize("low, high, passes", [(-1.8, 3.6, True), (-1.8001, 3.6, False),
                                               (-1.8, 3.6001, False)])
def test_ends_just_inside_and_past_the_tables(low, high, passes):
    extremes = {"victim_near": (low, high), "victim_far": (0.0, 1.8)}
    if passes:
        ends_inside(Setup(), extremes, "local")
    else:
        with pytest.raises(DriverCheckError, match="victim_near"):
            ends_inside(Setup(), extremes, "local")


def test_window_ends_run_both_ends_of_every_window(monkeypatch):
    played = []

    class Side:
        setup = None

        def play(self, cases):
            played.extend(cases)
            return [wave_run(0.0, 0.0) for _ in cases]

    monkeypatch.setattr("coxtalk.driver_check.coupled_case",
                        lambda setup, edge, direction, skew: (edge, direction, skew))
    window_ends(Side(), {("rise", "same"): (100 * PS, 40 * PS),
                         ("fall", "opposite"): (-50 * PS, 20 * PS)})
    assert played == [("rise", "same", pytest.approx(80 * PS)),
                      ("rise", "same", pytest.approx(120 * PS)),
                      ("fall", "opposite", pytest.approx(-60 * PS)),
                      ("fall", "opposite", pytest.approx(-40 * PS))]


# ----------------------------------------------------------------------
# Earlier figures
# ----------------------------------------------------------------------

def test_earlier_figures_are_read():
    found = read_earlier(ROOT / EARLIER)
    assert found[("intermediate", "glitch peak, victim high")] == (None, 823.82, 908.92, 567.0)
    assert found[("global", "delay, victim rise, aggressor same")][0] == 0.0
    assert len(found) == 30


def test_missing_earlier_figures_fail(tmp_path):
    with pytest.raises(DriverCheckError, match="not found"):
        read_earlier(tmp_path / "none.tsv")


@pytest.mark.parametrize("text", ["level\tfigure\tskew_ps\tengine\tcells\tshare_pct\n"
                                  "local\tglitch peak, victim low\t\tabc\t1\t2\n",
                                  "level\tfigure\n",
                                  "# only a comment\n"])
def test_garbled_earlier_figures_fail(tmp_path, text):
    path = tmp_path / "earlier.tsv"
    path.write_text(text)
    with pytest.raises(DriverCheckError):
        read_earlier(path)


# ----------------------------------------------------------------------
# Applicability
# ----------------------------------------------------------------------

class Spacing:
    def __init__(self, cg, cc):
        self.cg, self.cc = cg, cc


class Level:
    def __init__(self, length_um, cg, cc):
        self.length_um, self.spacing = length_um, Spacing(cg, cc)

    def at_multiple(self, multiple):
        assert multiple == 1.0
        return self.spacing


class Table:
    def __init__(self, levels):
        self.levels = levels

    def level(self, name):
        return self.levels[name]


@pytest.mark.parametrize("order", [1, -1])
def test_applicability_just_past_max_capacitance(order):
    # nand3_1's committed max_capacitance is 0.146494 pF; 1000 um of 144.5 aF/um and the
    # 2 fF receiver make 146.5 fF, and 1000 um of 144.4 aF/um make 146.4 fF
    levels = {"past": Level(1000.0, 100e-18, 44.5e-18), "inside": Level(1000.0, 100e-18, 44.4e-18)}
    names = ["past", "inside"][::order]
    rows = applicability("tt_025C_1v80", Table(levels), 2e-15, names, cells=("nand3_1",),
                         library_root=ROOT / "lib")
    found = {level: (total, limit, usable) for _, level, total, limit, usable in rows}
    assert found["past"][0] == pytest.approx(146.5e-15) and not found["past"][2]
    assert found["inside"][0] == pytest.approx(146.4e-15) and found["inside"][2]
    assert found["past"][1] == pytest.approx(0.146494e-12)


def test_applicability_of_a_cell_left_out(tmp_path):
    import shutil

    folder = tmp_path / "tt_025C_1v80" / "held"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "tt_025C_1v80" / "sky130_fd_sc_hd__nand3_1.lib", folder)
    rows = applicability("tt_025C_1v80", Table({"past": Level(10.0, 1e-18, 1e-18)}), 2e-15,
                         ["past"], cells=("nand3_1",), library_root=tmp_path)
    assert [(limit, usable) for *_, limit, usable in rows] == [(None, False)]


def test_applicability_of_a_missing_library_fails(tmp_path):
    from coxtalk.libread import LibertyError

    with pytest.raises(LibertyError):
        applicability("tt_025C_1v80", Table({"past": Level(10.0, 1e-18, 1e-18)}), 2e-15,
                      ["past"], cells=("nand3_1",), library_root=tmp_path)
