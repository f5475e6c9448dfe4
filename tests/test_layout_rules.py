# Own LU.b and wide-metal spacing measurements
import json
import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import check_rules  # noqa: E402

RULES = check_rules.default_rules()
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write(path, shapes):
    """shapes: (layer name, x0, y0, x1, y1) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x0, y0, x1, y1 in shapes:
        layer = layout.layer(*LAYERS[name])
        top.shapes(layer).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def tie(x0, y0, x1, y1, contact=True):
    shapes = [("Activ", x0, y0, x1, y1), ("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]
    if contact:
        shapes.append(("Cont", x0 + 0.07, y0 + 0.07, x0 + 0.23, y0 + 0.23))
    return shapes


# An N+ area with its tie, far from the metal cases, so that LU.b can be judged
BASE = [("Activ", -60.0, -60.0, -59.0, -59.0)] + tie(-62.0, -60.0, -61.0, -59.0)


def findings(tmp_path, shapes):
    return check_rules.run(write(tmp_path / "case.gds", BASE + shapes), "case", RULES)


def test_rule_values_from_kit():
    print("reading the kit's rule values")
    values = check_rules.load_rules(RULES)
    assert values["LU_b"] == 20.0
    assert (values["M1_e"], values["M1_e_w"], values["M1_e_cr"]) == (0.22, 0.3, 1.0)
    assert (values["Mn_e"], values["Mn_e_w"], values["Mn_f"]) == (0.24, 0.39, 0.6)
    assert (values["TM2_bR"], values["TM2_bR_w"], values["TM2_bR_cr"]) == (5.0, 5.0, 50.0)


def test_clean_cell(tmp_path):
    print("a clean cell gives no findings")
    shapes = [("Activ", 0.0, 0.0, 30.0, 1.0)] + tie(-2.0, 0.0, -1.0, 1.0) + tie(31.0, 0.0, 32.0, 1.0)
    shapes += [("Metal1", 0, 5, 0.5, 10), ("Metal1", 0.72, 5, 0.88, 10),   # 0.22 apart
               ("Metal1", 2, 5, 2.16, 10), ("Metal1", 2.36, 5, 2.52, 10),  # narrow pair
               ("Metal1", 4, 5, 4.5, 5.8), ("Metal1", 4.7, 5, 5.2, 5.8),   # run of 0.8 um
               ("Metal2", 0, 20, 12, 40), ("Metal2", 12.6, 20, 24, 40),    # 0.6 apart
               ("TopMetal2", 0, 50, 6, 110), ("TopMetal2", 11, 50, 17, 110)]
    assert findings(tmp_path, shapes) == []


def test_latchup_distance(tmp_path):
    print("a 60 um N+ area with a tie at one end")
    shapes = [("Activ", 0.0, 0.0, 60.0, 1.0)] + tie(-2.0, 0.0, -1.0, 1.0)
    found = findings(tmp_path, shapes)
    assert [name for name, _ in found] == ["LU.b"]
    box = found[0][1]

    # The tie's edge is at -1 um, so the part beyond 19 um is too far
    assert box.left == pytest.approx(19.0, abs=0.3)
    assert box.right == pytest.approx(60.0)


def test_latchup_both_ends_reach(tmp_path):
    print("ties at both ends of a 36 um N+ area")
    shapes = [("Activ", 0.0, 0.0, 36.0, 1.0)] + tie(-2.0, 0.0, -1.0, 1.0) + tie(37.0, 0.0, 38.0, 1.0)
    assert findings(tmp_path, shapes) == []


def test_latchup_tie_without_contact(tmp_path):
    print("a tie without a contact does not count")
    shapes = [("Activ", 0.0, 0.0, 5.0, 1.0)] + tie(-2.0, 0.0, -1.0, 1.0, contact=False)
    found = findings(tmp_path, shapes)
    assert [name for name, _ in found] == ["LU.b"]
    assert found[0][1].left == pytest.approx(0.0)


def test_latchup_inside_nwell_ignored(tmp_path):
    print("N+ inside NWell is not checked")
    shapes = [("Activ", 0.0, 0.0, 60.0, 1.0), ("NWell", -0.5, -0.5, 60.5, 1.5)]
    shapes += tie(-3.0, 0.0, -2.0, 1.0) + [("Activ", 100, 100, 100.5, 100.5)]
    shapes += tie(101.0, 100.0, 102.0, 101.0)
    assert findings(tmp_path, shapes) == []


@pytest.mark.parametrize("space, flagged", [(0.20, True), (0.22, False), (0.30, False)])
def test_metal1_wide_spacing(tmp_path, space, flagged):
    print(f"Metal1 0.35 um line {space} um from a 0.16 um line over 5 um")
    shapes = [("Metal1", 0, 0, 0.35, 5), ("Metal1", 0.35 + space, 0, 0.51 + space, 5)]
    found = findings(tmp_path, shapes)
    if flagged:
        assert [name for name, _ in found] == ["M1.e"]
        assert found[0][1].left == pytest.approx(0.35)
        assert found[0][1].right == pytest.approx(0.35 + space)
    else:
        assert found == []


def test_metal1_narrow_lines_not_wide(tmp_path):
    print("two 0.3 um Metal1 lines 0.2 um apart are not wide")
    assert findings(tmp_path, [("Metal1", 0, 0, 0.3, 5), ("Metal1", 0.5, 0, 0.8, 5)]) == []


def test_metal1_short_run(tmp_path):
    print("wide Metal1 0.2 um apart over runs of 0.9 and 1.1 um")
    assert findings(tmp_path, [("Metal1", 0, 0, 0.5, 0.9), ("Metal1", 0.7, 0, 1.2, 0.9)]) == []
    found = findings(tmp_path, [("Metal1", 0, 0, 0.5, 1.1), ("Metal1", 0.7, 0, 1.2, 1.1)])
    assert [name for name, _ in found] == ["M1.e"]


@pytest.mark.parametrize("metal, rule", [("Metal2", "M2.e"), ("Metal3", "M3.e"),
                                         ("Metal4", "M4.e"), ("Metal5", "M5.e")])
def test_metaln_wide_spacing(tmp_path, metal, rule):
    print(f"{metal} 0.45 um line 0.22 um from a narrow line")
    found = findings(tmp_path, [(metal, 10, 10, 10.45, 15), (metal, 10.67, 10, 10.87, 15)])
    assert [name for name, _ in found] == [rule]
    assert found[0][1].left == pytest.approx(10.45)
    assert findings(tmp_path, [(metal, 10, 10, 10.45, 15), (metal, 10.69, 10, 10.89, 15)]) == []


def test_metaln_very_wide_spacing(tmp_path):
    print("Metal2 12 um wide, 0.5 um from a line over a 20 um run")
    found = findings(tmp_path, [("Metal2", 0, 0, 12, 20), ("Metal2", 12.5, 0, 12.7, 20)])
    assert [name for name, _ in found] == ["M2.f"]
    assert found[0][1].left == pytest.approx(12.0)
    assert findings(tmp_path, [("Metal2", 0, 0, 9, 20), ("Metal2", 9.5, 0, 9.7, 20)]) == []


@pytest.mark.parametrize("space, run, flagged", [(4.0, 60, True), (5.0, 60, False),
                                                 (4.0, 40, False)])
def test_topmetal2_spacing(tmp_path, space, run, flagged):
    print(f"TopMetal2 6 um lines {space} um apart over {run} um")
    shapes = [("TopMetal2", 0, 0, 6, run), ("TopMetal2", 6 + space, 0, 12 + space, run)]
    found = findings(tmp_path, shapes)
    assert [name for name, _ in found] == (["TM2.bR"] if flagged else [])


def test_missing_layout(tmp_path):
    print("a missing GDS fails")
    with pytest.raises(check_rules.RuleError, match="no layout"):
        check_rules.run(str(tmp_path / "absent.gds"), "case", RULES)


def test_garbled_layout(tmp_path):
    print("a garbled GDS fails")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(check_rules.RuleError, match="cannot read"):
        check_rules.run(str(path), "case", RULES)


def test_layout_without_active(tmp_path):
    print("a layout with no Activ cannot be judged for LU.b")
    path = write(tmp_path / "empty.gds", [("Metal1", 0, 0, 1, 1)])
    with pytest.raises(check_rules.RuleError, match="no Activ"):
        check_rules.run(path, "case", RULES)


def test_missing_rule_key(tmp_path):
    print("a rule file without M1_e fails")
    with open(RULES) as handle:
        data = json.load(handle)
    del data["drc_rules"]["M1_e"]
    broken = tmp_path / "rules.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(check_rules.RuleError, match="M1_e is missing"):
        check_rules.load_rules(str(broken))
    with pytest.raises(check_rules.RuleError):
        check_rules.load_rules(str(tmp_path / "absent.json"))


def test_command_exit_status(tmp_path):
    print("the command fails on a finding and passes on a clean cell")
    bad = write(tmp_path / "bad.gds", [("Activ", 0, 0, 60, 1)] + tie(-2, 0, -1, 1))
    good = write(tmp_path / "good.gds", [("Activ", 0, 0, 10, 1)] + tie(-2, 0, -1, 1))
    argv = sys.argv
    try:
        sys.argv = ["check_rules.py", bad, "--top", "case"]
        assert check_rules.main() == 1
        sys.argv = ["check_rules.py", good, "--top", "case"]
        assert check_rules.main() == 0
    finally:
        sys.argv = argv
