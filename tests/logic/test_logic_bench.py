"""Known-answer tests of the logic bench's verdict parser."""

import pytest

from benches.logic import RunError, figures, parse_run

CLEAN = """tb_logic: case stop_mid_lock
PASS holdover_flagged (holdover 1, sw_force 1)
PASS holdover_code_frozen (code 7 49 held)
FAIL holdover_filter_frozen (integral changed)
unknown_outputs = 3
tb_logic: 3 checks, 1 failed
"""


def test_parse_counts_pass_and_fail_lines():
    passed, failed, unknown = parse_run(CLEAN)
    assert passed == ["holdover_flagged", "holdover_code_frozen"]
    assert failed == ["holdover_filter_frozen"]
    assert unknown == 3


def test_parse_refuses_a_run_without_its_summary():
    with pytest.raises(RunError):
        parse_run(CLEAN.rsplit("tb_logic:", 1)[0])


def test_parse_refuses_a_summary_that_disagrees():
    with pytest.raises(RunError):
        parse_run(CLEAN.replace("1 failed", "0 failed"))


def test_parse_refuses_empty_and_garbled_output():
    with pytest.raises(RunError):
        parse_run("")
    with pytest.raises(RunError):
        parse_run("Segmentation fault\ntb_logic: 0 checks, 0 failed\n")


def run(label, passed, failed, unknown, kind):
    return (label, passed, failed, unknown, kind)


def test_figures_count_failures_and_sum_unknown_outputs():
    results = [
        run("stop", ["holdover_flagged", "holdover_code_frozen", "holdover_filter_frozen"], [], None, "loop"),
        run("fail", ["cal_fail_flagged"], ["D5_return_40_phase8", "D5_return_40_phase9"], None, "loop"),
        run("reset idle", ["reset_in_state0"], [], 0, "reset"),
        run("reset track", ["reset_in_state5"], [], 4, "reset"),
    ]
    values = figures(results)
    assert values == {"failures": 2, "cal_fail_flagged": 1, "holdover_frozen": 1, "reset_unknown_outputs": 4}


def test_figures_holdover_needs_every_part_in_either_order():
    frozen = ["holdover_flagged", "holdover_code_frozen", "holdover_filter_frozen"]
    reset = run("reset", ["reset_in_state0"], [], 0, "reset")
    broken = run("stop again", ["holdover_flagged"], ["holdover_filter_frozen"], None, "loop")
    whole = run("stop", frozen, [], None, "loop")
    assert figures([whole, broken, reset])["holdover_frozen"] == 0
    assert figures([broken, whole, reset])["holdover_frozen"] == 0
    assert figures([whole, reset])["holdover_frozen"] == 1


def test_figures_count_an_unjudged_run_as_a_failure():
    reset = run("reset", ["reset_in_state0"], [], 0, "reset")
    values = figures([run("crashed", None, None, None, "loop"), reset])
    assert values["failures"] == 1
    assert values["cal_fail_flagged"] == 0


def test_figures_refuse_results_without_a_reset_run():
    with pytest.raises(RunError):
        figures([run("stop", ["holdover_flagged"], [], None, "loop")])
    with pytest.raises(RunError):
        figures([run("reset", ["reset_in_state0"], [], None, "reset")])
