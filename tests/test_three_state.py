# ----------------------------------------------------------------------
# test_three_state.py  Enable and disable decks, release point, Z load
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from coxtalk import characterise as ch
from coxtalk import stimulus
from coxtalk.kit import Kit
from coxtalk.measure import DISABLE_LEAST_V, DISABLE_SWING, MeasureError, disable_point

CASES = Path(__file__).parent / "cases" / "three_state"
CELL  = "sky130_fd_sc_hd__ebufn_2"
PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
PG    = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))
VDD   = 1.8
TIN   = 0.1224
LIMITS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}


def made_up_header():
    values = {f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output")
              for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        values[f"slew_lower_threshold_pct_{edge}"] = 20.0
        values[f"slew_upper_threshold_pct_{edge}"] = 80.0
    return SimpleNamespace(**values)


def condition(models="models.lib"):
    return stimulus.Condition(corner="tt_025C_1v80", process="tt", vdd=VDD, temp=25.0, models=models,
                              thresholds=stimulus.thresholds(made_up_header()))


def job(key, points, run_dir="run", models="models.lib"):
    return ch.Job(key=key, netlist=str(CASES / "plain_cap.spice"), ports=PORTS, pg_types=PG,
                  condition=condition(models), points=points, run_dir=str(run_dir))


def pwl(text, source, **params):
    """(time, value) pairs of a PWL source, braces evaluated with params."""
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    words = re.search(r"PWL\((.*)\)", line).group(1).split()
    values = [eval(word[1:-1], {"__builtins__": {}}, params) if word.startswith("{")
              else float(word) for word in words]
    return list(zip(values[0::2], values[1::2]))


# ----------------------------------------------------------------------
# Enable and disable decks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("output_edge", ["rise", "fall"])
@pytest.mark.parametrize("input_edge", ["fall", "rise"])
def test_enable_deck_starts_output_at_far_rail(output_edge, input_edge):
    key = ch.ArcKey(CELL, "Z", "TE_B", "negative_unate", (("A", output_edge == "rise"),),
                    input_edge, timing_type=ch.ENABLE, edge_out=output_edge)
    text = ch.deck_text(job(key, [(TIN, 0.01, 2.0, 0.002)]))

    far = "0" if output_edge == "rise" else "{vdd}"
    assert re.search(rf"^BPULL z 0 I=v\(pullg\)\*\(v\(z\)-{re.escape(far)}\)$", text, re.MULTILINE)

    # pull let go before the ramp
    t0 = ch.T0_NS
    pull = pwl(text, "VPULLG", t0=t0)
    ramp = pwl(text, "VIN te_b 0", t0=t0, tin=TIN, vdd=VDD)
    start = max(time for time, value in ramp if value == ramp[0][1])
    assert pull[0][1] > 0 and pull[-1][1] == 0
    assert start == pytest.approx(t0)
    assert pull[-1][0] < start
    assert (ramp[-1][1] > ramp[0][1]) == (input_edge == "rise")
    assert {ramp[0][1], ramp[-1][1]} == {0.0, VDD}


@pytest.mark.parametrize("output_edge, rail", [("rise", "{vdd}"), ("fall", "0")])
def test_disable_deck_pulls_toward_release_rail(output_edge, rail):
    key = ch.ArcKey(CELL, "Z", "TE_B", "positive_unate", (("A", output_edge == "fall"),), "rise",
                    timing_type=ch.DISABLE, edge_out=output_edge)
    text = ch.deck_text(job(key, [(TIN, 0.01, 2.0, 0.002)]))
    assert re.search(rf"^RPULL z pullrail {ch.DISABLE_PULL_OHM}$", text, re.MULTILINE)
    assert re.search(rf"^VPULLRAIL pullrail 0 {re.escape(rail)}$", text, re.MULTILINE)
    assert "BPULL" not in text


# ----------------------------------------------------------------------
# Release point on synthetic waveforms
# ----------------------------------------------------------------------

T1  = 0.2e-9          # driver lets go
TAU = 0.05e-9
T_IN = 0.15e-9        # input 50 % point
BEFORE = 0.05e-9


def released(output_edge, offset, end=1.0e-9, input_moves=True):
    """Output held offset off the pulled rail, then decaying onto it from T1."""
    time = np.linspace(0.0, end, 20001)
    vin = VDD * np.clip((time - 0.1e-9) / 0.1e-9, 0.0, 1.0) if input_moves else np.zeros_like(time)
    decay = np.exp(-np.clip(time - T1, 0.0, None) / TAU)
    vout = VDD - offset * decay if output_edge == "rise" else offset * decay
    return {"time": time, "v(te_b)": vin, "v(z)": vout}


def release(wave, output_edge):
    return disable_point(wave, "v(te_b)", "v(z)", VDD, "rise", output_edge, LIMITS, BEFORE)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_release_point_against_hand_values(output_edge):
    point = release(released(output_edge, 0.02), output_edge)
    assert point.delay == pytest.approx(T1 + TAU * math.log(1 / DISABLE_SWING) - T_IN, rel=1e-4)
    assert point.transition == pytest.approx(TAU * math.log(4), rel=1e-4)
    assert point.crossings == 1
    assert math.isnan(point.charge)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_offset_just_above_least_passes(output_edge):
    release(released(output_edge, DISABLE_LEAST_V * 1.01), output_edge)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [DISABLE_LEAST_V * 0.99, -0.02], ids=["small", "wrong_sign"])
def test_offset_small_or_of_wrong_sign_fails(output_edge, offset):
    with pytest.raises(MeasureError, match="no enabled driver"):
        release(released(output_edge, offset), output_edge)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_end_just_inside_release_share_passes(output_edge):
    end = T1 + TAU * math.log(1 / (0.99 * DISABLE_SWING))
    point = release(released(output_edge, 0.02, end=end), output_edge)
    assert point.delay == pytest.approx(T1 + TAU * math.log(1 / DISABLE_SWING) - T_IN, rel=1e-3)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_output_not_released_fails(output_edge):
    end = T1 + TAU * math.log(1 / (1.01 * DISABLE_SWING))
    with pytest.raises(MeasureError, match="not released"):
        release(released(output_edge, 0.02, end=end), output_edge)


def test_release_without_input_crossing_fails():
    with pytest.raises(MeasureError, match="no rise crossing"):
        release(released("rise", 0.02, input_moves=False), "rise")


# ----------------------------------------------------------------------
# Z capacitance with the driver off
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_z_capacitance_of_plain_capacitor(tmp_path, edge):
    key = ch.ArcKey(CELL, "Z", "Z", "positive_unate", (("TE_B", True), ("A", False)), edge,
                    timing_type=ch.CAPACITANCE, edge_out=edge)
    swing = TIN / 0.6
    point = (TIN, 0.0, ch.T0_NS + swing + 0.5, swing / 100)
    result = ch.run_job(job(key, [point], tmp_path / "cap", models=str(Kit("sky130hd").models)))
    assert not result.failed
    charge = result.points[(TIN, 0.0)].charge
    assert abs(charge) / VDD == pytest.approx(2.5e-3, rel=0.01)


# ----------------------------------------------------------------------
# Disable delay against a second simulation
# ----------------------------------------------------------------------

SECOND_DECK = """* coxtalk second check  ebufn_2 disable, 0 to Z, with ngspice measures
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16
VVPWR vpwr 0 1.8
VVPB vpb 0 1.8
VVGND vgnd 0 0
VVNB vnb 0 0
VA a 0 0
VTE te_b 0 PWL(0 0 20p 0 {ramp_end}p 1.8)
CZ z 0 {load}p
RZ z rail 100
VRAIL rail 0 1.8
X1 a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2
.control
set num_threads=1
tran {step}p {stop}p 0 {step}p
meas tran held find v(z) at=20p
let level = 1.8 + 0.1 * (held - 1.8)
meas tran input when v(te_b)=0.9 rise=1
meas tran released when v(z)=level cross=last
let delay = (released - input) * 1e12
print delay
quit
.endc
.end
"""


def test_disable_delay_against_second_deck(tmp_path):
    import shutil
    import subprocess

    from coxtalk.extract import extract_cell

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    netlist = extract_cell("ebufn_2", tmp_path / "extracted")
    models = str(Kit("sky130hd").models)
    tin, index, own = 0.0531329, 0.0106732, 0.0045
    swing = tin / 0.6
    key = ch.ArcKey(CELL, "Z", "TE_B", "positive_unate", (("A", False),), "rise",
                    timing_type=ch.DISABLE, edge_out="rise")
    point = (tin, index, ch.T0_NS + swing + 1.0, swing / 100)
    job = ch.Job(key=key, netlist=str(netlist), ports=PORTS, pg_types=PG,
                 condition=condition(models), points=[point], run_dir=str(tmp_path / "own"),
                 pin_capacitance=own)
    result = ch.run_job(job)
    assert not result.failed
    delay = result.points[(tin, index)].delay * 1000

    # the second deck carries the external load, the index less the Z capacitance
    deck = tmp_path / "second.sp"
    deck.write_text(SECOND_DECK.format(models=models, netlist=netlist, load=index - own,
                                       ramp_end=20 + 1000 * swing, step=1000 * swing / 100,
                                       stop=1000 * point[2]))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path)
    found = re.search(r"^delay\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    assert found, run.stdout[-2000:]
    assert delay == pytest.approx(float(found[1]), abs=0.5)
    assert 10 < delay < 200


# ----------------------------------------------------------------------
# Load index counting the Z capacitance
# ----------------------------------------------------------------------

def enable_key(output_edge="rise"):
    return ch.ArcKey(CELL, "Z", "TE_B", "negative_unate", (("A", output_edge == "rise"),), "fall",
                     timing_type=ch.ENABLE, edge_out=output_edge)


def test_deck_loads_index_less_output_capacitance():
    own = ch.Job(key=enable_key(), netlist="cell.spice", ports=PORTS, pg_types=PG,
                 condition=condition(), points=[(TIN, 0.0065, 2.0, 0.002)], run_dir="run",
                 pin_capacitance=0.0045)
    text = ch.deck_text(own)
    assert re.search(r"^CLOAD z 0 \{cl-cpin\}$", text, re.MULTILINE)
    assert re.search(r"^\.param .* cl=0\.0065p cpin=0\.0045p ", text, re.MULTILINE)


@pytest.mark.parametrize("index, fails", [(0.0045, False), (0.0045 * (1 - 1e-6), True)])
def test_index_at_and_just_below_output_capacitance(index, fails):
    own = ch.Job(key=enable_key(), netlist="cell.spice", ports=PORTS, pg_types=PG,
                 condition=condition(), points=[(TIN, 0.01, 2.0, 0.002), (TIN, index, 2.0, 0.002)],
                 run_dir="run", pin_capacitance=0.0045)
    if fails:
        with pytest.raises(ch.CharacteriseError, match="lies below the Z capacitance"):
            ch.deck_text(own)
    else:
        ch.deck_text(own)


def index_group(index_2):
    return ch.Group(cell=CELL, output="Z", related="A", output_edge="rise", entries=[],
                    index_1=[0.01], index_2=list(index_2))


@pytest.mark.parametrize("kit, own", [(0.002754, 0.004503), (0.004503, 0.002754)])
def test_index_moves_from_kit_to_own_capacitance(kit, own):
    loads = [0.0005, 0.0012, 0.0035]
    moved = ch.counted_index(index_group([load + kit for load in loads]), kit, own)
    assert moved == pytest.approx([load + own for load in loads], abs=1e-12)


def test_index_moved_below_own_capacitance_fails():
    with pytest.raises(ch.CharacteriseError, match="lies below the Z capacitance"):
        ch.counted_index(index_group([0.0020, 0.0030]), 0.0025, 0.0045)


def test_output_capacitance_is_mean_charge_over_supply():
    # (8.1 + 8.1256) / 2 fC over 1.8 V is 4.50711 fF
    charges = {("Z", "rise"): 0.0081, ("Z", "fall"): -0.0081256}
    assert ch.output_capacitance(charges, CELL, "Z", 1.8) == 0.004507


def test_output_capacitance_without_both_charges_fails():
    with pytest.raises(ch.CharacteriseError, match="no fall charge for output Z"):
        ch.output_capacitance({("Z", "rise"): 0.0081}, CELL, "Z", 1.8)


def test_setup_counts_kit_output_capacitance():
    from coxtalk.libread import read_cell

    kit_cell = read_cell(Kit("sky130hd").liberty("tt_025C_1v80"), CELL)
    setup = ch.setup_cell(kit_cell, "cell.spice", PORTS)
    assert setup.counted == {"Z": 0.002754}
    assert all(group.pin_capacitance == 0.0 for group in setup.groups)


def test_three_state_output_without_kit_capacitance_fails():
    from dataclasses import replace

    from coxtalk.libread import read_cell

    kit_cell = read_cell(Kit("sky130hd").liberty("tt_025C_1v80"), CELL)
    pins = dict(kit_cell.pins, Z=replace(kit_cell.pins["Z"], capacitance=None))
    with pytest.raises(ch.CharacteriseError, match="declares no capacitance"):
        ch.setup_cell(replace(kit_cell, pins=pins), "cell.spice", PORTS)


# ----------------------------------------------------------------------
# Scalar disable transition, the slowest over the table
# ----------------------------------------------------------------------

def filled_buffer(slow_at):
    """ebufn_2 groups with made-up values, the disable tables slowest at one point or entry."""
    from coxtalk.libread import read_cell
    from coxtalk.measure import ArcPoint

    kit = Kit("sky130hd")
    kit_cell = read_cell(kit.liberty("tt_025C_1v80"), CELL)
    setup = ch.setup_cell(kit_cell, "cell.spice", PORTS)
    slowest = {}
    for group in setup.groups:
        points = [(x, y) for x in group.index_1 for y in group.index_2]
        disable = group.timing_type == ch.DISABLE
        for number, entry in enumerate(group.entries):
            values = {}
            for position, point in enumerate(points):
                transition = 0.05 + 0.001 * position + 0.0001 * number
                if disable and (position, number) == slow_at(len(points), len(group.entries)):
                    transition = 0.6 if group.output_edge == "rise" else 0.7
                values[point] = ArcPoint(delay=0.1, transition=transition, crossings=1, charge=0.0)
            group.values[entry] = values
        if disable:
            slowest[group.output_edge] = max(point.transition for entry in group.entries
                                             for point in group.values[entry].values())
    return kit_cell, setup, slowest


@pytest.mark.parametrize("slow_at", [lambda points, entries: (0, 0),
                                     lambda points, entries: (points - 1, entries - 1)],
                         ids=["first point", "last point"])
def test_disable_transition_is_slowest_of_the_table(slow_at):
    kit_cell, setup, slowest = filled_buffer(slow_at)
    assert slowest == {"rise": 0.6, "fall": 0.7}
    timings, _ = ch.output_timings(kit_cell, setup, "Z")
    disable = next(timing for timing in timings if timing.timing_type == ch.DISABLE)
    assert disable.tables["rise_transition"] == ((), (), 0.6)
    assert disable.tables["fall_transition"] == ((), (), 0.7)


# ----------------------------------------------------------------------
# Arcs that the pending list leaves out
# ----------------------------------------------------------------------

PENDING_ROWS = """# pending
views:sdf                          SDF view not built
liberty:arc:{cell}/tt_025C_1v80/A-Z/combinational  left out: the tables miss by 12%
liberty:arc:{cell}/ss_100C_1v60/TE_B-Z/three_state_enable  left out: the tables miss by 9%
""".format(cell=CELL)


def pending_file(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_left_out_arcs_of_one_corner(tmp_path):
    assert ch.left_out_arcs(pending_file(tmp_path, PENDING_ROWS), "tt_025C_1v80") == {
        (CELL, "A", "Z", "combinational")}
    assert ch.left_out_arcs(pending_file(tmp_path, PENDING_ROWS), "ss_100C_1v60") == {
        (CELL, "TE_B", "Z", "three_state_enable")}


@pytest.mark.parametrize("row", [f"liberty:arc:{CELL}/tt_025C_1v80/A-Z  left out: no type",
                                 f"liberty:arc:{CELL}/tt_025C_1v80/A-Z/combinational  the "
                                 f"tables miss"], ids=["no timing type", "no left out"])
def test_garbled_arc_row_fails(tmp_path, row):
    with pytest.raises(ch.CharacteriseError, match="arc row of unknown form"):
        ch.left_out_arcs(pending_file(tmp_path, PENDING_ROWS + row + "\n"), "tt_025C_1v80")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="not found"):
        ch.left_out_arcs(tmp_path / "pending", "tt_025C_1v80")


def three_state_result():
    from coxtalk.liberty import CellResult, OutputPin, Timing

    timings = [Timing(related="A", sense="positive_unate"),
               Timing(related="TE_B", sense="negative_unate", timing_type=ch.ENABLE),
               Timing(related="TE_B", sense="positive_unate", timing_type=ch.DISABLE)]
    return CellResult(name=CELL, area=10.0, pg_pins=list(PG), inputs=[],
                      outputs=[OutputPin(name="Z", function="(A)", max_capacitance=0.13,
                                         max_transition=1.5, timings=timings, three_state="(TE_B)",
                                         capacitance=0.0045)])


@pytest.mark.parametrize("order", [1, -1], ids=["given order", "reversed"])
def test_leave_out_keeps_the_other_arcs(order):
    arcs = [(CELL, "TE_B", "Z", ch.ENABLE), ("sky130_fd_sc_hd__inv_1", "A", "Y", "combinational")]
    cell = three_state_result()
    written, removed = ch.leave_out(cell, set(arcs[::order]))
    assert [timing.timing_type for timing in written.outputs[0].timings] == ["combinational",
                                                                             ch.DISABLE]
    assert removed == [("TE_B", "Z", ch.ENABLE)]
    assert len(cell.outputs[0].timings) == 3
    assert written.outputs[0].capacitance == 0.0045


@pytest.mark.parametrize("order", [1, -1], ids=["given order", "reversed"])
def test_leave_out_of_every_delay_arc_leaves_the_cell_out(order):
    arcs = [(CELL, "A", "Z", "combinational"), (CELL, "TE_B", "Z", ch.ENABLE)][::order]
    written, removed = ch.leave_out(three_state_result(), set(arcs))
    assert written is None
    assert removed == [("A", "Z", "combinational"), ("TE_B", "Z", ch.ENABLE)]


def test_leave_out_of_no_arc_keeps_the_cell():
    written, removed = ch.leave_out(three_state_result(), set())
    assert removed == [] and len(written.outputs[0].timings) == 3


def test_leave_out_of_an_arc_the_cell_lacks_fails():
    with pytest.raises(ch.CharacteriseError, match="does not have"):
        ch.leave_out(three_state_result(), {(CELL, "B", "Z", "combinational")})
