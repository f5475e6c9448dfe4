"""Reading of signoff sim results in the typical-corner run"""

import sys
import threading
import time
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


def test_a_missed_stretch_row_alone_leaves_the_run_whole():
    # The fresh-clone case: signoff sim exits 0 and prints the stretch row as missed
    outcome = typical.classify("trim", 0, output(
        "row nf_5g_stretch, missed on the schematic: 3.555 dB (at most 3.5) at typ",
        figures="trim typ: trim_code=11, nf_5g_db=3.555"), ROWS)
    print(outcome)
    assert outcome.ran and outcome.stretch == ["nf_5g_stretch"] and outcome.missed == []


def test_a_row_of_another_corner_is_kept_apart():
    outcome = typical.classify("op", 1, output(
        "row swing_out, missed on the schematic: 120 mV (at least 300) at typ"), ROWS)
    assert outcome.ran and outcome.elsewhere == ["swing_out"] and outcome.missed == []


def test_exit_one_with_only_a_stretch_miss_is_refused():
    outcome = typical.classify("trim", 1, output(
        "row nf_5g_stretch, missed on the schematic: 3.6 dB (at most 3.5) at typ",
        figures="trim typ: nf_5g_db=3.6"), ROWS)
    assert not outcome.ran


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


# Summary and exit status

def finished(bench, **fields):
    return typical.Outcome(bench, ran=not fields.get("problems"), wall_s=10.0, cpu_s=9.0,
                           **fields)


def test_summary_of_a_stretch_miss_exits_zero():
    lines, status = typical.summary(
        [finished("sp", met=["s21_min"]), finished("trim", stretch=["nf_5g_stretch"])],
        set(), 125.0, 2)
    print("\n".join(lines))
    assert status == 0
    assert any("nf_5g_stretch (stretch, gates nothing)" in line for line in lines)
    assert "wall time 125 s (2.1 min)" in lines


def test_summary_of_a_gating_miss_exits_one_unless_pending():
    outcomes = [finished("op", missed=["headroom"])]
    assert typical.summary(outcomes, set(), 1.0, 2)[1] == 1
    lines, status = typical.summary(outcomes, {"headroom"}, 1.0, 2)
    assert status == 0 and any("headroom (pending)" in line for line in lines)


def test_summary_of_a_bench_that_could_not_run_exits_two():
    lines, status = typical.summary(
        [finished("op", missed=["headroom"]), finished("dac", problems=["no figures"])],
        set(), 1.0, 2)
    print("\n".join(lines))
    assert status == 2
    assert "benches that could not run: dac" in lines
    assert "rows missed and not pending: headroom" in lines


# Benches side by side

SAMPLED_ROWS = dict(ROWS, nf_yield={"name": "nf_yield", "figure": "trim_mc.nf_pass",
                                    "corners": ["slow"], "samples": 30},
                    headroom={"name": "headroom", "figure": "op.vds_margin_min_mv"})


def fake_runner(log, fail=()):
    """A stand-in for signoff sim that records how many simulators run at once."""
    lock = threading.Lock()
    state = {"busy": 0}

    def run(bench, rows, cores, out):
        with lock:
            state["busy"] += cores
            log.append((bench, cores, state["busy"]))
        time.sleep(0.05)
        with lock:
            state["busy"] -= cores
        outcome = typical.Outcome(bench, ran=bench not in fail, cores=cores, wall_s=0.05)
        if bench in fail:
            outcome.problems.append("no figures were printed")
        return outcome, f"{bench} typ: x=1\n"
    return run


def test_benches_run_side_by_side_within_the_budget(tmp_path):
    log = []
    benches = ["sp", "tran", "op", "trim", "trim_mc", "model"]
    outcomes = typical.run_all(benches, SAMPLED_ROWS, 4, tmp_path, run=fake_runner(log))
    print(log)
    assert [outcome.bench for outcome in outcomes] == benches
    assert {bench for bench, _, _ in log[:3]} == {"trim_mc", "tran", "model"}
    assert ("trim_mc", 2) in [item[:2] for item in log]
    assert all(cores == 1 for bench, cores, _ in log if bench != "trim_mc")
    assert max(busy for _, _, busy in log) <= 4
    assert max(busy for _, _, busy in log) > 2


def test_every_bench_runs_after_one_could_not(tmp_path):
    log = []
    benches = ["sp", "op", "dac", "trim"]
    outcomes = typical.run_all(benches, ROWS, 2, tmp_path, run=fake_runner(log, fail={"op"}))
    assert sorted(bench for bench, _, _ in log) == sorted(benches)
    assert [outcome.ran for outcome in outcomes] == [True, False, True, True]
    assert max(busy for _, _, busy in log) <= 2


def test_a_bench_that_raises_is_reported_and_the_rest_run(tmp_path):
    log = []
    inner = fake_runner(log)

    def run(bench, rows, cores, out):
        if bench == "op":
            raise FileNotFoundError("signoff")
        return inner(bench, rows, cores, out)

    outcomes = typical.run_all(["sp", "op", "dac"], ROWS, 2, tmp_path, run=run)
    assert [outcome.ran for outcome in outcomes] == [True, False, True]
    assert "FileNotFoundError" in outcomes[1].problems[0]


def test_one_simulator_runs_every_bench_in_turn(tmp_path):
    log = []
    typical.run_all(["sp", "trim_mc"], SAMPLED_ROWS, 1, tmp_path, run=fake_runner(log))
    assert [(bench, cores) for bench, cores, _ in log] == [("trim_mc", 1), ("sp", 1)]
    assert max(busy for _, _, busy in log) == 1


def test_long_benches_start_first():
    benches = ["sp", "tran", "twotone", "twotone_lg", "power", "op", "trim", "trim_mc", "model",
               "extra"]
    order = typical.schedule(benches, {"trim_mc", "extra"})
    assert order == ["trim_mc", "model", "twotone_lg", "twotone", "tran", "extra", "sp", "power",
                     "op", "trim"]
