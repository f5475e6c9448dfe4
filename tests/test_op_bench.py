"""Operating-point bench: finger search and probe reading"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import op, runner  # noqa: E402

CASES = ROOT / "tests" / "cases"


def probe_log(values):
    lines = []
    for (device, path), (ids, vds, vdss) in values.items():
        lines.append(f"probe {device} {path} {ids:.6e} {vds:.6f} {vdss:.6f}")
    return "\n".join(lines + ["node out 0.9", "node x 0.26"]) + "\n"


def test_extracted_fingers_are_found_by_their_nets():
    fingers = op.core_fingers(op.expanded(CASES / "op_extracted_core.spice"))
    assert fingers == {"cg": ["x1", "x2"], "a": ["x0", "x3"], "b": ["x4"], "c": ["x10", "x12"]}


def test_schematic_core_gives_one_instance_each():
    fingers = op.core_fingers(op.expanded(ROOT / "circuits" / "lna_core.spice"))
    assert fingers == {"cg": ["xmcg"], "a": ["xma"], "b": ["xmb"], "c": ["xmc"]}


def test_reference_master_is_found_by_its_nets():
    text = op.expanded(ROOT / "circuits" / "lna_bias.spice")
    assert op.reference_fingers(text) == ["xmpmt"]
    paths = op.probe_paths({"a": ["xma"]}, ["xmpmt"])
    assert paths["ref"] == ["xlna.xbias.xmpmt.nsg13_lv_pmos"]


def test_missing_reference_master_fails():
    text = op.expanded(ROOT / "circuits" / "lna_bias.spice").replace("XMpmt pt pt", "XMpmt pt px")
    with pytest.raises(runner.SimulationError, match="core reference"):
        op.reference_fingers(text)


def test_includes_are_read_in(tmp_path):
    (tmp_path / "cells.spice").write_text(f".include {CASES / 'op_extracted_core.spice'}\n")
    fingers = op.core_fingers(op.expanded(tmp_path / "cells.spice"))
    assert len(fingers["a"]) == 2


def test_missing_device_fails():
    text = (CASES / "op_extracted_core.spice").read_text().replace(" gb ", " gx ")
    with pytest.raises(runner.SimulationError, match="core device"):
        op.core_fingers(text)


def test_missing_core_fails():
    with pytest.raises(runner.SimulationError, match="0 definitions"):
        op.core_fingers(".subckt lna_bias a b\n.ends\n")


def test_missing_include_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".include nowhere.spice\n")
    with pytest.raises(runner.SimulationError, match="missing"):
        op.expanded(tmp_path / "cells.spice")


def test_currents_add_and_the_least_margin_is_taken():
    paths = {"a": ["p1", "p2"], "b": ["p3"]}
    log = probe_log({("a", "p1"): (1e-3, 0.30, 0.20), ("a", "p2"): (2e-3, 0.25, 0.20),
                     ("b", "p3"): (-1.5e-3, -0.40, 0.10)})
    devices, nodes = op.read_probes(log, paths)
    assert devices["a"][0] == pytest.approx(3e-3)
    assert devices["a"][1] == pytest.approx(0.05)
    assert devices["b"] == (pytest.approx(1.5e-3), pytest.approx(0.30))
    assert nodes == {"out": 0.9, "x": 0.26}


def test_least_margin_in_either_order():
    paths = {"a": ["p1", "p2"]}
    first = op.read_probes(probe_log({("a", "p1"): (1e-3, 0.25, 0.20),
                                      ("a", "p2"): (1e-3, 0.30, 0.20)}), paths)[0]
    second = op.read_probes(probe_log({("a", "p1"): (1e-3, 0.30, 0.20),
                                       ("a", "p2"): (1e-3, 0.25, 0.20)}), paths)[0]
    assert first["a"][1] == pytest.approx(0.05) == second["a"][1]


def test_figures_take_the_worst_device():
    devices = {"cg": (1.9e-3, 0.40), "a": (5e-3, 0.07), "b": (1.7e-3, 0.06),
               "c": (7e-3, 0.41), "sf": (6e-3, 0.5), "sn": (6e-3, 0.065), "ref": (24e-6, -0.5)}
    values = op.figures(devices, {"out": 0.9, "x": 0.26})
    assert values["i_ref_core_ua"] == pytest.approx(24)
    assert values["i_cg_ma"] == pytest.approx(1.9)
    assert values["i_b_ma"] == pytest.approx(1.7)
    assert values["vds_margin_min_mv"] == pytest.approx(60)
    assert values["swing_out_mv"] == pytest.approx(410)


def test_missing_or_garbled_probe_fails():
    paths = {"a": ["p1", "p2"]}
    log = probe_log({("a", "p1"): (1e-3, 0.30, 0.20)})
    with pytest.raises(runner.SimulationError, match="p2"):
        op.read_probes(log, paths)
    garbled = log + "probe a p2 1e-3 nan? 0.2\n"
    with pytest.raises(runner.SimulationError, match="p2"):
        op.read_probes(garbled, paths)


def test_missing_node_fails():
    paths = {"a": ["p1"]}
    log = "probe a p1 1e-3 0.3 0.2\nnode out 0.9\n"
    with pytest.raises(runner.SimulationError, match="x"):
        op.read_probes(log, paths)
