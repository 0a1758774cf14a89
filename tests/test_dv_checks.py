import pytest

from dv import logic_checks as checks
from dv import logic_bench
from dv.logic_bench import model_settings, verdicts

CODES = {"ctle_code": 4, "h2_code": 6, "hs_code": -9, "hs_pos": 2}


STATES = ("RESET", "LOAD", "CAL", "ADAPT", "SEARCH", "TRACK", "LOCKED", "FAIL")


def trained(state="LOCKED", cause=0, hs_pos=2, echo=5, history=None, off=False):
    status = STATES.index(state) | cause << 4 | off << 10
    return {"state": state, "cause": cause, "status": status, "hs_pos": hs_pos, "echo_cursor": echo,
            "locked_ui": 120_000, "codes": dict(CODES, hs_pos=hs_pos),
            "history": history or [[0, "LOAD", 0], [900, "CAL", 0], [5000, "ADAPT", 0], [70000, "SEARCH", 0],
                                   [90000, "TRACK", 0], [120000, state, cause]]}


def test_locked_on_echo_passes():
    assert checks.check_locked(trained())[0]


@pytest.mark.parametrize("hs_pos, echo", [(1, 5), (3, 5), (2, 4), (2, None), (6, 9)])
def test_locked_off_echo_fails(hs_pos, echo):
    assert not checks.check_locked(trained(hs_pos=hs_pos, echo=echo))[0]


def test_not_locked_fails():
    assert not checks.check_locked(trained(state="TRACK"))[0]


def test_locked_with_the_tap_left_off_is_not_placed():
    assert not checks.check_locked(trained(off=True))[0]
    assert checks.check_locked(dict(trained(), status=0x0206))[0]        # checker lock, bit 9, is not bit 10


def test_fail_with_its_cause():
    history = [[0, "LOAD", 0], [900, "CAL", 0], [4000, "FAIL", 2]]
    assert checks.check_fail(trained("FAIL", 2, history=history), 2)[0]
    assert not checks.check_fail(trained("FAIL", 2, history=history), 4)[0]
    assert not checks.check_fail(trained("FAIL", 4, history=history), 2)[0]


def test_fail_after_lock_is_not_the_case():
    history = [[0, "LOAD", 0], [100, "LOCKED", 0], [200, "FAIL", 4]]
    assert not checks.check_fail(trained("FAIL", 4, history=history), 4)[0]


def test_sliding_rail_from_track():
    history = [[0, "LOAD", 0], [5000, "ADAPT", 0], [70000, "SEARCH", 0], [90000, "TRACK", 0], [120000, "FAIL", 4]]
    result = trained("FAIL", 4, history=history)
    for code in (31, -31):
        result["codes"]["hs_code"] = code
        assert checks.check_sliding_rail(result)[0]
    result["codes"]["hs_code"] = 30
    assert not checks.check_sliding_rail(result)[0]


def test_rail_of_another_code_fails():
    history = [[0, "LOAD", 0], [5000, "ADAPT", 0], [70000, "FAIL", 4]]
    result = trained("FAIL", 4, history=history)
    result["codes"]["hs_code"] = 31
    assert not checks.check_sliding_rail(result)[0]


def test_ambiguous_search():
    history = [[0, "LOAD", 0], [900, "CAL", 0], [5000, "ADAPT", 0], [70000, "SEARCH", 0], [90000, "FAIL", 3]]
    assert checks.check_ambiguous(trained("FAIL", 3, history=history))[0]
    assert not checks.check_ambiguous(trained("FAIL", 4, history=history))[0]


def test_ambiguous_search_never_leaves_the_tap_off():
    history = [[0, "LOAD", 0], [900, "CAL", 0], [5000, "ADAPT", 0], [70000, "SEARCH", 0], [90000, "FAIL", 3]]
    assert not checks.check_ambiguous(trained("FAIL", 3, history=history, off=True))[0]


def test_wrong_placement_is_not_ambiguous():
    history = [[0, "SEARCH", 0], [100, "TRACK", 0], [200, "FAIL", 3]]
    assert not checks.check_ambiguous(trained("FAIL", 3, history=history))[0]


def prbs(errors=0, bits=32768, locked=True, still=True, injected=12, counted=12):
    return {"prbs7": {"ran": True, "locked": locked, "lock_uis": 4096, "bits": bits, "errors": errors,
                      "still_locked": still},
            "injection": {"ran": True, "injected": injected, "counted": counted}}


def test_prbs_clean():
    assert checks.check_prbs_clean(prbs())[0]
    assert not checks.check_prbs_clean(prbs(errors=1))[0]
    assert not checks.check_prbs_clean(prbs(locked=False))[0]
    assert not checks.check_prbs_clean(prbs(still=False))[0]
    assert not checks.check_prbs_clean(prbs(bits=0))[0]
    assert not checks.check_prbs_clean({"prbs7": {"ran": False}})[0]


@pytest.mark.parametrize("injected, counted, passed", [(12, 12, True), (12, 6, False), (12, 24, False),
                                                       (12, 36, False), (0, 0, False)])
def test_injected_errors_counted_once(injected, counted, passed):
    assert checks.check_injected(prbs(injected=injected, counted=counted))[0] is passed


def restarted(violations=0, cal_batches=40, before_codes=CODES, **extra):
    result = trained(**extra)
    result.update(cal_batches=cal_batches, cal_tap_violations=violations,
                  before_restart={"state": "LOCKED", "codes": before_codes})
    return result


def test_restart():
    assert checks.check_restart(restarted())[0]
    assert not checks.check_restart(restarted(violations=3))[0]
    assert not checks.check_restart(restarted(cal_batches=0))[0]
    assert not checks.check_restart(restarted(state="FAIL", cause=1))[0]
    assert not checks.check_restart(restarted(before_codes=dict(CODES, h2_code=0, hs_code=0)))[0]


def writes(status=0x100, cleared=0, change=None):
    before = [0] * 32
    before[2] = 4
    after = list(before)
    after[1] = status
    if change is not None:
        after[change] += 1
    return {"writes": {"bad": {"address": 0x1F, "data": 1, "before": before, "after": after,
                               "status": status, "status_cleared": cleared},
                       "good": {"address": 2, "data": 5, "before": before,
                                "after": [5 if a == 2 else v for a, v in enumerate(before)],
                                "status": 0, "status_cleared": 0}}}


def test_refused_write():
    assert checks.check_refused(writes(), "bad")[0]
    assert not checks.check_refused(writes(status=0), "bad")[0]
    assert not checks.check_refused(writes(change=2), "bad")[0]
    assert not checks.check_refused(writes(cleared=0x100), "bad")[0]


def test_status_alone_may_change():
    assert checks.register_changes([0, 0, 4], [0, 0x100, 4]) == []
    assert checks.register_changes([0, 0, 4], [1, 0, 4]) == [0]
    assert checks.register_changes([0, 0, 5], [0, 0, 4]) == [2]


def test_accepted_write():
    assert checks.check_accepted(writes(), "good")[0]
    assert not checks.check_accepted(writes(), "bad")[0]


@pytest.mark.parametrize("verdict", [checks.check_locked, checks.check_restart, checks.check_prbs_clean,
                                     checks.check_injected, checks.check_ambiguous, checks.check_sliding_rail,
                                     lambda r: checks.check_fail(r, 2), lambda r: checks.check_refused(r, "bad"),
                                     checks.check_tap_off, checks.check_restart_tap_off, checks.check_margin_ambiguous,
                                     lambda r: checks.check_h1_thresholds(r, 0.0017, 4, 0.04)])
def test_garbled_result_fails(verdict):
    for result in ({}, None, {"state": "LOCKED"}):
        with pytest.raises((checks.CaseError, KeyError, TypeError)):
            verdict(result)


# SLIDING TAP LEFT OFF
def tap_off(best=327, floor_register=976, history=None, off=True, hs_codes=(0, 0, 0)):
    history = history or [[0, "LOAD", 0], [5000, "ADAPT", 0], [70000, "SEARCH", 0], [90000, "TRACK", 0],
                          [120000, "LOCKED", 0]]
    result = trained("LOCKED", 0, hs_pos=0, echo=None, history=history, off=off)
    result["codes"]["hs_code"] = hs_codes[-1]
    result["trace"] = [[256 * k, dict(result["codes"], hs_code=code)] for k, code in enumerate(hs_codes)]
    result["registers"] = [0] * 32
    result["registers"][0x0F] = best
    result["registers"][0x1E] = floor_register
    return result


def test_tap_off_known_answer():
    assert checks.check_tap_off(tap_off())[0]
    assert checks.check_tap_off(tap_off(floor_register=0x8000 | 976))[0]     # the polarity bit is not the floor


def test_tap_off_needs_the_status_bit():
    assert not checks.check_tap_off(tap_off(off=False))[0]


def test_tap_off_needs_the_winner_under_the_floor():
    assert checks.check_tap_off(tap_off(best=975))[0]
    assert not checks.check_tap_off(tap_off(best=976))[0]
    assert not checks.check_tap_off(tap_off(best=1400))[0]


@pytest.mark.parametrize("hs_codes", [(0, 1, 0), (0, 0, -1), (2, 0, 0)])
def test_tap_off_needs_the_code_held_at_zero(hs_codes):
    assert not checks.check_tap_off(tap_off(hs_codes=hs_codes))[0]


@pytest.mark.parametrize("history", [
    [[0, "LOAD", 0], [5000, "ADAPT", 0], [70000, "SEARCH", 0], [90000, "FAIL", 3]],
    [[0, "LOAD", 0], [5000, "ADAPT", 0], [70000, "SEARCH", 0], [90000, "LOCKED", 0]],
    [[0, "LOAD", 0], [5000, "TRACK", 0], [70000, "SEARCH", 0], [90000, "LOCKED", 0]]])
def test_tap_off_needs_track_after_the_search(history):
    result = tap_off(history=history)
    if history[-1][1] == "FAIL":
        result.update(state="FAIL", cause=3)
    assert not checks.check_tap_off(result)[0]


@pytest.mark.parametrize("change", [lambda r: r.update(trace=[]), lambda r: r.update(trace=[[0]]),
                                    lambda r: r.update(status="0x406"), lambda r: r.update(status=1 << 16),
                                    lambda r: r.update(registers=r["registers"][:0x10])])
def test_tap_off_with_garbled_input_fails(change):
    result = tap_off()
    change(result)
    with pytest.raises(checks.CaseError):
        checks.check_tap_off(result)


def margin_case(best=1604, second=863, margin=4095, floor_register=976, tied=False, cause=3):
    history = [[0, "LOAD", 0], [5000, "ADAPT", 0], [70000, "SEARCH", 0], [90000, "FAIL", cause]]
    result = trained("FAIL", cause, history=history)
    result["registers"] = [0] * 32
    result["registers"][0x0F], result["registers"][0x10] = best, second
    result["registers"][0x17], result["registers"][0x1E] = margin, floor_register
    result["registers"][0x1D] = 2 | tied << 3
    return result


def test_margin_ambiguous_known_answer():
    assert checks.check_margin_ambiguous(margin_case())[0]
    assert checks.check_margin_ambiguous(margin_case(margin=742))[0]
    assert not checks.check_margin_ambiguous(margin_case(margin=741))[0]


@pytest.mark.parametrize("case", [margin_case(tied=True), margin_case(best=900, second=100),
                                  margin_case(cause=4), margin_case(floor_register=0x8000 | 1700)])
def test_margin_ambiguous_needs_an_untied_winner_over_the_floor(case):
    assert not checks.check_margin_ambiguous(case)[0]


def test_margin_ambiguous_with_garbled_registers_fails():
    result = margin_case()
    result["registers"] = result["registers"][:0x18]
    with pytest.raises(checks.CaseError):
        checks.check_margin_ambiguous(result)


def restarted_off(stale=0, cal_batches=40, before_status=0x0406, **extra):
    result = tap_off(**extra)
    result.update(cal_batches=cal_batches, cal_sliding_off=stale,
                  before_restart={"state": "LOCKED", "codes": dict(CODES, hs_code=0), "status": before_status})
    result["history"] = [[0, "RESET", 0], [64, "LOAD", 0], [600, "CAL", 0]] + result["history"][1:]
    return result


def test_restart_clears_the_tap_off_bit():
    assert checks.check_restart_tap_off(restarted_off())[0]
    assert not checks.check_restart_tap_off(restarted_off(stale=2))[0]
    assert not checks.check_restart_tap_off(restarted_off(cal_batches=0))[0]
    assert not checks.check_restart_tap_off(restarted_off(before_status=0x0006))[0]
    assert not checks.check_restart_tap_off(restarted_off(off=False))[0]


def test_restart_with_garbled_status_fails():
    with pytest.raises(checks.CaseError):
        checks.check_restart_tap_off(restarted_off(before_status=None))


# h1 ON THE DATA SLICERS
LSB = 0.00174


def h1_result(h1_even=-0.052, h1_odd=-0.050, a=-30, b=30, trims=(2, -3, 0, 1), state="LOCKED"):
    """A and B codes (trims added) for thresholds at a and b data-slicer LSB from zero."""
    result = trained(state)
    result["main_cursors"] = {"even": [0.27, h1_even], "odd": [0.27, h1_odd]}
    result["registers"] = [0] * 32
    for address, trim in zip((0x08, 0x09, 0x0B, 0x0C), trims):
        result["registers"][address] = trim & 0xFFFF
    result["codes"].update(thr_e_a=a + trims[0], thr_e_b=b + trims[1], thr_o_a=a + trims[2], thr_o_b=b + trims[3])
    return result


def test_h1_known_answer():
    h1, errors = checks.h1_errors(h1_result(), LSB)
    assert h1 == pytest.approx(-0.051)
    assert errors["e_a"] == pytest.approx(-30 + 0.051 / LSB)
    assert errors["e_b"] == pytest.approx(30 - 0.051 / LSB)


def test_h1_at_full_size_passes():
    assert checks.check_h1_thresholds(h1_result(a=-29, b=29), LSB, 4, 0.04)[0]


@pytest.mark.parametrize("a, b", [(-16, 16),      # h1 at 0.55 of its size
                                  (-59, 59),      # twice half the level difference
                                  (29, -29),      # signs swapped
                                  (-29, 20)])     # one slicer alone off
def test_h1_off_size_fails(a, b):
    assert not checks.check_h1_thresholds(h1_result(a=a, b=b), LSB, 4, 0.04)[0]


def test_h1_case_needs_a_large_h1_and_a_lock():
    assert not checks.check_h1_thresholds(h1_result(h1_even=-0.007, h1_odd=-0.007, a=-4, b=4), LSB, 4, 0.04)[0]
    assert not checks.check_h1_thresholds(h1_result(state="FAIL"), LSB, 4, 0.04)[0]


def test_h1_case_with_garbled_cursors_fails():
    result = h1_result()
    result["main_cursors"] = {"even": [0.27]}
    with pytest.raises(checks.CaseError):
        checks.h1_errors(result, LSB)


def test_register_dumps_of_unequal_length_fail():
    with pytest.raises(checks.CaseError):
        checks.register_changes([0, 1], [0])


def test_model_settings(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"bring_up_code": 6, "threshold_lsb": {"e_a": 0.002, "o_b": 0.0015}, "slide_lsb": 0.0006}')
    model = model_settings(path)
    assert model["ctle_code"] == 6
    assert model["threshold_scale"] == pytest.approx(256 * 0.002)
    assert model["sliding_scale"] == pytest.approx(31 * 0.0006)
    assert model["data_lsb"] == pytest.approx(0.002)
    path.write_text('{"bring_up_code": 6, "threshold_lsb": {"e_a": 0.0015, "o_b": 0.002}, "slide_lsb": 0.0006}')
    assert model_settings(path)["threshold_scale"] == pytest.approx(256 * 0.002)


@pytest.mark.parametrize("text", ['{"threshold_lsb": {"e_a": 0.002}, "slide_lsb": 0.0006}',
                                  '{"bring_up_code": 8, "threshold_lsb": {"e_a": 0.002}, "slide_lsb": 0.0006}',
                                  '{"bring_up_code": 3, "threshold_lsb": {"e_a": 0.002}}',
                                  '{"bring_up_code": 3, "threshold_lsb": {"e_a": 0.0}, "slide_lsb": 0.0006}'])
def test_model_settings_garbled(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_settings(path)


def test_bench_fails_without_parameter_set(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "PARAMS", logic_bench.ROOT / "tests" / "cases" / "no_such_model.json")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([]) == 1


def test_bench_refuses_unknown_session(tmp_path, monkeypatch):
    path = tmp_path / "params.json"
    path.write_text('{"bring_up_code": 6, "threshold_lsb": {"e_a": 0.002}, "slide_lsb": 0.0006}')
    monkeypatch.setattr(logic_bench, "PARAMS", path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    with pytest.raises(SystemExit):
        logic_bench.main(["--only", "nosuch"])
    assert not (tmp_path / "out").exists()


def test_crashed_session_fails_its_cases():
    item = ("prbs31", "train", {}, [("a", checks.check_locked), ("b", checks.check_locked)])
    rows = verdicts(item, None, "prbs31: simulation failed\nlog")
    assert [(case, passed) for case, passed, _ in rows] == [("a", False), ("b", False)]


# CLOCK GATING
def watched(clk100=2048, train=0, adapt=0, states=(6,), injected=12, counted=12, lms=(0, 2048), registers=0,
            control=0):
    return {"uis": 32768, "edges": {"clk100": clk100, "train_clk": train, "adapt_clk": adapt,
                                    "reg_clk": registers, "control_clk": control},
            "lms_changes": lms[0], "lms_periods": lms[1], "states": list(states),
            "injected": injected, "counted": counted}


def gated(mission=None, keep=None, state="LOCKED"):
    result = trained(state=state)
    result["mission"] = dict(mission or watched(), checker_locked=True)
    result["keep_adapt"] = keep or watched(adapt=2048, lms=(1900, 2048))
    return result


def test_gated_clocks_still_in_locked_pass():
    assert checks.check_gated_locked(gated())[0]


@pytest.mark.parametrize("mission", [
    watched(train=1), watched(adapt=2048), watched(registers=1), watched(control=2048), watched(states=(5, 6)),
    watched(counted=11), watched(injected=0)])
def test_gated_clocks_running_or_checker_short_fail(mission):
    assert not checks.check_gated_locked(gated(mission=mission))[0]


def test_gated_clocks_without_a_stretch_are_garbled():
    result = gated()
    del result["mission"]
    with pytest.raises(checks.CaseError):
        checks.check_gated_locked(result)
    result = gated(mission=watched(clk100=0))
    with pytest.raises(checks.CaseError, match="clk100"):
        checks.check_gated_locked(result)


def test_keep_adapt_runs_lms():
    assert checks.check_keep_adapt(gated())[0]


@pytest.mark.parametrize("keep", [
    watched(adapt=2047, lms=(1900, 2048)), watched(adapt=2048, train=3, lms=(1900, 2048)),
    watched(adapt=2048, lms=(1000, 2048)), watched(adapt=2048, states=(7,), lms=(1900, 2048))])
def test_keep_adapt_short_of_lms_fails(keep):
    assert not checks.check_keep_adapt(gated(keep=keep))[0]


def test_keep_adapt_needs_locked():
    assert not checks.check_keep_adapt(gated(state="FAIL"))[0]


def test_clocks_stopped_in_fail():
    result = dict(trained(state="FAIL", cause=2), clocks=watched(states=(7,)))
    assert checks.check_clocks_stopped_in_fail(result)[0]
    assert not checks.check_clocks_stopped_in_fail(dict(result, clocks=watched(states=(7,), adapt=5)))[0]
    assert not checks.check_clocks_stopped_in_fail(dict(result, clocks=watched(states=(7,), train=5)))[0]
    assert not checks.check_clocks_stopped_in_fail(dict(result, clocks=watched(states=(7,), control=5)))[0]
    assert not checks.check_clocks_stopped_in_fail(dict(result, state="LOCKED"))[0]


# REGISTERS IN LOCKED
def dump(h1_scale=46, level_even=40, level_odd=-20, trims=(3, -5, 0, 7, -250)):
    registers = [0] * 32
    registers[0x06], registers[0x07] = level_even & 0xFFFF, level_odd & 0xFFFF
    for address, trim in zip((0x08, 0x09, 0x0A, 0x0B, 0x0C), trims):
        registers[address] = trim & 0xFFFF
    registers[0x16], registers[0x17], registers[0x1F] = 0x1234, 100, h1_scale
    return registers


def test_h1_thresholds_known_answer():
    # difference 60: (60 x 46 + 16) >> 5 = 86, and (60 x 23 + 16) >> 5 = 43
    assert checks.h1_thresholds(dump()) == {"thr_e_a": 89, "thr_e_b": -91, "thr_o_a": 93, "thr_o_b": -256}
    assert checks.h1_thresholds(dump(h1_scale=23))["thr_e_a"] == 46
    # a negative difference rounds toward minus infinity, as the arithmetic shift does
    assert checks.h1_thresholds(dump(level_even=-20, level_odd=40))["thr_e_a"] == -86 + 3


def locked_writes(edges=None, after=None, codes_after=None, refused=0x0106, cleared=0x0006, states=(6,)):
    writes = [[0x16, 0x1234], [0x17, 100], [0x1F, 46]]
    return dict(trained(), idle=watched(clk100=513), locked_writes={
        "taken": writes, "count": 5, "edges": edges or {"clk100": 40, "reg_clk": 5},
        "before": dump(h1_scale=23), "after": after or dump(),
        "codes_before": checks.h1_thresholds(dump(h1_scale=23)),
        "codes_after": codes_after or checks.h1_thresholds(dump()),
        "refused_status": refused, "cleared_status": cleared, "states": list(states)})


def test_locked_writes_pass():
    assert checks.check_locked_writes(locked_writes())[0]
    assert checks.check_register_clock_idle(locked_writes())[0]


@pytest.mark.parametrize("case", [
    {"edges": {"clk100": 40, "reg_clk": 40}}, {"edges": {"clk100": 40, "reg_clk": 4}},
    {"after": dump(h1_scale=23)}, {"codes_after": checks.h1_thresholds(dump(h1_scale=23))},
    {"codes_after": dict(checks.h1_thresholds(dump()), thr_o_b=-255)},
    {"refused": 0x0006}, {"cleared": 0x0106}, {"states": (6, 7)}])
def test_locked_writes_missed_fail(case):
    assert not checks.check_locked_writes(locked_writes(**case))[0]


def test_locked_writes_garbled_or_missing():
    result = locked_writes()
    del result["locked_writes"]["codes_after"]["thr_o_a"]
    with pytest.raises(checks.CaseError):
        checks.check_locked_writes(result)
    with pytest.raises(checks.CaseError):
        checks.check_locked_writes(trained())


def test_register_clock_idle_fails_on_any_gated_edge():
    for idle in (watched(clk100=513, registers=1), watched(clk100=513, control=513), watched(clk100=513, train=2),
                 watched(clk100=513, states=(6, 0))):
        assert not checks.check_register_clock_idle(dict(locked_writes(), idle=idle))[0]
    assert not checks.check_register_clock_idle(dict(locked_writes(), state="FAIL"))[0]
    with pytest.raises(checks.CaseError, match="clk100"):
        checks.check_register_clock_idle(dict(locked_writes(), idle=watched(clk100=0)))
