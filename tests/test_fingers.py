"""Core device probes expanded over the extracted fingers"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import fingers, runner  # noqa: E402

FINGERS = {"cg": ["x1", "x2"], "a": ["x0", "x3", "x5"], "b": ["x4"], "c": ["x10"]}
DECK = """
.control
save v(xlna.vcg)
+ @n.xlna.xcore.xmcg.nsg13_lv_nmos[ids]
tran 1n 6u
meas tran i_before avg @n.xlna.xcore.xmcg.nsg13_lv_nmos[ids] from=2.8u to=2.99u
let current = @n.xlna.xcore.xma.nsg13_lv_nmos[ids]
.endc
"""


def test_saves_list_every_finger_and_the_sum_follows_the_analysis():
    lines = fingers.expand(DECK, FINGERS).splitlines()
    assert lines[2] == ("save v(xlna.vcg) @n.xlna.xcore.x1.nsg13_lv_nmos[ids]"
                        " @n.xlna.xcore.x2.nsg13_lv_nmos[ids]")
    position = lines.index("tran 1n 6u")
    assert lines[position + 1] == "let ids_cg = @n.xlna.xcore.x1.nsg13_lv_nmos[ids]"
    assert lines[position + 2] == "let ids_cg = ids_cg + @n.xlna.xcore.x2.nsg13_lv_nmos[ids]"
    assert "let ids_a = ids_a + @n.xlna.xcore.x5.nsg13_lv_nmos[ids]" in lines
    assert "meas tran i_before avg ids_cg from=2.8u to=2.99u" in lines
    assert "let current = ids_a" in lines


def test_every_finger_is_summed_once():
    text = fingers.expand(DECK, FINGERS)
    for name in FINGERS["a"]:
        assert text.count(f"xcore.{name}.") == 1
    assert "ids_b" not in text


def test_schematic_instances_pass_through_as_one_finger():
    schematic = {"cg": ["xmcg"], "a": ["xma"], "b": ["xmb"], "c": ["xmc"]}
    text = fingers.expand(DECK, schematic)
    assert "let ids_a = @n.xlna.xcore.xma.nsg13_lv_nmos[ids]" in text


def test_unknown_device_fails():
    deck = DECK.replace("xmcg", "xmq")
    with pytest.raises(runner.SimulationError, match="unknown core device"):
        fingers.expand(deck, FINGERS)


def test_deck_without_core_probe_fails():
    with pytest.raises(runner.SimulationError, match="no core device"):
        fingers.expand(".control\ntran 1n 1u\n.endc\n", FINGERS)
