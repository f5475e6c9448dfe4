# Gate check of the drawn core
import math
import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import fingers  # noqa: E402
import gatecheck  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
MODELS = gatecheck.kit_path("ngspice", "models", "sg13g2_moslv_parm.lib")
EXTRACT = gatecheck.kit_path("magic", "ihp-sg13g2-extract.tech")

# Known answers with R_sq = 3 ohm/sq and R_c = 15 ohm
M_T = 3 * 2 / (12 * 0.13) + 15 / 2        # per finger, 2 um, one contact at each end
M_U = 3 * 4 / (12 * 0.13) + 15 / 4        # per finger, 4 um, two contacts at each end
M_T_ONE_END = 3 * 2 / (3 * 0.13) + 15 / 1
M_U_PMOS = 20 * 4 / (12 * 0.13) + 15 / 4  # per finger on the PMOS card, R_sq = 20 ohm/sq
PMOS_CARD = "sg13g2_lv_pmos_psp_rf"


def draw_device(layout, cell, fingers_count, width, contacts, skip=()):
    """Fingers on a 0.51 um pitch with poly pads and contacts beyond both ends of Activ."""
    um = lambda value: int(round(value * 1000))  # noqa: E731
    activ = layout.layer(1, 0)
    poly = layout.layer(5, 0)
    cont = layout.layer(6, 0)
    cell.shapes(activ).insert(db.Box(0, 0, um(0.3 + fingers_count * 0.51), um(width)))
    for index in range(fingers_count):
        centre = 0.405 + index * 0.51
        cell.shapes(poly).insert(db.Box(um(centre - 0.065), um(-0.18), um(centre + 0.065),
                                        um(width + 0.18)))
        for side in (1, -1):
            edge = width if side == 1 else 0.0
            far = edge + side * (0.25 + contacts * 0.16 + (contacts - 1) * 0.18 + 0.07)
            near = edge + side * 0.10
            cell.shapes(poly).insert(db.Box(um(centre - 0.15), um(min(near, far)),
                                            um(centre + 0.15), um(max(near, far))))
            if (index, side) in skip:
                continue
            for number in range(contacts):
                start = edge + side * (0.25 + number * 0.34)
                stop = start + side * 0.16
                cell.shapes(cont).insert(db.Box(um(centre - 0.08), um(min(start, stop)),
                                                um(centre + 0.08), um(max(start, stop))))


def write_core(path, skip=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    placed = [("M_T", 2, 2.0, 1, skip), ("M_U", 3, 4.0, 2, ()), ("dummy", 2, 4.0, 1, ())]
    for offset, (name, count, width, contacts, missing) in enumerate(placed):
        cell = layout.create_cell(name)
        draw_device(layout, cell, count, width, contacts, missing)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(offset * 5000, 0)))
    layout.write(str(path))


def check(tmp_path, netlist, skip=(), cards=None):
    gds = tmp_path / "core.gds"
    table = tmp_path / "fingers.csv"
    write_core(gds, skip)
    fingers.write_table(fingers.measure(str(gds), "core", ["M_T", "M_U", "dummy"]), str(table))
    return gatecheck.run(str(gds), str(table), os.path.join(CASES, netlist), "core", MODELS,
                         EXTRACT, cards)


def test_kit_constants():
    print("reading R_sq and R_c from the kit")
    assert gatecheck.gate_sheet_resistance(MODELS) == pytest.approx(3.0)
    assert gatecheck.poly_contact_resistance(EXTRACT) == pytest.approx(15.0)


def test_pmos_card_constant():
    print("reading R_sq of the kit's RF PMOS card")
    assert gatecheck.gate_sheet_resistance(MODELS, PMOS_CARD) == pytest.approx(20.0)
    with pytest.raises(gatecheck.GateError, match="no model nokit_pmos_rf"):
        gatecheck.gate_sheet_resistance(MODELS, "nokit_pmos_rf")


def test_pmos_card_estimates(tmp_path):
    print("M_U on the PMOS card: its estimate holds there and misses on the NMOS card")
    rows = [{"device": "M_U", "fingers": 3, "finger_width_um": 4.0, "length_um": 0.13,
             "contacts_end1": 2, "contacts_end2": 2}]
    assert gatecheck.gate_resistance(rows, 20.0, 15.0)["M_U"] == pytest.approx(M_U_PMOS / 3)
    cards = {"M_U": PMOS_CARD}
    assert check(tmp_path, "gate_estimates_pmos.spice", cards=cards) == []
    findings = check(tmp_path, "gate_estimates_pmos.spice")
    assert len(findings) == 1 and findings[0].startswith("M_U: estimate")
    findings = check(tmp_path, "gate_estimates_good.spice", cards=cards)
    assert len(findings) == 1 and findings[0].startswith("M_U: estimate")


def test_card_for_unknown_device(tmp_path):
    print("a model card for a device that is not drawn")
    with pytest.raises(gatecheck.GateError, match="not in"):
        check(tmp_path, "gate_estimates_good.spice", cards={"M_X": PMOS_CARD})


def test_measured_fingers(tmp_path):
    print("measuring fingers of a drawn case")
    gds = tmp_path / "core.gds"
    write_core(gds, skip={(1, 1)})
    rows = fingers.measure(str(gds), "core", ["M_T", "M_U"])
    assert rows == [
        {"device": "M_T", "fingers": 1, "finger_width_um": 2.0, "length_um": 0.13,
         "contacts_end1": 0, "contacts_end2": 1},
        {"device": "M_T", "fingers": 1, "finger_width_um": 2.0, "length_um": 0.13,
         "contacts_end1": 1, "contacts_end2": 1},
        {"device": "M_U", "fingers": 3, "finger_width_um": 4.0, "length_um": 0.13,
         "contacts_end1": 2, "contacts_end2": 2},
    ]


def test_resistance_known_answer():
    print("gate resistance of a known finger table")
    rows = [{"device": "M_T", "fingers": 2, "finger_width_um": 2.0, "length_um": 0.13,
             "contacts_end1": 1, "contacts_end2": 1}]
    assert gatecheck.gate_resistance(rows, 3.0, 15.0)["M_T"] == pytest.approx(M_T / 2, rel=1e-6)
    rows[0]["contacts_end2"] = 0
    one_end = gatecheck.gate_resistance(rows, 3.0, 15.0)["M_T"]
    assert one_end == pytest.approx(M_T_ONE_END / 2, rel=1e-6)
    rows[0]["contacts_end1"] = 0
    assert math.isinf(gatecheck.gate_resistance(rows, 3.0, 15.0)["M_T"])


def test_good_estimates(tmp_path):
    print("estimates within 10 %")
    assert check(tmp_path, "gate_estimates_good.spice") == []
    assert check(tmp_path, "gate_estimates_milli.spice") == []


def test_estimate_twice_too_high(tmp_path):
    print("M_T's estimate twice the computed value")
    findings = check(tmp_path, "gate_estimates_high.spice")
    assert len(findings) == 1 and findings[0].startswith("M_T:")


def test_estimate_half_too_low(tmp_path):
    print("M_U's estimate half the computed value")
    findings = check(tmp_path, "gate_estimates_low.spice")
    assert len(findings) == 1 and findings[0].startswith("M_U:")


def test_missing_estimate(tmp_path):
    print("M_U without an estimate")
    findings = check(tmp_path, "gate_estimates_missing.spice")
    assert findings == [f"M_U: no estimate xrg_mu in {os.path.join(CASES, 'gate_estimates_missing.spice')}"]


def test_garbled_estimate(tmp_path):
    print("an estimate line that cannot be read")
    with pytest.raises(gatecheck.GateError, match="cannot read"):
        check(tmp_path, "gate_estimates_garbled.spice")


def test_finger_without_contact_at_one_end(tmp_path):
    print("M_T's second finger without its upper contact")
    findings = check(tmp_path, "gate_estimates_good.spice", skip={(1, 1)})
    assert any("M_T: 1 fingers of 2 um have no gate contact at end1" in line for line in findings)

    # The estimate now also misses: one finger fed from one end only
    expected = 1 / (1 / M_T + 1 / M_T_ONE_END)
    assert any(line.startswith("M_T: estimate") for line in findings)
    assert expected == pytest.approx(8.261, abs=0.01)


def test_stale_table(tmp_path):
    print("a finger table that no longer matches the GDS")
    gds = tmp_path / "core.gds"
    table = tmp_path / "fingers.csv"
    write_core(gds)
    fingers.write_table(fingers.measure(str(gds), "core", ["M_T", "M_U", "dummy"]), str(table))
    write_core(gds, skip={(0, -1)})
    with pytest.raises(gatecheck.GateError, match="does not match"):
        gatecheck.run(str(gds), str(table), os.path.join(CASES, "gate_estimates_good.spice"),
                      "core", MODELS, EXTRACT)


@pytest.mark.parametrize("missing", ["gds", "table", "netlist", "models", "extract"])
def test_missing_file(tmp_path, missing):
    print(f"missing {missing}")
    gds = tmp_path / "core.gds"
    table = tmp_path / "fingers.csv"
    write_core(gds)
    fingers.write_table(fingers.measure(str(gds), "core", ["M_T", "M_U", "dummy"]), str(table))
    paths = {"gds": str(gds), "table": str(table),
             "netlist": os.path.join(CASES, "gate_estimates_good.spice"),
             "models": MODELS, "extract": EXTRACT}
    paths[missing] = str(tmp_path / "absent")
    with pytest.raises((gatecheck.GateError, fingers.MeasureError)):
        gatecheck.run(paths["gds"], paths["table"], paths["netlist"], "core", paths["models"],
                      paths["extract"])


def test_garbled_files(tmp_path):
    print("a GDS and a finger table that are not what they claim")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream" * 8)
    with pytest.raises(fingers.MeasureError):
        fingers.measure(str(garbled), "core", ["M_T"])
    table = tmp_path / "fingers.csv"
    table.write_text("device,fingers,finger_width_um,length_um,contacts_end1,contacts_end2\n"
                     "M_T,two,2.0,0.13,1,1\n")
    with pytest.raises(fingers.MeasureError, match="not a finger row"):
        fingers.read_table(str(table))
    table.write_text("device,fingers\nM_T,2\n")
    with pytest.raises(fingers.MeasureError, match="columns"):
        fingers.read_table(str(table))


def test_fingers_sharing_poly(tmp_path):
    print("two fingers joined in poly cannot be told apart")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    cell = layout.create_cell("M_T")
    draw_device(layout, cell, 2, 2.0, 1)
    cell.shapes(layout.layer(5, 0)).insert(db.Box(250, 2100, 1000, 2300))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    gds = tmp_path / "shared.gds"
    layout.write(str(gds))
    with pytest.raises(fingers.MeasureError, match="one poly island"):
        fingers.measure(str(gds), "core", ["M_T"])
