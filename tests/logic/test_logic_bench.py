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


def test_tally_counts_sweeps_by_state_and_kind_apart_from_gain_checks():
    from benches.logic import tally
    passed = ["sweep_relock_search_in_band_3", "sweep_relock_search_in_band_3_gain", "slip_track_60_miss1"]
    failed = ["sweep_relock_search_in_band_4", "sweep_relock_search_in_band_4_gain", "slip_track_80_miss1",
              "sweep_fail_fail_refused_0", "sweep_move_track_out_of_band_7"]
    sweeps, slips, _, _ = tally([run("tt: writes", passed, failed, None, "loop"), run("tt: crashed", None, None, None, "loop")])
    assert sweeps[("tt", "relock", "search", "in_band")] == [1, 1, 2]
    assert sweeps[("tt", "fail", "fail", "refused")] == [1, 0, 1]
    assert sweeps[("tt", "move", "track", "out_of_band")] == [1, 0, 1]
    assert slips[("tt", "track", "miss1")] == [1, 2]


def test_tally_counts_gaps_by_state_and_word_and_disables_by_state():
    from benches.logic import tally
    passed = ["gap_track_80_18ns", "gap_track_80_19ns", "gap_search_40_8ns", "disable_relock_search_3",
              "holdover_filter_frozen_gap_track_80_18ns"]
    failed = ["gap_track_80_20ns", "disable_relock_search_4", "disable_fail_fail_0"]
    _, _, gaps, disables = tally([run("ss: gaps", passed, failed, None, "loop")])
    assert gaps[("ss", "track", "80")] == [1, 3]
    assert gaps[("ss", "search", "40")] == [0, 1]
    assert disables[("ss", "relock", "search")] == [1, 2]
    assert disables[("ss", "fail", "fail")] == [1, 1]
    assert sum(total for _, total in gaps.values()) == 4


def test_figures_holdover_fails_on_any_gap_that_changed_the_filter_in_either_order():
    frozen = ["holdover_flagged", "holdover_code_frozen", "holdover_filter_frozen"]
    reset = run("reset", ["reset_in_state0"], [], 0, "reset")
    whole = run("stop", frozen, [], None, "loop")
    kept = run("gaps kept", ["holdover_filter_frozen_gap_track_80_20ns"], [], None, "loop")
    changed = run("gaps changed", [], ["holdover_filter_frozen_gap_track_80_21ns"], None, "loop")
    assert figures([whole, kept, reset])["holdover_frozen"] == 1
    assert figures([whole, changed, kept, reset])["holdover_frozen"] == 0
    assert figures([changed, whole, reset])["holdover_frozen"] == 0


def test_split_missing_fails_a_run_whose_set_is_missing(tmp_path):
    from benches.logic import split_missing
    present = tmp_path / "present.txt"
    present.write_text("dco_k 1e12\n")
    ready, missing = split_missing([
        ("tt: startup", present, ["sim"], "loop"),
        ("ss: startup", tmp_path / "absent.txt", ["sim"], "loop"),
    ])
    assert ready == [("tt: startup", ["sim"], "loop")]
    assert missing == [("ss: startup", None, None, None, "loop")]
    reset = run("reset", ["reset_in_state0"], [], 0, "reset")
    assert figures(missing + [reset])["failures"] == 1


def test_read_set_refuses_a_garbled_value(tmp_path):
    from benches.logic import read_set
    path = tmp_path / "set.txt"
    path.write_text("# comment\ndco_k 1e12\ndco_c0 ten\n")
    with pytest.raises(RunError):
        read_set(path)


def test_cosim_preset_lands_near_3_ghz_on_the_typed_set():
    from benches.logic import CASES, cosim_preset
    preset = cosim_preset(CASES / "model_params_tt.txt")
    assert preset == {"PRESET_BAND": 7, "PRESET_FINE": 49, "PRESET_GAIN": -943631}


def test_runs_put_every_case_on_every_corner_and_fail_cases_on_the_narrow_set():
    from benches.logic import CORNER_SETS, NARROW, runs
    binaries = {"verilator": "tb_logic", "icarus": "tb_logic.vvp"}
    planned = runs(binaries)
    for corner, params in CORNER_SETS.items():
        mine = [(label, command) for label, used, command, _ in planned if used == params]
        cases = {argument for _, command in mine for argument in command if argument.startswith("+case=")}
        assert {"+case=write_sweep", "+case=slip", "+case=early_writes", "+case=band_edge", "+case=return_phase",
                "+case=gain_estimate", "+case=reset_in_state", "+case=gap", "+case=disable_sweep"} <= cases
        states = {argument for _, command in mine if "+case=disable_sweep" in command for argument in command
                  if argument.startswith("+value=")}
        assert states == {f"+value={state}" for state in range(7)}
        assert not any("+setting=fail" in command for _, command in mine)
    narrow = [command for _, used, command, _ in planned if used == NARROW]
    assert any("+setting=fail" in command for command in narrow)
    assert any("+case=cal_fail" in command for command in narrow)
    assert any("+case=disable_sweep" in command and "+value=7" in command for command in narrow)
