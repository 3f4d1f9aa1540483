# ----------------------------------------------------------------------
# test_timed.py  Timed paths and table entries against ngspice
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from coxtalk import stimulus, timed
from coxtalk.kit import Kit
from coxtalk.libread import own_table

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).parent / "cases" / "timed"
TT     = ROOT / "lib" / "tt_025C_1v80"
LIBS   = timed.library_files(TT)
EBUFN  = TT / "sky130_fd_sc_hd__ebufn_2.lib"
PATHS  = sorted(CASES.glob("*.toml"))
REPORT = CASES / "ebufn_light_fall.txt"


# ----------------------------------------------------------------------
# Path files
# ----------------------------------------------------------------------

def path_file(tmp_path, text):
    path = tmp_path / "path.toml"
    path.write_text(text)
    return path


LIGHT = (CASES / "ebufn_light.toml").read_text()


def test_case_paths_read():
    light = timed.read_path(CASES / "ebufn_light.toml")
    wired = timed.read_path(CASES / "ebufn_wired.toml")
    assert [instance.cell for instance in light.instances] == ["inv_1", "ebufn_2", "inv_1", "inv_1"]
    assert light.wires == ()
    assert wired.wires == (("n2", 0.005),)


def test_verilog_of_path():
    text = timed.verilog_text(timed.read_path(CASES / "ebufn_light.toml"))
    assert text.startswith("module timed (din, dout);")
    assert "sky130_fd_sc_hd__ebufn_2 u2 (.A(n1), .TE_B(1'b0), .Z(n2));" in text
    assert "  wire n1, n2, n4;" in text


def test_missing_path_file_fails(tmp_path):
    with pytest.raises(timed.TimedError, match="not found"):
        timed.read_path(tmp_path / "none.toml")


def test_garbled_path_file_fails(tmp_path):
    with pytest.raises(timed.TimedError, match="path.toml"):
        timed.read_path(path_file(tmp_path, 'name = "x"\n[[instance]\n'))


def test_unknown_key_fails(tmp_path):
    with pytest.raises(timed.TimedError, match="unknown keys"):
        timed.read_path(path_file(tmp_path, "load = 1\n" + LIGHT))


def test_path_without_output_port_fails(tmp_path):
    with pytest.raises(timed.TimedError, match="no pin is on port dout"):
        timed.read_path(path_file(tmp_path, LIGHT.replace('"dout"', '"n3"')))


@pytest.mark.parametrize("wire, message", [("n9 = 0.005", "which no pin is on"),
                                           ("n2 = 0.0", "positive capacitance"),
                                           ('n2 = "5f"', "positive capacitance")])
def test_bad_wire_fails(tmp_path, wire, message):
    with pytest.raises(timed.TimedError, match=message):
        timed.read_path(path_file(tmp_path, LIGHT + f"\n[wire]\n{wire}\n"))


def test_instance_named_twice_fails(tmp_path):
    with pytest.raises(timed.TimedError, match="given twice"):
        timed.read_path(path_file(tmp_path, LIGHT.replace('name = "u4"', 'name = "u3"')))


# ----------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------

def test_arrival_of_canned_report():
    arrival, edge = timed.parse_arrival(REPORT.read_text())
    assert edge == "fall"
    assert 0.1 < arrival < 0.4


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "Warning: timed.v line 3, module x not found.\n", "problem"),
    (lambda text: text.replace("data arrival time", "arrival"), "data arrival time"),
    (lambda text: text + text, "2 paths"),
    (lambda text: text.replace("dout (out)", "dx (out)"), "row for port dout"),
    (lambda text: "", "printed nothing"),
], ids=["warning", "no arrival", "two paths", "no output row", "empty"])
def test_garbled_report_fails(change, message):
    with pytest.raises(timed.TimedError, match=message):
        timed.parse_arrival(change(REPORT.read_text()))


def test_output_row_off_the_arrival_fails():
    text = REPORT.read_text()
    arrival, _ = timed.parse_arrival(text)
    shown = f"{arrival:.5f}"
    lines = text.splitlines()
    row = next(number for number, line in enumerate(lines) if line.endswith("dout (out)"))
    lines[row] = lines[row].replace(shown, f"{arrival + 0.001:.5f}")
    with pytest.raises(timed.TimedError, match="disagrees"):
        timed.parse_arrival("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Path delay from waveforms
# ----------------------------------------------------------------------

CORNER = timed.corner_of(EBUFN, "models.lib", "tt")


def ramp(time, start, width, rising):
    share = np.clip((time - start) / width, 0.0, 1.0)
    return 1.8 * (share if rising else 1.0 - share)


def wave(out_start, out_rising=True, glitch=False):
    time = np.linspace(0.0, 2.0, 20001)
    out = ramp(time, out_start, 0.1, out_rising)
    if glitch:
        out = out + 1.2 * np.exp(-((time - 1.5) / 0.02) ** 2) * (1 if not out_rising else -1)
    return {"time": time, "v(din)": ramp(time, 0.1, 0.1, True), "v(dout)": out}


@pytest.mark.parametrize("rising", [True, False])
def test_delay_of_straight_ramps(rising):
    delay, edge = timed.path_delay(wave(0.4, rising), "rise", CORNER)
    assert delay == pytest.approx(0.3, abs=1e-6)
    assert edge == ("rise" if rising else "fall")


def test_output_crossing_twice_fails():
    with pytest.raises(timed.TimedError, match="3 times"):
        timed.path_delay(wave(0.4, glitch=True), "rise", CORNER)


def test_output_before_input_fails():
    with pytest.raises(timed.TimedError, match="before the input"):
        timed.path_delay(wave(0.0), "rise", CORNER)


def test_input_without_crossing_fails():
    still = wave(0.4)
    still["v(din)"] = np.zeros_like(still["time"])
    with pytest.raises(timed.TimedError, match="0 times"):
        timed.path_delay(still, "rise", CORNER)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_path_limit(sign):
    assert timed.path_within(0.2 * (1 + sign * 0.0999), 0.2)
    assert not timed.path_within(0.2 * (1 + sign * 0.1001), 0.2)


def test_path_error_of_no_delay_fails():
    with pytest.raises(timed.TimedError, match="not positive"):
        timed.path_error_pct(0.1, 0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_entry_limit_in_percent_and_in_ps(sign):
    # 5% of 0.2 ns is 10 ps, above the 2 ps floor
    assert timed.entry_within(0.2 + sign * 0.00999, 0.2)
    assert not timed.entry_within(0.2 + sign * 0.01001, 0.2)
    # 5% of 0.02 ns is 1 ps, below the 2 ps floor
    assert timed.entry_within(0.02 + sign * 0.00199, 0.02)
    assert not timed.entry_within(0.02 + sign * 0.00201, 0.02)


# ----------------------------------------------------------------------
# Second deck of a table entry
# ----------------------------------------------------------------------

ENABLE_RISE = timed.Entry("ebufn_2", "Z", "TE_B", "three_state_enable", "rise", "fall",
                          (("A", True),))
MEASURED = "t_in = 2.5e-11\nt_out = 9.0e-11\nt_first = 7.0e-11\nt_second = 1.1e-10\nv_end = 1.8\n"


def test_measures_read():
    measures = timed.parse_measures(MEASURED, 1)
    delay, transition = timed.entry_figures(measures[0], ENABLE_RISE, CORNER)
    assert delay == pytest.approx(0.065)
    assert transition == pytest.approx(0.04)


def test_measures_of_two_points_read_in_order():
    second = MEASURED.replace("9.0e-11", "1.2e-10").replace("1.1e-10", "1.3e-10")
    first, other = timed.parse_measures(MEASURED + second, 2)
    assert (first["t_out"], other["t_out"]) == (9.0e-11, 1.2e-10)
    assert (first["t_second"], other["t_second"]) == (1.1e-10, 1.3e-10)


@pytest.mark.parametrize("text, message", [
    (MEASURED.replace("t_out = 9.0e-11\n", ""), "0 values of t_out"),
    (MEASURED + "t_out = 9.1e-11\n", "2 values of t_out"),
    (MEASURED.replace("9.0e-11", "failed"), "t_out that is no number"),
], ids=["missing", "twice", "garbled"])
def test_garbled_measures_fail(text, message):
    with pytest.raises(timed.TimedError, match=message):
        timed.parse_measures(text, 1)


@pytest.mark.parametrize("edge, end", [("rise", 0.9 * 1.8 - 0.01), ("fall", 0.1 * 1.8 + 0.01)])
def test_output_short_of_rail_fails(edge, end):
    entry = timed.Entry("ebufn_2", "Z", "A", "combinational", edge, edge, (("TE_B", False),))
    measures = timed.parse_measures(MEASURED.replace("v_end = 1.8", f"v_end = {end}"), 1)
    with pytest.raises(timed.TimedError, match="short of the"):
        timed.entry_figures(measures[0], entry, CORNER)


def test_slew_thresholds_out_of_order_fail():
    measures = timed.parse_measures(MEASURED.replace("t_second = 1.1e-10", "t_second = 6.0e-11"),
                                    1)
    with pytest.raises(timed.TimedError, match="out of order"):
        timed.entry_figures(measures[0], ENABLE_RISE, CORNER)


def test_index_below_output_capacitance_fails(tmp_path):
    with pytest.raises(timed.TimedError, match="lies below"):
        timed.spice_entries(ENABLE_RISE, [(0.01, 0.005), (0.01, 0.0044)], 0.0045, CORNER,
                            "cell.spice", tmp_path)


def test_entry_deck_loads_index_less_capacitance(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z\n.ends\n")
    text = timed.entry_deck(ENABLE_RISE, [(0.01, 0.0014), (0.06, 0.02)], CORNER, netlist)
    assert "CLOAD z 0 {cl}" in text
    assert "alterparam cl=0.0014p" in text and "alterparam cl=0.02p" in text
    assert "alterparam full=0.0166666667n" in text and "alterparam full=0.1n" in text
    assert ".ic v(z)=0" in text
    assert "VIN te_b 0 PWL(0 {vdd} {t0} {vdd} {t0+full} 0)" in text
    assert "XDUT vpwr te_b 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_2" in text
    assert text.count("meas tran t_out when v(z)=0.9 rise=last") == 2
    assert text.count("meas tran t_first when v(z)=0.36 rise=last") == 2


def test_entry_deck_with_header_and_settle_times(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    text = timed.entry_deck(ENABLE_RISE, [(0.01, 0.0014), (0.06, 0.02)], CORNER, netlist,
                            header, settles=[1.5, 4.0])
    assert f'.include "{header}"' in text and ".lib" not in text and ".temp" not in text
    assert "tran 0.000166667n 1.53666667n 0 0.000166667n" in text
    assert "tran 0.001n 4.12n 0 0.001n" in text
    plain = timed.entry_deck(ENABLE_RISE, [(0.01, 0.0014)], CORNER, netlist)
    assert '.lib "models.lib" tt\n.temp 25\n' in plain


def test_entry_deck_of_unequal_settle_times_fails(tmp_path):
    with pytest.raises(timed.TimedError, match="1 settle times for 2 points"):
        timed.entry_deck(ENABLE_RISE, [(0.01, 0.0014), (0.06, 0.02)], CORNER, "cell.spice",
                         settles=[1.5])


@pytest.mark.parametrize("settle", [0.0, timed.MAX_SETTLE_NS * 1.001])
def test_settle_time_past_its_bounds_fails(settle):
    with pytest.raises(timed.TimedError, match="settle time"):
        timed.window(0.1, settle)


def test_settle_time_at_its_bound():
    assert timed.window(0.1, timed.MAX_SETTLE_NS) == (0.001, timed.T0_NS + 0.1 +
                                                      timed.MAX_SETTLE_NS)


def test_path_deck_runs_every_case_once(tmp_path):
    netlists = {}
    for cell, ports in (("inv_1", "A VGND VNB VPB VPWR Y"),
                        ("ebufn_2", "A TE_B VGND VNB VPB VPWR Z")):
        netlists[f"sky130_fd_sc_hd__{cell}"] = tmp_path / f"{cell}.spice"
        netlists[f"sky130_fd_sc_hd__{cell}"].write_text(
            f".subckt sky130_fd_sc_hd__{cell} {ports}\n.ends\n")
    path = timed.read_path(CASES / "ebufn_wired.toml")
    text = timed.path_deck(path, [("fall", 0.05), ("rise", 0.5)], CORNER, netlists)
    assert text.count(".include") == 2
    assert "Xu2 n1 0 0 0 vpwr vpwr n2 sky130_fd_sc_hd__ebufn_2" in text
    assert "CWIRE0 n2 0 0.005p" in text
    assert "alterparam start=1.8\nalterparam end=0\nalterparam full=0.0833333333n" in text
    assert "alterparam start=0\nalterparam end=1.8\nalterparam full=0.833333333n" in text
    assert "wrdata wave_001.txt v(din) v(dout)" in text


# ----------------------------------------------------------------------
# Library corner
# ----------------------------------------------------------------------

def test_output_capacitance_of_committed_library():
    inverter = timed.Entry("inv_1", "Y", "A", "combinational", "rise", "fall", ())
    assert timed.output_capacitance(EBUFN, ENABLE_RISE) == pytest.approx(0.004503, abs=1e-9)
    assert timed.output_capacitance(TT / "sky130_fd_sc_hd__inv_1.lib", inverter) == 0.0


def test_output_capacitance_of_missing_library_fails(tmp_path):
    with pytest.raises(timed.TimedError):
        timed.output_capacitance(tmp_path / "none.lib", ENABLE_RISE)


def test_corner_of_committed_library():
    corner = timed.corner_of(EBUFN, "models.lib", "tt")
    assert (corner.vdd, corner.temp, corner.corner) == (1.8, 25.0, "tt_025C_1v80")
    assert timed.level(corner, "rise", "input") == pytest.approx(0.9)
    assert timed.level(corner, "fall", "slew_upper") == pytest.approx(1.44)
    assert stimulus.slew_span(corner, "rise") == pytest.approx(0.6)


def test_held_file_stands_in_for_the_written_one(tmp_path):
    for name in ("a.lib", "b.lib", "held/b.lib", "held/c.lib"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("")
    assert timed.library_files(tmp_path) == [tmp_path / "a.lib", tmp_path / "held" / "b.lib",
                                             tmp_path / "held" / "c.lib"]
    assert EBUFN in LIBS


def test_library_folder_without_files_fails(tmp_path):
    with pytest.raises(timed.TimedError, match="no Liberty file"):
        timed.library_files(tmp_path)


def test_corner_of_derated_slews_fails(tmp_path):
    text = EBUFN.read_text()
    assert "slew_derate_from_library : 1;" in text
    lib = tmp_path / "derated.lib"
    lib.write_text(text.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"))
    with pytest.raises(timed.TimedError, match="slew derate"):
        timed.corner_of(lib, "models.lib", "tt")


def test_corner_of_missing_library_fails(tmp_path):
    with pytest.raises(timed.TimedError):
        timed.corner_of(tmp_path / "none.lib", "models.lib", "tt")


# ----------------------------------------------------------------------
# Against ngspice, on the committed library
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    from coxtalk.extract import extract_cell

    folder = tmp_path_factory.mktemp("extracted")
    return {f"sky130_fd_sc_hd__{cell}": extract_cell(cell, folder) for cell in ("inv_1", "ebufn_2")}


@pytest.fixture(scope="module")
def condition():
    return timed.corner_of(EBUFN, Kit("sky130hd").models, "tt")


CASES_RUN = [(edge, transition) for edge in ("fall", "rise") for transition in (0.05, 0.5)]


@pytest.fixture(scope="module")
def spice_runs(netlists, condition, tmp_path_factory):
    """Each path's cases in one ngspice run."""
    folder = tmp_path_factory.mktemp("spice")
    return {path_file.stem: timed.spice_delays(timed.read_path(path_file), CASES_RUN, condition,
                                               netlists, folder / path_file.stem)
            for path_file in PATHS}


@pytest.mark.parametrize("edge, transition", CASES_RUN)
@pytest.mark.parametrize("path_file", PATHS, ids=[path.stem for path in PATHS])
def test_timed_path_against_ngspice(path_file, edge, transition, spice_runs, tmp_path):
    path = timed.read_path(path_file)
    sta, sta_edge = timed.sta_arrival(path, LIBS, edge, transition, tmp_path / "sta")
    spice, spice_edge = spice_runs[path_file.stem][(edge, transition)]
    assert sta_edge == spice_edge
    error = timed.path_error_pct(sta, spice)
    assert abs(error) <= timed.PATH_PCT, (f"OpenSTA {1000 * sta:.2f} ps, ngspice "
                                          f"{1000 * spice:.2f} ps, {error:+.1f}%")


ENTRIES = [timed.Entry("ebufn_2", "Z", "A", "combinational", "rise", "rise", (("TE_B", False),)),
           timed.Entry("ebufn_2", "Z", "A", "combinational", "fall", "fall", (("TE_B", False),)),
           ENABLE_RISE,
           timed.Entry("ebufn_2", "Z", "TE_B", "three_state_enable", "fall", "fall",
                       (("A", False),))]


def entry_points(entry):
    """A grid point at the least load, a point off the grid in both axes, and the
    light load of the first timed path at the fastest input."""
    index_1, index_2, _ = own_table(EBUFN, "sky130_fd_sc_hd__ebufn_2", entry.output,
                                    entry.timing_type, f"cell_{entry.edge}", entry.related)
    return [("grid", index_1[1], index_2[0]),
            ("between", 0.5 * (index_1[2] + index_1[3]), 0.5 * (index_2[1] + index_2[2])),
            ("light", index_1[0], 0.005907)]


@pytest.mark.parametrize("entry", ENTRIES,
                         ids=[f"{entry.timing_type}_{entry.edge}" for entry in ENTRIES])
def test_table_entries_against_ngspice(entry, netlists, condition, tmp_path):
    capacitance = timed.output_capacitance(EBUFN, entry)
    assert capacitance > 0
    points = entry_points(entry)
    figures = timed.spice_entries(entry, [(tin, index) for _, tin, index in points], capacitance,
                                  condition, netlists["sky130_fd_sc_hd__ebufn_2"], tmp_path)
    misses = []
    for (name, tin, index), (delay, transition) in zip(points, figures):
        for kind, simulated in ((f"cell_{entry.edge}", delay),
                                (f"{entry.edge}_transition", transition)):
            table = timed.table_value(EBUFN, entry, kind, tin, index)
            if not timed.entry_within(table, simulated):
                misses.append(f"{kind} {name} ({tin:.4g} ns, {index:.4g} pF): table "
                              f"{1000 * table:.1f} ps, ngspice {1000 * simulated:.1f} ps")
    assert not misses, "; ".join(misses)
