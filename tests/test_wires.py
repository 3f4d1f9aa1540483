# ----------------------------------------------------------------------
# test_wires.py  Per-um parameters of the coupled wire pair
# ----------------------------------------------------------------------

import math
import re
import subprocess
import tomllib
from pathlib import Path
from string import Template

import pytest

from coxtalk.kit import CORNERS, Kit, KitError
from coxtalk.wires import (LEF_LIMIT_PCT, LEVELS, WireError, build_table, check_trends,
                           evaluate, inductance, lef_difference_pct, lef_misses, magic_variant,
                           main, metal_resistor, parse_pair, per_um, plan_level, read_lef,
                           read_magic_tech, read_table, run_pair, snap, write_table)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "wires"
KIT = Kit()
TT = "tt_025C_1v80"
MU0_EPS0 = 1.25663706212e-6 * 8.8541878128e-12
EPS0 = 8.8541878128e-12

# Magic technology file, nominal variant: area cap (aF/um^2), fringe (aF/um),
# height (um), width (um)
TECH = {"met1": (25.78, 40.57, 1.3761, 0.14), "met3": (12.37, 40.99, 2.7861, 0.30),
        "met5": (6.32, 38.85, 5.3711, 1.60)}


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    """The tt table from a fresh Magic run."""
    runs = tmp_path_factory.mktemp("wires")
    built, count, _ = build_table(TT, KIT, runs, workers=8)
    assert count == sum(len(level.multiples) for level in LEVELS)
    return built


def lone_pair(tmp_path, layer, spacing):
    tech = read_magic_tech(KIT.magic_tech, "")
    width = TECH[layer][3]
    caps, _ = run_pair(KIT, layer, width, spacing, "", tmp_path, 17.0, tech.sidehalo)
    return caps


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def test_corners_follow_the_locked_limits():
    limits = tomllib.loads((ROOT / "signoff" / "coxtalk.limits.toml").read_text())
    for corner in limits["corner"]:
        ours = CORNERS[corner["name"]]
        assert ours["temp"] == corner["temp"] and ours["vdd"] == corner["vdd"]
        assert ours["res"] == corner.get("res", "typical")
        assert ours["cap"] == corner.get("cap", "typical")


def test_magic_variants():
    assert magic_variant("typical", "typical") == ""
    assert magic_variant("high", "high") == "hrhc"
    assert magic_variant("low", "low") == "lrlc"
    assert magic_variant("high", "low") == "hrlc"
    with pytest.raises(WireError, match="no Magic extraction variant"):
        magic_variant("typical", "high")


def test_made_up_kit_fails(capsys):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")
    assert main([TT, "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Technology LEF
# ----------------------------------------------------------------------

def test_kit_lef_met1():
    grid, met1 = read_lef(KIT.techlef, "met1")
    assert grid == 0.005
    assert met1.width_um == 0.14 and met1.rpersq == 0.125
    assert met1.min_spacing(0.14, 400.0) == 0.14


def test_spacing_table_rows_and_columns():
    _, met1 = read_lef(CASES / "two_layers.lef", "met1")
    assert met1.min_spacing(0.14, 20.0) == 0.14
    assert met1.min_spacing(0.14, 400.0) == 0.15
    assert met1.min_spacing(3.2, 20.0) == 0.28
    assert met1.min_spacing(3.2, 400.0) == 0.3


def test_spacing_table_boundaries():
    _, met1 = read_lef(CASES / "two_layers.lef", "met1")
    assert met1.min_spacing(3.0, 50.0) == 0.14
    assert met1.min_spacing(3.005, 50.0) == 0.28
    assert met1.min_spacing(3.005, 50.005) == 0.3


def test_longest_drawn_run_sets_the_minimum():
    grid, met1 = read_lef(CASES / "two_layers.lef", "met1")
    minimum, planned = plan_level(LEVELS[0], grid, met1)
    assert minimum == 0.15 and planned[0] == (1.0, 0.15, 0.15)


@pytest.mark.parametrize("case, layer, width, rpersq", [
    ("interleaved.lef", "met1", 0.14, 0.125),
    ("nondefault_rule.lef", "met3", 0.3, 0.047),
    ("quoted_property.lef", "met1", 0.14, 0.125),
])
def test_other_blocks_are_not_read_as_the_layer(case, layer, width, rpersq):
    _, found = read_lef(CASES / case, layer)
    assert (found.width_um, found.rpersq) == (width, rpersq)


def test_commented_spacing_is_not_read():
    with pytest.raises(WireError, match="LAYER met1 has no SPACINGTABLE"):
        read_lef(CASES / "no_spacingtable.lef", "met1")


@pytest.mark.parametrize("case, layer, message", [
    ("two_layers.lef", "met3", "no LAYER met3"),
    ("twice.lef", "met5", "LAYER met5 is defined twice"),
    ("falling_widths.lef", "met1", "widths 3 0 do not rise from 0"),
    ("unterminated.lef", "met1", "runs past END met1"),
    ("no_rpersq.lef", "met1", "has no RESISTANCE RPERSQ"),
    ("garbled_width.lef", "met1", "'0.l4' is not a number"),
    ("zero_spacing.lef", "met1", "SPACINGTABLE: spacings must be positive"),
    ("negative_spacing.lef", "met1", "SPACINGTABLE: spacings must be positive"),
    ("absent.lef", "met1", "not found"),
])
def test_bad_lef_fails(case, layer, message):
    with pytest.raises(WireError, match=message):
        read_lef(CASES / case, layer)


def test_layer_not_a_routing_metal_fails(tmp_path):
    level = LEVELS[0].__class__("local", 20.0, "poly", (1.0,))
    with pytest.raises(WireError, match="'poly' is not a routing metal"):
        build_table(TT, KIT, tmp_path, levels=(level,))


# ----------------------------------------------------------------------
# Spacing on the manufacturing grid
# ----------------------------------------------------------------------

@pytest.mark.parametrize("requested, snapped", [
    (0.1599, 0.16), (0.1601, 0.16), (1.15 * 0.14, 0.16), (0.1624, 0.16), (0.1625, 0.165),
    (1.3 * 0.14, 0.18), (2.6 * 0.14, 0.365),
])
def test_snap(requested, snapped):
    assert snap(requested, 0.005) == snapped


@pytest.mark.parametrize("requested", [0.1599, 0.1601])
def test_snapped_spacing_is_stored(tmp_path, requested):
    built, count, _ = build_table(TT, KIT, tmp_path / "runs", levels=(LEVELS[0],),
                                  spacings={"local": [requested]})
    assert count == 1
    entry = built.level("met1").spacings[0]
    assert entry.spacing_um == 0.16 and entry.requested_um == requested
    assert (tmp_path / "runs" / TT / "met1_s0.16").is_dir()

    write_table(built, tmp_path / "table.toml")
    again = read_table(tmp_path / "table.toml").level("local")
    assert again.at(0.16).spacing_um == 0.16
    with pytest.raises(WireError, match="no spacing 0.1599 um"):
        again.at(0.1599)


def test_spacings_of_an_unknown_level_fail(tmp_path):
    with pytest.raises(WireError, match="spacings given for met1, which is not a level"):
        build_table(TT, KIT, tmp_path, levels=(LEVELS[0],), spacings={"met1": [0.14]})


def test_corners_order_resistance_and_ground_capacitance(tmp_path):
    minimum = {"local": [0.14], "intermediate": [0.3], "global": [1.6]}
    built = {corner: build_table(corner, KIT, tmp_path / corner, workers=3, spacings=minimum)[0]
             for corner in CORNERS}
    tt, ss, ff = built[TT], built["ss_100C_1v60"], built["ff_n40C_1v95"]
    for name in ("met1", "met3", "met5"):
        assert ss.level(name).r > tt.level(name).r > ff.level(name).r
        assert ss.level(name).spacings[0].cg > tt.level(name).spacings[0].cg > ff.level(name).spacings[0].cg

    # met1 at ss: 0.139 ohm/sq over 0.14 - 0.0175 - 0.039 um, 70 C above tnom
    assert ss.level("met1").r == pytest.approx(0.139 / 0.0835 * (1 + 3.179e-3 * 70 + 3.094e-7 * 4900),
                                               rel=1e-9)
    # epsr from the variants' met1 area capacitance, 35.7 and 20.2 aF/um^2
    assert ss.level("met1").epsr == pytest.approx(35.7e-6 * 1.3761e-6 / EPS0, rel=1e-9)
    assert ff.level("met1").epsr == pytest.approx(20.2e-6 * 1.3761e-6 / EPS0, rel=1e-9)
    assert ss.style == "ngspice(hrhc)" and ff.style == "ngspice(lrlc)"


def test_spacing_under_minimum_fails():
    grid, met1 = read_lef(KIT.techlef, "met1")
    for requested in (0.13, 0.1399):
        with pytest.raises(WireError, match="under the minimum 0.14 um"):
            plan_level(LEVELS[0], grid, met1, [requested])
    minimum, planned = plan_level(LEVELS[0], grid, met1, [0.14])
    assert minimum == 0.14 and planned == [(1.0, 0.14, 0.14)]


def test_two_spacings_on_one_grid_point_fail():
    grid, met1 = read_lef(KIT.techlef, "met1")
    with pytest.raises(WireError, match="two requested spacings snap to 0.16 um"):
        plan_level(LEVELS[0], grid, met1, [0.1599, 0.1601])


# ----------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------

def test_resistance_of_case_model_by_hand():
    # dw = 0.01/2 + 0.03/2 = 0.02 um a side, so 0.14 um narrows to 0.10 um
    resistor = metal_resistor(CASES / "models.spice", "sky130_fd_pr__res_generic_m1")
    assert resistor.dw_m == pytest.approx(2e-8)
    expected = 0.2 / 0.10 * (1 + 2e-3 * 50 + 1e-6 * 50 ** 2)
    assert resistor.ohm_per_um(0.14, 80.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("case, rsh", [("comment_in_param.spice", 0.125), ("spaced_sum.spice", 0.125)])
def test_parameter_files_read_as_ngspice_does(case, rsh):
    resistor = metal_resistor(CASES / case, "sky130_fd_pr__res_generic_m1")
    assert resistor.rsh == pytest.approx(rsh, rel=1e-12)


@pytest.mark.parametrize("model, message", [
    ("sky130_fd_pr__res_generic_m3", "has no tc1r or tc1"),
    ("sky130_fd_pr__res_generic_m5", "parameter rm5 .* is not defined"),
    ("sky130_fd_pr__res_generic_m2", "of type c, not r"),
    ("sky130_fd_pr__res_generic_m4", "no .model sky130_fd_pr__res_generic_m4"),
])
def test_bad_resistor_model_fails(model, message):
    with pytest.raises(WireError, match=message):
        metal_resistor(CASES / "models.spice", model)


def test_parameter_expressions():
    params = {"a": "2u", "b": "{a*3}", "c": "'b+1e-6'"}
    assert evaluate('{"-a/2-b"}', params) == pytest.approx(-7e-6)
    assert evaluate("c", params) == pytest.approx(7e-6)
    for garbled in ("a**2", "f(a)", "a +", "1/0", "True"):
        with pytest.raises(WireError):
            evaluate(garbled, params)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_met1_resistance_against_ngspice(tmp_path, corner):
    condition = CORNERS[corner]
    models = KIT.rc_models(condition["res"], condition["cap"])
    resistor = metal_resistor(models, "sky130_fd_pr__res_generic_m1")
    deck = Template((CASES / "metal_resistor.sp").read_text()).substitute(
        models=models, temp=condition["temp"], model="sky130_fd_pr__res_generic_m1", width=0.14)
    (tmp_path / "r.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=300)
    match = re.search(r"^ohm\s*=\s*(\S+)", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    assert resistor.ohm_per_um(0.14, condition["temp"]) == pytest.approx(
        float(match[1]) / 100.0, rel=1e-4)


def pending_lef_rows():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {match[1]: row for row in rows if (match := re.match(r"^wires:lef_resistance:(\S+)\s", row))}


def lef_cases():
    listed = pending_lef_rows()
    return [pytest.param(level.layer, marks=pytest.mark.xfail(strict=True, reason=listed[level.layer]))
            if level.layer in listed else level.layer for level in LEVELS]


@pytest.mark.parametrize("layer", lef_cases())
def test_resistance_against_lef_rpersq(layer):
    grid, lef = read_lef(KIT.techlef, layer)
    models = KIT.rc_models("typical", "typical")
    model = metal_resistor(models, f"sky130_fd_pr__res_generic_m{layer[-1]}")
    difference = lef_difference_pct(model.ohm_per_um(lef.width_um, 25.0), lef.rpersq / lef.width_um)
    assert abs(difference) <= LEF_LIMIT_PCT


def test_lef_misses_limit_and_corner(table):
    misses = dict(lef_misses(table))
    assert set(misses) == set(pending_lef_rows())
    level = table.level("met3")
    saved = level.r_lef
    try:
        level.r_lef = level.r * 1.0999
        assert "met3" not in dict(lef_misses(table))
        level.r_lef = level.r * 1.1001
        assert "met3" in dict(lef_misses(table))
        level.r_lef = level.r * 0.8999
        assert "met3" in dict(lef_misses(table))
    finally:
        level.r_lef = saved
    table.res = "high"
    try:
        assert lef_misses(table) == []
    finally:
        table.res = "typical"


# ----------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------

def test_lone_wire_cg_against_tech_terms(tmp_path):
    # met5 at 20 times its minimum lies past Magic's sidehalo, so no neighbour
    area, fringe, _, width = TECH["met5"]
    caps = lone_pair(tmp_path / "met5", "met5", 32.0)
    hand = (area * width * 100 + fringe * 2 * (100 + width)) * 1e-18
    assert caps[100.0][2] == 0.0
    assert caps[100.0][0] == pytest.approx(hand, rel=1e-3)

    # met1 at 20 times its minimum still shields part of the fringe
    area, fringe, _, width = TECH["met1"]
    caps = lone_pair(tmp_path / "met1", "met1", 2.8)
    hand = (area * width * 100 + fringe * 2 * (100 + width)) * 1e-18
    cg, _, cc = caps[100.0]
    assert cg == pytest.approx(hand, rel=0.25)
    assert cg + cc == pytest.approx(hand, rel=0.05)


def test_met1_cc_against_sidewall_term(table):
    # sidewall 44 aF/um over the spacing plus an offset of 0.25 um
    assert table.level("met1").at(0.14).cc == pytest.approx(44 / (0.14 + 0.25) * 1e-18, rel=1e-3)


def test_per_um_values_hold_at_400_um(table):
    for level in table.levels:
        for entry in level.spacings:
            assert entry.cg_move_pct < 1.0 and entry.cc_move_pct < 1.0


def caps_with_move(cg_factor=1.0, cc_factor=1.0):
    """Lengths 100, 200, 400 um at 50 and 100 aF/um, the last part scaled."""
    caps = {}
    for length in (100.0, 200.0):
        caps[length] = (50e-18 * length, 50e-18 * length, 100e-18 * length)
    caps[400.0] = (caps[200.0][0] + 200 * 50e-18 * cg_factor, caps[200.0][0] + 200 * 50e-18 * cg_factor,
                   caps[200.0][2] + 200 * 100e-18 * cc_factor)
    return caps


def test_per_um_move_limit():
    cg, cc, cg_move, cc_move = per_um(caps_with_move(1.0099, 0.9901))
    assert cg == pytest.approx(50e-18) and cc == pytest.approx(100e-18)
    assert cg_move == pytest.approx(0.99) and cc_move == pytest.approx(0.99)
    for factors in ((1.0101, 1.0), (1.0, 0.9899), (0.9899, 1.0)):
        with pytest.raises(WireError, match="moved by 1.01%"):
            per_um(caps_with_move(*factors))


def test_per_um_from_zero_fails():
    caps = caps_with_move()
    caps[100.0] = caps[100.0][:2] + (caps[200.0][2],)
    with pytest.raises(WireError, match="Cc per um moved by inf%"):
        per_um(caps)


def test_pair_netlist_case():
    caps = parse_pair(CASES / "pair.spice", (100.0, 200.0, 400.0), 0.14, 8.0)
    assert caps[200.0] == pytest.approx((9.21941e-15, 9.21941e-15, 22.5641e-15))


@pytest.mark.parametrize("case, spacing, message", [
    ("no_capacitor.spice", 0.14, "Magic wrote no capacitor"),
    ("no_coupling.spice", 0.14, "no coupling capacitor between A200 and B200"),
    ("asymmetric.spice", 0.14, "pair of 200 um is not symmetric"),
    ("stray.spice", 0.14, "unexpected capacitor between A100 and A200"),
    ("garbled_value.spice", 0.14, "'22.56x1f' is not a number"),
    ("absent.spice", 0.14, "Magic wrote no netlist"),
])
def test_bad_pair_netlist_fails(case, spacing, message):
    with pytest.raises(WireError, match=message):
        parse_pair(CASES / case, (100.0, 200.0, 400.0), spacing, 8.0)


@pytest.mark.parametrize("factor, symmetric", [(1 + 0.99e-4, True), (1 + 1.01e-4, False)])
def test_symmetry_limit(tmp_path, factor, symmetric):
    text = (CASES / "pair.spice").read_text()
    netlist = tmp_path / "pair.spice"
    netlist.write_text(text.replace("B200 VSUBS 9.21941f", f"B200 VSUBS {9.21941 * factor:.9f}f"))
    if symmetric:
        parse_pair(netlist, (100.0, 200.0, 400.0), 0.14, 8.0)
    else:
        with pytest.raises(WireError, match="not symmetric"):
            parse_pair(netlist, (100.0, 200.0, 400.0), 0.14, 8.0)


def test_missing_coupling_at_the_sidehalo_fails():
    with pytest.raises(WireError, match="inside Magic's sidehalo of 8 um"):
        parse_pair(CASES / "no_coupling.spice", (100.0, 200.0, 400.0), 8.0, 8.0)
    caps = parse_pair(CASES / "no_coupling.spice", (100.0, 200.0, 400.0), 8.005, 8.0)
    assert caps[200.0][2] == 0.0


def test_coupling_past_sidehalo_is_zero():
    caps = parse_pair(CASES / "no_coupling.spice", (100.0, 200.0, 400.0), 9.0, 8.0)
    assert caps[200.0][2] == 0.0 and caps[100.0][2] > 0


def test_unknown_style_variant_fails(tmp_path):
    with pytest.raises(WireError, match="has no variant \\(bogus\\)"):
        read_magic_tech(KIT.magic_tech, "bogus")
    with pytest.raises(WireError, match="style ngspice\\(\\), not ngspice\\(bogus\\)"):
        run_pair(KIT, "met1", 0.14, 0.14, "bogus", tmp_path, 17.0, 8.0)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(WireError, match="magic not found"):
        run_pair(KIT, "met1", 0.14, 0.14, "", tmp_path, 17.0, 8.0)


# ----------------------------------------------------------------------
# Trends with spacing
# ----------------------------------------------------------------------

NEAR, MIDDLE, FAR = (0.14, 46e-18, 113e-18), (0.28, 48e-18, 83e-18), (0.56, 51e-18, 54e-18)


@pytest.mark.parametrize("order", [(NEAR, MIDDLE, FAR), (FAR, MIDDLE, NEAR), (MIDDLE, FAR, NEAR)])
def test_trends_hold_in_any_order(order):
    check_trends(list(order))


@pytest.mark.parametrize("entries, message", [
    ([NEAR, (0.28, 48e-18, 113e-18), FAR], "Cc does not fall from 0.14 to 0.28"),
    ([FAR, (0.28, 48e-18, 113e-18), NEAR], "Cc does not fall from 0.14 to 0.28"),
    ([NEAR, (0.28, 46e-18, 83e-18), FAR], "Cg does not rise from 0.14 to 0.28"),
    ([FAR, (0.28, 46e-18, 83e-18), NEAR], "Cg does not rise from 0.14 to 0.28"),
    ([NEAR, MIDDLE, (0.56, 47e-18, 54e-18)], "Cg does not rise from 0.28 to 0.56"),
    ([(0.56, 47e-18, 54e-18), MIDDLE, NEAR], "Cg does not rise from 0.28 to 0.56"),
    ([NEAR, NEAR], "appears twice"),
])
def test_broken_trends_fail(entries, message):
    with pytest.raises(WireError, match=message):
        check_trends(entries)


def test_kit_trends(table):
    for level in table.levels:
        check_trends([(entry.spacing_um, entry.cg, entry.cc) for entry in level.spacings])


# ----------------------------------------------------------------------
# Inductance
# ----------------------------------------------------------------------

def test_mode_lc_products(table):
    for level in table.levels:
        area, _, height, _ = TECH[level.layer]
        epsr = area * 1e-6 * height * 1e-6 / EPS0
        assert level.epsr == pytest.approx(epsr, rel=1e-9)
        light = MU0_EPS0 * epsr * 1e-12          # per-um units
        for entry in level.spacings:
            assert (entry.l + entry.m) * entry.cg == pytest.approx(light, rel=1e-8)
            assert (entry.l - entry.m) * (entry.cg + 2 * entry.cc) == pytest.approx(light, rel=1e-8)
    assert table.level("met5").epsr == pytest.approx(3.8, abs=0.05)


def test_met5_inductance_against_strip(tmp_path):
    _, _, height, width = TECH["met5"]
    caps = lone_pair(tmp_path, "met5", 32.0)
    cg, cc, _, _ = per_um(caps)
    l, m = inductance(cg, cc, read_magic_tech(KIT.magic_tech, "").epsr("allm5"))
    strip = 2e-7 * math.log(8 * height / width + width / (4 * height)) * 1e-6
    assert m == 0.0
    assert l == pytest.approx(strip, rel=0.40)


def test_inductance_bad_input_fails():
    for cg, cc, epsr in ((0.0, 1e-17, 4.0), (1e-17, -1e-18, 4.0), (1e-17, 1e-17, 0.0)):
        with pytest.raises(WireError, match="inductance needs"):
            inductance(cg, cc, epsr)


# ----------------------------------------------------------------------
# Table file and datasheet page
# ----------------------------------------------------------------------

def test_table_round_trip(table, tmp_path):
    write_table(table, tmp_path / "tt.toml")
    again = read_table(tmp_path / "tt.toml")
    for level in table.levels:
        for entry in level.spacings:
            other = again.level(level.name).at(entry.spacing_um)
            assert other.cg == pytest.approx(entry.cg, rel=1e-8)
            assert other.l == pytest.approx(entry.l, rel=1e-8)
    assert again.level("met5").r == pytest.approx(table.level("met5").r, rel=1e-8)


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "not found"),
    ("table_garbled.toml", "table_garbled.toml"),
    ("table_negative_r.toml", "not positive"),
    ("table_text_value.toml", "cc_af_per_um is not a number"),
    ("table_level_number.toml", "table has no \\[\\[level\\]\\] tables"),
    ("table_negative_m.toml", "0 <= M < L"),
    ("table_boolean.toml", "epsr is not a number"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(WireError, match=message):
        read_table(CASES / case)


def test_quoted_names_round_trip(tmp_path):
    table = read_table(CASES / "table_one_spacing.toml")
    table.kit = 'sky"130'
    write_table(table, tmp_path / "quoted.toml")
    assert read_table(tmp_path / "quoted.toml").kit == 'sky"130'


def test_datasheet_page_only_at_typical_rc(tmp_path, capsys):
    with pytest.raises(SystemExit):
        main(["ss_100C_1v60", "--doc", str(tmp_path / "ss.md"), "--runs", str(tmp_path)])
    assert "typical wire RC" in capsys.readouterr().err
    assert not (tmp_path / "ss.md").exists()


def test_absent_level_and_multiple_fail():
    table = read_table(CASES / "table_one_spacing.toml")
    with pytest.raises(WireError, match="no level or layer 'met3'"):
        table.level("met3")
    with pytest.raises(WireError, match="no spacing of 2 times"):
        table.level("met1").at_multiple(2.0)


def test_datasheet_page_matches_a_fresh_run(table):
    text = (ROOT / "docs" / "wires.md").read_text()
    assert "python -m coxtalk.wires tt_025C_1v80 --doc docs/wires.md" in text
    rows = re.findall(r"^\| (local|intermediate|global) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| "
                      r"([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|$", text, re.M)
    assert len(rows) == 9
    levels = re.findall(r"^\| (local|intermediate|global) \| ([\d.]+) \| (met\d) \| ([\d.]+) \| "
                        r"([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| "
                        r"([+-][\d.]+)% \|$", text, re.M)
    assert len(levels) == 3
    for name, length, layer, width, minimum, height, epsr, r, r_lef, difference in levels:
        level = table.level(name)
        assert (level.layer, level.length_um, level.width_um) == (layer, float(length), float(width))
        assert (level.min_spacing_um, level.height_um) == (float(minimum), float(height))
        assert (f"{level.epsr:.3f}", f"{level.r:.4g}", f"{level.r_lef:.4g}") == (epsr, r, r_lef)
        assert f"{lef_difference_pct(level.r, level.r_lef):+.1f}" == difference
    for name, multiple, spacing, r, cg, cc, l, m in rows:
        level = table.level(name)
        entry = level.at_multiple(float(multiple))
        assert entry.spacing_um == float(spacing)
        assert f"{level.r:.4g}" == r
        assert (f"{entry.cg * 1e18:.2f}", f"{entry.cc * 1e18:.2f}") == (cg, cc)
        assert (f"{entry.l * 1e12:.4f}", f"{entry.m * 1e12:.4f}") == (l, m)
