# ----------------------------------------------------------------------
# test_driver_check.py  Decks and figures of the first look at the cells
# ----------------------------------------------------------------------

import re

import pytest

from coxtalk.driver_check import (DriverCheckError, cell_lines, held, input_source,
                                  line_nodesets, over_half)
from coxtalk.figures import delay_limit
from coxtalk.reference import ReferenceError
from coxtalk.report import PEAK_BUDGET, budget_of
from coxtalk.stimulus import Condition
from coxtalk.xtalk import Point

PS = 1e-12
PG = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
BENCH = Condition(corner="tt_025C_1v80", process="tt", vdd=1.8, temp=25.0, models="m.lib",
                  thresholds=(("rise", (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2),
                                        ("slew_upper", 0.8))),
                              ("fall", (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2),
                                        ("slew_upper", 0.8)))))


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


def test_held_inputs_take_the_rails():
    assert held(BENCH, (("A", False), ("B", True))) == {"A": "dc 0", "B": "dc 1.8"}


@pytest.mark.parametrize("edge, first, last", [("rise", "0", "1.8"), ("fall", "1.8", "0")])
def test_input_ramp_crosses_half_at_its_time(edge, first, last):
    # 30 ps between the 20% and 80% points is a 50 ps ramp, centred on 100 ps
    text = input_source(BENCH, edge, 100 * PS, 30 * PS)
    values = re.findall(r"\S+", text[4:-1])
    assert values == ["0", first, "7.5e-11", first, "1.25e-10", last]


def test_input_ramp_before_zero_fails():
    with pytest.raises(ReferenceError, match="before"):
        input_source(BENCH, "rise", 20 * PS, 30 * PS)


def test_nodesets_cover_every_line_node():
    text = line_nodesets(4, 1.8, 0.0)
    values = dict(item.split("=") for line in text.splitlines() for item in line.split()[1:])
    assert values["v(victim_near)"] == "1.8" and values["v(aggressor_far)"] == "0"
    assert {f"v(xline.v{node})" for node in range(1, 4)} <= set(values)
    assert {f"v(xline.am{node})" for node in range(1, 5)} <= set(values)
    assert len(values) == 2 * (2 + 3 + 4)


def point_with(engine, cells):
    point = Point(level="local", victim="nand3_1", related="A", line=None, wire=None, total=0.0,
                  load=0.0, aggressor_transition=0.0, victim_transition=0.0)
    point.engine, point.cells = engine, cells
    return point


def test_budgets_of_peak_and_time():
    assert budget_of("glitch peak, victim low", 0.3) == PEAK_BUDGET
    assert budget_of("glitch width, victim low", 100 * PS) == delay_limit(100 * PS)
    assert budget_of("delay, victim rise, quiet", 20 * PS) == 2 * PS


@pytest.mark.parametrize("order", [1, -1])
def test_over_half_just_past_the_half(order):
    # 7.4 mV is under half of 15 mV and 7.6 mV is over; delays of 100 ps have a 5 ps budget
    engine = {"glitch peak, victim low": 0.2074, "glitch peak, victim high": 0.2076,
              "delay, victim rise, quiet": 102.4 * PS, "delay, victim fall, quiet": 102.6 * PS}
    cells = {"glitch peak, victim low": 0.2, "glitch peak, victim high": 0.2,
             "delay, victim rise, quiet": 100 * PS, "delay, victim fall, quiet": 100 * PS}
    if order < 0:
        engine, cells = ({name: 2 * cells[name] - value for name, value in engine.items()}, cells)
    assert sorted(over_half(point_with(engine, cells))) == ["delay, victim fall, quiet",
                                                           "glitch peak, victim high"]


def test_over_half_without_a_cells_figure_fails():
    with pytest.raises(DriverCheckError, match="glitch peak, victim low"):
        over_half(point_with({"glitch peak, victim low": 0.2}, {}))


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


class Models:
    corner = "tt_025C_1v80"
    load = 2e-15


@pytest.mark.parametrize("order", [1, -1])
def test_applicability_just_past_max_capacitance(order):
    # nand3_1's committed max_capacitance is 0.146494 pF; 1000 um of 144.5 aF/um and the
    # 2 fF receiver make 146.5 fF, and 1000 um of 144.4 aF/um make 146.4 fF
    from pathlib import Path
    from coxtalk.driver_check import applicability

    levels = {"past": Level(1000.0, 100e-18, 44.5e-18), "inside": Level(1000.0, 100e-18, 44.4e-18)}
    names = ["past", "inside"][::order]
    rows = applicability(Models(), Table(levels), names, cells=("nand3_1",),
                         library_root=Path(__file__).resolve().parent.parent / "lib")
    found = {level: (total, limit, usable) for _, level, total, limit, usable in rows}
    assert found["past"][0] == pytest.approx(146.5e-15) and not found["past"][2]
    assert found["inside"][0] == pytest.approx(146.4e-15) and found["inside"][2]
    assert found["past"][1] == pytest.approx(0.146494e-12)


def test_applicability_of_a_missing_library_fails(tmp_path):
    from coxtalk.driver_check import applicability
    from coxtalk.libread import LibertyError

    with pytest.raises(LibertyError):
        applicability(Models(), Table({"past": Level(10.0, 1e-18, 1e-18)}), ["past"],
                      cells=("nand3_1",), library_root=tmp_path)


@pytest.mark.parametrize("peak_mv, width_ps, failed", [(2.99, 0.0, False), (3.01, 0.0, True),
                                                       (0.0, 0.39, False), (0.0, 0.41, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_holder_table_row_just_past_a_fifth(peak_mv, width_ps, failed, sign):
    # a 10 ps width has the 0.4 ps fifth of its 2 ps budget
    from coxtalk.driver_check import holder_failures
    from coxtalk.figures import Glitch

    reference = Glitch(0.300, 10 * PS, 0.0, 2)
    engine = Glitch(0.300 + sign * peak_mv * 1e-3, (10 + sign * width_ps) * PS, 0.0, 2)
    point = point_with({}, {})
    point.holder_rows = [("low", engine, reference)]
    assert bool(holder_failures([point])) is failed
