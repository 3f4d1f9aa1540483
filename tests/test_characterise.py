# ----------------------------------------------------------------------
# test_characterise.py  Ramp, windows, job split, refinement outcome
# ----------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from coxtalk import characterise as ch
from coxtalk import grid as gridmod
from coxtalk import runs, stimulus
from coxtalk.measure import ArcPoint

DECKS = Path(__file__).resolve().parent.parent / "decks"


def made_up_header(lower, upper):
    values = {f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output")
              for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        values[f"slew_lower_threshold_pct_{edge}"] = lower
        values[f"slew_upper_threshold_pct_{edge}"] = upper
    return SimpleNamespace(**values)


def condition(lower=20.0, upper=80.0):
    return stimulus.Condition(corner="tt_025C_1v80", process="tt", vdd=1.8, temp=25.0,
                        models="models.lib", thresholds=stimulus.thresholds(made_up_header(lower, upper)))


KEY = ch.ArcKey(cell="sky130_fd_sc_hd__nand3_1", output="Y", related="A", sense="negative_unate",
                state=(("B", True), ("C", True)), input_edge="rise")


def job(points, run_dir="run", cond=None):
    return ch.Job(key=KEY, netlist="cell.spice", ports=("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"),
                  pg_types=(("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"),
                            ("VPWR", "primary_power")),
                  condition=cond or condition(), points=points, run_dir=run_dir)


# ----------------------------------------------------------------------
# Ramp from the header's slew thresholds
# ----------------------------------------------------------------------

def test_full_swing_of_10_to_90_header():
    cond = condition(10.0, 90.0)
    assert stimulus.slew_span(cond, "rise") == pytest.approx(0.8)
    assert stimulus.full_swing(0.1, stimulus.slew_span(cond, "rise")) == pytest.approx(0.125)
    text = ch.deck_text(job([(0.1, 0.01, 2.0, 0.001)], cond=cond))
    assert re.search(r"PWL\(0 0 \{t0\} 0 \{t0\+tin/0\.8\} \{vdd\}\)", text)


def test_full_swing_of_20_to_80_header():
    text = ch.deck_text(job([(0.1, 0.01, 2.0, 0.001)]))
    assert "{t0+tin/0.6}" in text


def test_window_uses_output_span():
    low = ArcPoint(delay=0.1, transition=0.06, crossings=1, charge=0.0)
    sizing = ((0.001, low), (0.1, low))
    tstop_60, tmax_60 = ch.window(0.06, 0.001, sizing, 0.6, 0.6)
    tstop_80, tmax_80 = ch.window(0.06, 0.001, sizing, 0.6, 0.8)
    assert tmax_60 == pytest.approx(0.1 / ch.STEPS_PER_EDGE)
    assert tmax_80 == pytest.approx(0.075 / ch.STEPS_PER_EDGE)
    assert tstop_80 < tstop_60


def test_thresholds_out_of_order_fail():
    with pytest.raises(stimulus.StimulusError):
        stimulus.slew_span(condition(80.0, 20.0), "rise")


# ----------------------------------------------------------------------
# Deck accuracy settings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("deck", sorted(DECKS.glob("*.sp")), ids=lambda path: path.name)
def test_every_deck_sets_its_tolerances(deck):
    text = deck.read_text()
    option = re.search(r"^\.option\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert option, f"{deck.name} has no .option line"
    for name in ("reltol", "abstol", "vntol"):
        assert re.search(rf"\b{name}=", option.group(1)), f"{deck.name}: no {name}"


def test_arc_deck_gives_every_tran_a_maximum_step():
    text = ch.deck_text(job([(0.1, 0.01, 2.0, 0.001), (0.5, 0.05, 4.0, 0.002)]))
    trans = re.findall(r"^tran\s+(.*)$", text, re.MULTILINE)
    assert len(trans) == 2
    for words in trans:
        step, stop, start, maximum = words.split()
        assert maximum == step


# ----------------------------------------------------------------------
# Job split by expected simulated time
# ----------------------------------------------------------------------

def points(count, stop=10.0, step=0.01):
    return [(0.01 * (k + 1), 0.001, stop * (1 + k % 3), step) for k in range(count)]


def test_long_job_is_dealt_evenly():
    jobs = [job(points(200), "long"), job(points(20), "short")]
    split = runs.split_jobs(jobs, workers=4)
    parts = [part for part in split if part.run_dir.startswith("long")]
    assert len(parts) > 1
    assert all(len(part.points) >= runs.MIN_JOB_POINTS for part in split)
    assert sorted(point for part in parts for point in part.points) == sorted(points(200))
    costs = [sum(stop / step for _, _, stop, step in part.points) for part in parts]
    assert max(costs) / min(costs) < 1.1
    assert len({part.run_dir for part in split}) == len(split)


def test_split_keeps_twenty_points():
    split = runs.split_jobs([job(points(39), "long"), job(points(1), "short")], workers=8)
    assert [len(part.points) for part in split if part.run_dir.startswith("long")] == [39]


def test_split_orders_longest_first():
    split = runs.split_jobs([job(points(5, stop=1.0), "small"), job(points(5, stop=9.0), "large")],
                            workers=1)
    assert [part.run_dir for part in split] == ["large", "small"]


def test_split_without_workers_fails():
    with pytest.raises(runs.RunError):
        runs.split_jobs([job(points(40))], workers=0)


def test_run_summary_names_count_longest_wall_and_share():
    stats = runs.RunStats(workers=2)
    stats.add(ch.JobResult(key=KEY, points={}, seconds=30.0, run_dir="runs/a"), 20)
    stats.add(ch.JobResult(key=KEY, points={}, seconds=50.0, run_dir="runs/b"), 25)
    stats.wall_s = 50.0
    text = stats.summary()
    assert text.startswith("2 ngspice runs, 45 points, wall 50.0 s on 2 workers")
    assert "80.0 s inside ngspice (80% of worker time)" in text
    assert text.endswith("longest run 50.0 s (runs/b)")


# ----------------------------------------------------------------------
# A table still over the limit after the last pass
# ----------------------------------------------------------------------

def over_group():
    index = [0.0, 1.0]
    group = ch.Group(cell="sky130_fd_sc_hd__nand3_1", output="Y", related="A", output_edge="fall",
                     entries=[("negative_unate", (("B", True), ("C", True)))],
                     index_1=list(index), index_2=list(index))
    values = {}
    for point in gridmod.grid_points(index, index) + [p for p, _ in gridmod.check_points(index, index)]:
        delay = 0.1 + point[0] + point[1] + (0.05 if point == (0.5, 0.5) else 0.0)
        values[point] = ArcPoint(delay=delay, transition=delay, crossings=1, charge=0.0)
    group.values[group.entries[0]] = values
    return group


def test_table_over_after_last_pass_is_left_out_and_listed():
    group = over_group()
    group.passes = gridmod.MAX_PASSES
    group.check(last_pass=True)
    assert group.status == "over"
    setup = ch.CellSetup(cell=group.cell, netlist="cell.spice", ports=(), pg_types=(),
                         groups=[group])
    cell, reasons = ch.assemble_cell(None, setup, 5.0, 1.8)
    assert cell is None and len(reasons) == 1
    assert "A->Y:fall" in reasons[0] and "after 4 passes" in reasons[0]
    row = ch.pending_row(group.cell, "tt_025C_1v80", reasons)
    assert row.startswith("coxtalk:liberty:sky130_fd_sc_hd__nand3_1/tt_025C_1v80/present")
    assert "left out" in row and "-50.00 ps" in row


def test_table_over_before_last_pass_is_refined():
    group = over_group()
    group.check(last_pass=False)
    assert group.status == "run" and group.index_1 == [0.0, 0.5, 1.0]


# ----------------------------------------------------------------------
# Picks of the slowest state, the worst miss and the longest run
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_table_holds_slowest_state(first, second):
    group = ch.Group(cell="sky130_fd_sc_hd__a221oi_1", output="Y", related="C1", output_edge="fall",
                     entries=[("negative_unate", (("A1", False),)), ("negative_unate", (("A1", True),))],
                     index_1=[0.01], index_2=[0.001])
    for entry, delay in zip(group.entries, (first, second)):
        group.values[entry] = {(0.01, 0.001): ArcPoint(delay=delay, transition=delay / 2,
                                                       crossings=1, charge=0.0)}
    assert group.table("delay") == {(0.01, 0.001): 0.3}
    assert group.table("transition") == {(0.01, 0.001): 0.15}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_miss_is_largest_share_of_limit(order):
    group = over_group()
    misses = [("delay", (0.5, 0.5), 0.004, 0.002), ("transition", (0.0, 0.5), 0.003, 0.001)]
    group.misses = [misses[k] for k in order]
    assert "transition at tin 0 ns, load 0.5 pF: interpolation off by +3.00 ps" in group.worst_miss()


@pytest.mark.parametrize("seconds", [(30.0, 50.0), (50.0, 30.0)])
def test_longest_run_in_both_orders(seconds):
    stats = runs.RunStats(workers=2)
    for value, name in zip(seconds, ("runs/a", "runs/b")):
        stats.add(ch.JobResult(key=KEY, points={}, seconds=value, run_dir=name), 20)
    assert stats.longest_s == 50.0
    assert stats.longest == ("runs/b" if seconds[1] == 50.0 else "runs/a")


# ----------------------------------------------------------------------
# Functions of the kit cell
# ----------------------------------------------------------------------

TINY = Path(__file__).parent / "cases" / "libread" / "tiny.lib"


def tiny_with(tmp_path, old, new):
    text = TINY.read_text()
    assert old in text
    path = tmp_path / "tiny.lib"
    path.write_text(text.replace(old, new))
    return path


def test_output_without_function_fails(tmp_path):
    from coxtalk.libread import read_cell
    cell = read_cell(tiny_with(tmp_path, 'function : "!(A&B)";', ""), "tiny_nand2")
    with pytest.raises(ch.CharacteriseError, match="output Y has no function"):
        ch.setup_cell(cell, "cell.spice", ("A", "B", "Y", "VGND", "VPWR"))


def test_garbled_function_fails(tmp_path):
    from coxtalk.arcs import FunctionError
    from coxtalk.libread import read_cell
    cell = read_cell(tiny_with(tmp_path, 'function : "!(A&B)";', 'function : "!(A&";'), "tiny_nand2")
    with pytest.raises(FunctionError, match=r"function '!\(A&'"):
        ch.setup_cell(cell, "cell.spice", ("A", "B", "Y", "VGND", "VPWR"))


def test_ngspice_time_kept_by_cell():
    stats = runs.RunStats(workers=2)
    other = ch.ArcKey("sky130_fd_sc_hd__inv_1", "Y", "A", "negative_unate", (), "rise")
    for key, seconds in ((KEY, 10.0), (other, 4.0), (KEY, 2.5)):
        stats.add(ch.JobResult(key=key, points={}, seconds=seconds, run_dir="run"), 20)
    assert stats.by_cell == {KEY.cell: 12.5, other.cell: 4.0}
    assert stats.ngspice_s == 16.5


def test_workers_follow_the_cores_allowed(monkeypatch):
    monkeypatch.setattr(runs.os, "sched_getaffinity", lambda pid: {4, 5, 6})
    assert runs.usable_cores() == 3
