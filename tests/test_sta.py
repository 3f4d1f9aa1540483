# ----------------------------------------------------------------------
# test_sta.py  Victim path through OpenSTA and write_path_spice
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from coxtalk.liberty import merge_written
from coxtalk.sta import PathSettings, StaError, parse_report, victim_path

ROOT     = Path(__file__).resolve().parent.parent
CASES    = Path(__file__).parent / "cases" / "sta"
MODELS   = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
SEGMENTS = 20

NETS = {"victim":    ("victim_driver:Y", "victim_receiver:A"),
        "aggressor": ("aggressor_driver:X", "aggressor_receiver:A")}


def coupled_spef(path, segments=SEGMENTS, r=1.25, c=0.4, cc=0.3):
    """Both nets as equal RC segments (ohm, fF), coupled node for node."""
    def nodes(net):
        first, last = NETS[net]
        return [first] + [f"{net}:{index}" for index in range(1, segments)] + [last]

    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "point"', '*DATE "none"', '*VENDOR "coxtalk"',
             '*PROGRAM "coxtalk"', '*VERSION "0.1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"]
    share = [0.5] + [1.0] * (segments - 1) + [0.5]
    for net, other in (("victim", "aggressor"), ("aggressor", "victim")):
        own, facing = nodes(net), nodes(other)
        caps = [f"{node} {c * part:.6f}" for node, part in zip(own, share)]
        caps += [f"{near} {far} {cc * part:.6f}" for near, far, part in zip(own, facing, share)]
        lines += ["", f"*D_NET {net} {segments * (c + cc):.6f}", "*CONN",
                  f"*I {own[0]} O", f"*I {own[-1]} I", "*CAP"]
        lines += [f"{index} {text}" for index, text in enumerate(caps, start=1)]
        lines += ["*RES"]
        lines += [f"{index} {near} {far} {r:.6f}"
                  for index, (near, far) in enumerate(zip(own, own[1:]), start=1)]
        lines += ["*END"]
    path.write_text("\n".join(lines) + "\n")


def settings(edge, folder=Path(".")):
    return PathSettings(liberty=folder / "tt.lib", verilog=CASES / "point.v",
                        spef=folder / "point.spef", top="point",
                        input_port="victim_in", output_port="victim_out",
                        driver="victim_driver", driver_input="A", driver_output="Y",
                        receiver="victim_receiver", receiver_input="A",
                        edge=edge, transition=0.0531, load=0.0024,
                        stub_file=CASES / "stubs.sp", model_file=folder / "models.spice")


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta_inputs")
    libs = sorted(str(path) for path in (ROOT / "lib" / "tt_025C_1v80").glob("*.lib"))
    (folder / "tt.lib").write_text(merge_written(libs, "coxtalk_tt_025C_1v80"))
    (folder / "models.spice").write_text(f'.lib "{MODELS}" tt\n')
    coupled_spef(folder / "point.spef")
    return folder


# ----------------------------------------------------------------------
# OpenSTA run
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_victim_path_through_opensta(inputs, tmp_path, edge):
    report = victim_path(settings(edge, inputs), tmp_path)

    assert 0 <= report.driver_arrival < report.receiver_arrival
    assert report.driver_edge == {"fall": "rise", "rise": "fall"}[edge]
    parsed = parse_report(report.log.read_text(), settings(edge))
    assert report.wire_delay == parsed["rows"]["victim_receiver/A"]["delay"] > 0
    assert report.receiver_arrival == pytest.approx(
        report.driver_arrival + report.driver_delay + report.wire_delay, abs=2e-5)

    c2, rpi, c1 = report.pi_model
    assert c2 > 0 and rpi > 0 and c1 > 0
    assert 0 < report.ceff <= c2 + c1 + 1e-5

    # deck with the victim parasitics and stub cells
    assert report.deck == tmp_path / "victim_1.sp"
    deck = report.deck.read_text()
    assert "* Net victim\n" in deck
    assert f"R{SEGMENTS} victim:{SEGMENTS - 1} victim_receiver/A " in deck
    assert re.search(r"^xvictim_driver .* sky130_fd_sc_hd__nand3_1$", deck, re.M)
    assert re.search(r"^xvictim_receiver .* sky130_fd_sc_hd__inv_1$", deck, re.M)
    stubs = (tmp_path / "victim_1.subckt").read_text()
    assert ".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y" in stubs


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(StaError, match=r"not on PATH.*sta\.log"):
        victim_path(settings("fall", tmp_path), tmp_path / "run")


# ----------------------------------------------------------------------
# Canned logs
# ----------------------------------------------------------------------

FALL = (CASES / "victim_fall.txt").read_text()
RECEIVER_ROW = next(line for line in FALL.splitlines() if "victim_receiver/A (" in line)


def faulty(kind):
    if kind == "empty":
        return ""
    if kind == "warning":
        return FALL.replace("coxtalk section report_checks\n", "coxtalk section report_checks\n"
                            "Warning 1140: tt.lib line 1, library already exists.\n")
    if kind == "unparsed":
        return FALL.replace("Arc type: combinational\n", "Arc type: combinational\nsurprise\n")
    if kind == "no receiver row":
        return FALL.replace(RECEIVER_ROW + "\n", "")
    if kind in ("nan", "inf"):
        return FALL.replace(RECEIVER_ROW, RECEIVER_ROW.replace("0.00024", kind))
    if kind == "truncated":
        return FALL[:FALL.index("coxtalk section report_dcalc")]
    raise ValueError(kind)


@pytest.mark.parametrize("kind, message", [
    ("empty",           "sta printed nothing"),
    ("warning",         "sta reported a problem: 'Warning 1140"),
    ("unparsed",        "unrecognised line in the report_dcalc section: 'surprise'"),
    ("no receiver row", "no row for the receiver input victim_receiver/A"),
    ("nan",             "number nan is not finite"),
    ("inf",             "number inf is not finite"),
    ("truncated",       "no report_dcalc, write_path_spice section"),
])
def test_faulty_log_fails(kind, message):
    with pytest.raises(StaError, match=re.escape(message)):
        parse_report(faulty(kind), settings("fall"))


def test_canned_fall_log_reads():
    parsed = parse_report(FALL, settings("fall"))
    assert parsed["wire_delay"] == 0.00024 and parsed["driver_delay"] == 0.17451
    assert parsed["receiver_arrival"] == 0.17474 and parsed["driver_edge"] == "rise"


@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("swapped", [False, True])
def test_arc_of_the_path_edge_is_chosen(edge, swapped):
    text = (CASES / f"victim_{edge}.txt").read_text()
    title = {"fall": "A v -> Y ^", "rise": "A ^ -> Y v"}[edge]
    start = text.index(title + "\n")
    pi = re.compile(r"Pi model .*")
    text = text[:start] + pi.sub("Pi model C2=0.00100 Rpi=0.02000 C1=0.01000, Ceff=0.01050",
                                 text[start:], count=1)
    if swapped:
        first = text.index("A ^ -> Y v\n")
        second = text.index("A v -> Y ^\n")
        end = text.index("coxtalk section write_path_spice")
        text = text[:first] + text[second:end] + text[first:second] + text[end:]
        assert text.index("A v -> Y ^") < text.index("A ^ -> Y v")

    parsed = parse_report(text, settings(edge))
    assert parsed["ceff"] == 0.01050
    assert parsed["pi_model"] == (0.00100, 0.02000, 0.01000)
