"""Reading of signoff sim results in the typical-corner run"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import typical  # noqa: E402

ROWS = {
    "cg_current": {"name": "cg_current"},
    "headroom": {"name": "headroom"},
    "swing_out": {"name": "swing_out", "corners": ["slow_cold"]},
    "nf_5g_stretch": {"name": "nf_5g_stretch", "stretch": True, "corners": ["typ"]},
}
TAIL = "Not a sign-off. Schematic of lna_core, lna_bias, lna_follower; runs in build/x\n"


def output(*rows, figures="op typ: i_cg_ma=1.89, vds_margin_min_mv=67.1, swing_out_mv=120"):
    return figures + "\n" + "".join(row + "\n" for row in rows) + TAIL


def test_every_row_met():
    outcome = typical.classify("op", 0, output(
        "row cg_current, met on the schematic: 1.89 mA (at least 1.52, at most 2.28) at typ",
        "row headroom, met on the schematic: 67.1 mV (at least 50) at typ"), ROWS)
    print(outcome)
    assert outcome.ran and outcome.met == ["cg_current", "headroom"] and not outcome.missed
    assert outcome.figures.startswith("i_cg_ma=1.89")


def test_a_missed_row_is_a_run_with_a_miss():
    outcome = typical.classify("op", 1, output(
        "row cg_current, met on the schematic: 1.89 mA (at least 1.52, at most 2.28) at typ",
        "row headroom, missed on the schematic: 40.2 mV (at least 50) at typ"), ROWS)
    print(outcome)
    assert outcome.ran and outcome.missed == ["headroom"]


def test_rows_of_other_corners_and_stretch_rows_do_not_gate():
    outcome = typical.classify("op", 1, output(
        "row swing_out, missed on the schematic: 120 mV (at least 300) at typ",
        "row nf_5g_stretch, missed on the schematic: 3.6 dB (at most 3.5) at typ"), ROWS)
    print(outcome)
    assert outcome.ran and outcome.missed == [] and outcome.met == []


def test_a_row_not_measured_could_not_run():
    outcome = typical.classify("op", 1, output(
        "row cg_current, not measured: 1 of 1 runs gave no value: at typ, ngspice: Error",
        figures="op typ: ngspice: Error: unknown subckt; see build/x/run.log"), ROWS)
    print(outcome)
    assert not outcome.ran
    assert "row cg_current was not measured" in outcome.problems


def test_a_failed_command_could_not_run():
    outcome = typical.classify("trim", 1, output(
        figures="trim typ: the command of bench trim exited with 1: error: SIGNOFF_SEED"), ROWS)
    assert not outcome.ran and "no figures were printed" in outcome.problems


def test_exit_one_without_a_miss_could_not_run():
    outcome = typical.classify("op", 1, output(
        "row cg_current, met on the schematic: 1.89 mA (at least 1.52, at most 2.28) at typ"),
        ROWS)
    assert not outcome.ran


def test_configuration_error_could_not_run():
    outcome = typical.classify("nosuch", 2, "SIGNOFF ERROR: there is no bench nosuch\n", ROWS)
    assert not outcome.ran
    assert "signoff sim exited with 2" in outcome.problems


def test_exit_zero_with_a_miss_is_refused():
    outcome = typical.classify("op", 0, output(
        "row headroom, missed on the schematic: 40.2 mV (at least 50) at typ"), ROWS)
    assert not outcome.ran


def test_garbled_figures_could_not_run():
    outcome = typical.classify("op", 0, output(figures="op typ: i_cg_ma=nan, headroom=1"), ROWS)
    assert not outcome.ran


def test_unknown_row_could_not_run():
    outcome = typical.classify("op", 0, output(
        "row mystery, met on the schematic: 1 (at least 0) at typ"), ROWS)
    assert not outcome.ran


def test_mismatch_figures_with_rows_of_another_corner():
    rows = dict(ROWS, nf_yield={"name": "nf_yield", "corners": ["slow"], "samples": 30})
    outcome = typical.classify("trim_mc", 0, output(
        "row nf_yield, met on the schematic: 1 (at least 0.9) at typ, mean of 30 samples",
        figures="trim_mc typ mismatch: trim_code=4..15(sigma 2.69), nf_pass=1, "
                "s21_min_db=12.085..13.047(sigma 0.187), ia_first_ua=3.9769e+03..4717.3(sigma 215)"),
        rows)
    print(outcome)
    assert outcome.ran and outcome.met == [] and outcome.missed == []
    assert outcome.figures.startswith("trim_code=4..15")


def test_garbled_mismatch_figures_could_not_run():
    outcome = typical.classify("trim_mc", 0, output(
        figures="trim_mc typ mismatch: trim_code=4..(sigma 2.69), nf_pass=1"), ROWS)
    assert not outcome.ran


def test_pending_rows_are_read_from_lna_spec_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lna:spec:iip3          no model yet\nlayout   not drawn\n\n"
                    "lna:spec:swing_out     60 mV\n")
    assert typical.pending_rows(path) == {"iip3", "swing_out"}
