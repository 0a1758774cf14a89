STATUS_ADDRESS = 0x01
SEARCH_BEST = 0x0F
SEARCH_SECOND = 0x10
SEARCH_MARGIN = 0x17
SEARCH_RESULT = 0x1D
SEARCH_FLOOR = 0x1E
WINNER_TIED = 1 << 3       # SEARCH_RESULT
TRIMS = {"e_a": 0x08, "e_b": 0x09, "o_a": 0x0B, "o_b": 0x0C}
REFUSED = 1 << 8
SLIDING_OFF = 1 << 10
LOCKED_CODE = 6            # STATUS state field
FAIL_CODE = 7
GATED_CLOCKS = ("train_clk", "adapt_clk", "reg_clk", "control_clk")
CLOCKS = ("clk100",) + GATED_CLOCKS


class CaseError(ValueError):
    """A result that lacks what its case needs."""


def field(result, key):
    if not isinstance(result, dict) or key not in result:
        raise CaseError(f"result has no {key}")
    return result[key]


def placed(result):
    """hs_pos as a cursor, or None when the position code is outside 0 to 5."""
    position = field(result, "hs_pos")
    if not isinstance(position, int) or not 0 <= position <= 5:
        return None
    return position + 3


def states_seen(result):
    history = field(result, "history")
    try:
        return [entry[1] for entry in history]
    except (TypeError, IndexError) as error:
        raise CaseError(f"garbled history {history!r}") from error


def status_bits(value):
    if not isinstance(value, int) or not 0 <= value < 1 << 16:
        raise CaseError(f"garbled STATUS {value!r}")
    return value


def sliding_off(result):
    """STATUS bit 10 at the end of the run: the search left the sliding tap off."""
    return bool(status_bits(field(result, "status")) & SLIDING_OFF)


def check_locked(result):
    """LOCKED with the sliding tap on the link's echo cursor."""
    state = field(result, "state")
    echo = field(result, "echo_cursor")
    if state != "LOCKED":
        return False, f"ends in {state} cause {field(result, 'cause')}, expected LOCKED"
    if sliding_off(result):
        return False, "LOCKED with the sliding tap left off (STATUS bit 10)"
    cursor = placed(result)
    if echo is None or cursor != echo:
        return False, f"LOCKED with the sliding tap on cursor {cursor}, echo on {echo}"
    return True, f"LOCKED at {field(result, 'locked_ui')} UI, sliding tap on cursor {cursor} as the echo"


def check_fail(result, cause):
    """FAIL with the given cause, never having passed through LOCKED."""
    state = field(result, "state")
    seen = field(result, "cause")
    if "LOCKED" in states_seen(result):
        return False, f"passed through LOCKED before {state}"
    if state != "FAIL" or seen != cause:
        return False, f"ends in {state} cause {seen}, expected FAIL cause {cause}"
    return True, f"FAIL cause {cause} after {' '.join(states_seen(result))}"


def check_sliding_rail(result):
    """FAIL cause 4 at the end of TRACK with the sliding tap at its rail, not another code."""
    passed, text = check_fail(result, 4)
    if not passed:
        return passed, text
    seen = states_seen(result)
    code = field(result, "codes")["hs_code"]
    if len(seen) < 2 or seen[-2] != "TRACK":
        return False, f"FAIL cause 4 came from {seen[-2] if len(seen) > 1 else 'nowhere'}, not TRACK"
    if abs(code) != 31:
        return False, f"FAIL cause 4 with hs_code {code}, not at its rail"
    return True, f"FAIL cause 4 at the end of TRACK with hs_code {code}"


def check_ambiguous(result):
    """An ambiguous search, and no placement of the sliding tap on the way."""
    seen = states_seen(result)
    if "TRACK" in seen or "LOCKED" in seen:
        return False, (f"search placed the tap on cursor {placed(result)} "
                       f"(echo {field(result, 'echo_cursor')}) and went on to {seen[-1]}")
    passed, text = check_fail(result, 3)
    if passed and sliding_off(result):
        return False, "FAIL cause 3 with STATUS bit 10 set"
    return passed, text


def register(result, address):
    dump = field(result, "registers")
    if not isinstance(dump, list) or len(dump) <= address or not isinstance(dump[address], int):
        raise CaseError(f"register dump lacks {address:#04x}")
    return dump[address]


def signed16(value):
    return value - (1 << 16) if value & 0x8000 else value


def check_tap_off(result):
    """LOCKED through TRACK with STATUS bit 10 set, the sliding code at 0 in every trace row, and
    SEARCH_BEST under the floor in SEARCH_FLOOR."""
    state = field(result, "state")
    seen = states_seen(result)
    if state != "LOCKED":
        return False, f"ends in {state} cause {field(result, 'cause')}, expected LOCKED with the sliding tap off"
    if "SEARCH" not in seen or "TRACK" not in seen[seen.index("SEARCH"):]:
        return False, f"LOCKED without SEARCH and then TRACK ({' '.join(seen)})"
    if not sliding_off(result):
        return False, f"LOCKED with STATUS bit 10 clear and the sliding tap on cursor {placed(result)}"
    trace = field(result, "trace")
    try:
        codes = [row[1]["hs_code"] for row in trace] + [field(result, "codes")["hs_code"]]
    except (TypeError, IndexError, KeyError) as error:
        raise CaseError(f"garbled trace ({error!r})") from error
    if len(codes) < 2:
        raise CaseError("the trace is empty")
    moved = [code for code in codes if code != 0]
    if moved:
        return False, f"STATUS bit 10 set, but hs_code moved to {moved[0]}"
    best, floor = register(result, SEARCH_BEST), register(result, SEARCH_FLOOR) & 0xFFF
    if best >= floor:
        return False, f"sliding tap off with SEARCH_BEST {best} at or above the floor {floor}"
    return True, (f"LOCKED at {field(result, 'locked_ui')} UI with the sliding tap off (STATUS bit 10, hs_code 0 "
                  f"throughout), SEARCH_BEST {best} under the floor {floor}")


def check_margin_ambiguous(result):
    """An ambiguous search whose untied winner reached the floor but led by less than SEARCH_MARGIN."""
    passed, text = check_ambiguous(result)
    if not passed:
        return passed, text
    best, second = register(result, SEARCH_BEST), register(result, SEARCH_SECOND)
    floor, margin = register(result, SEARCH_FLOOR) & 0xFFF, register(result, SEARCH_MARGIN)
    if register(result, SEARCH_RESULT) & WINNER_TIED:
        return False, "ambiguous on a tied winner, not on the margin"
    if best < floor:
        return False, f"SEARCH_BEST {best} under the floor {floor}, so the margin was not judged"
    if best - second >= margin:
        return False, f"ambiguous with a lead of {best - second} at or above the margin {margin}"
    return True, f"FAIL cause 3, SEARCH_BEST {best} over the floor {floor}, lead {best - second} under the margin {margin}"


def check_restart_tap_off(result):
    """A restart clears STATUS bit 10 before CAL, and the training leaves the tap off again."""
    before = field(result, "before_restart")
    if field(before, "state") != "LOCKED" or not status_bits(field(before, "status")) & SLIDING_OFF:
        return False, "the first training did not lock with the sliding tap off, so the clear is not tested"
    seen = states_seen(result)
    if "CAL" not in seen or field(result, "cal_batches") == 0:
        return False, f"no CAL after the restart ({' '.join(seen)})"
    stale = field(result, "cal_sliding_off")
    if stale:
        return False, f"STATUS bit 10 still set in {stale} CAL words after the restart"
    passed, text = check_tap_off(result)
    if not passed:
        return False, "after restart: " + text
    return True, f"STATUS bit 10 clear through CAL after the restart, then {text}"


def h1_errors(result, data_lsb):
    """h1 of the link (mean of the halves, V) and each data slicer's code less its trim against
    +h1 (A) or -h1 (B), in data-slicer LSB."""
    codes = field(result, "codes")
    cursors = field(result, "main_cursors")
    try:
        h1 = (cursors["even"][1] + cursors["odd"][1]) / 2
    except (KeyError, IndexError, TypeError) as error:
        raise CaseError(f"garbled main cursors {cursors!r}") from error
    errors = {}
    for name, address in TRIMS.items():
        sign = 1 if name.endswith("a") else -1
        code = codes["thr_" + name] - signed16(register(result, address))
        errors[name] = code - sign * h1 / data_lsb
    return h1, errors


def check_h1_thresholds(result, data_lsb, tolerance, least_h1):
    """LOCKED with A and B at +h1 and -h1 within tolerance data-slicer LSB, on a link whose h1 is large."""
    state = field(result, "state")
    if state != "LOCKED":
        return False, f"ends in {state} cause {field(result, 'cause')}, expected LOCKED"
    h1, errors = h1_errors(result, data_lsb)
    if abs(h1) < least_h1:
        return False, f"h1 of the link is {h1 * 1e3:.1f} mV, under the {least_h1 * 1e3:.0f} mV this case needs"
    worst = max(errors, key=lambda name: abs(errors[name]))
    text = ", ".join(f"{name} {errors[name]:+.1f}" for name in errors)
    if abs(errors[worst]) > tolerance:
        return False, f"h1 {h1 * 1e3:.1f} mV, thresholds off by {text} data-slicer LSB"
    return True, f"h1 {h1 * 1e3:.1f} mV, A and B within {abs(errors[worst]):.1f} data-slicer LSB ({text})"


def check_prbs_clean(result):
    """Checker locked on PRBS7 after training and counted no error over the window."""
    check = field(result, "prbs7")
    if not check.get("ran"):
        return False, "no PRBS7 traffic, training did not lock"
    if not check["locked"]:
        return False, f"checker not locked after {check['lock_uis']} UI of PRBS7"
    if check["bits"] <= 0:
        return False, "no bits checked"
    if check["errors"] != 0 or not check["still_locked"]:
        return False, f"{check['errors']} errors in {check['bits']} bits, locked {check['still_locked']}"
    return True, f"0 errors in {check['bits']} PRBS7 bits after lock"


def check_injected(result):
    """Every bit error injected at the logic's input is counted, once."""
    check = field(result, "injection")
    if not check.get("ran"):
        return False, "no injection, PRBS7 check did not run"
    injected, counted = check["injected"], check["counted"]
    if injected <= 0:
        return False, "no error was injected"
    if counted != injected:
        return False, f"{counted} errors counted for {injected} injected"
    return True, f"{counted} errors counted for {injected} injected"


def check_restart(result):
    """A restart from LOCKED recalibrates with h2 and hs at zero and locks again."""
    before = field(result, "before_restart")
    if before.get("state") != "LOCKED":
        return False, f"first training ends in {before.get('state')}, expected LOCKED"
    codes = before["codes"]
    if codes["h2_code"] == 0 and codes["hs_code"] == 0:
        return False, "both taps were zero before the restart, so the CAL hold is not tested"
    seen = states_seen(result)
    if "CAL" not in seen or field(result, "cal_batches") == 0:
        return False, f"no CAL after the restart ({' '.join(seen)})"
    violations = field(result, "cal_tap_violations")
    if violations:
        return False, f"h2_code or hs_code not zero in {violations} CAL words"
    locked, text = check_locked(result)
    if not locked:
        return False, "after restart: " + text
    return True, (f"CAL with h2 and hs at zero (were {codes['h2_code']} and {codes['hs_code']}), "
                  f"then {text}")


def register_changes(before, after):
    """Addresses whose read value differs, STATUS aside."""
    if len(before) != len(after) or not before:
        raise CaseError("register dumps differ in length")
    return [address for address, (old, new) in enumerate(zip(before, after))
            if address != STATUS_ADDRESS and old != new]


def check_refused(result, name):
    """A bad write sets STATUS bit 8 and leaves every register as it was."""
    writes = field(result, "writes")
    if name not in writes:
        raise CaseError(f"no write {name}")
    write = writes[name]
    changed = register_changes(write["before"], write["after"])
    if not write["status"] & REFUSED:
        return False, f"write of {write['data']:#x} to {write['address']:#04x} not refused"
    if changed:
        return False, f"refused write changed {' '.join(f'{a:#04x}' for a in changed)}"
    if write["status_cleared"] & REFUSED:
        return False, "STATUS bit 8 still set after writing STATUS"
    return True, f"write of {write['data']:#x} to {write['address']:#04x} refused, registers unchanged"


def check_accepted(result, name):
    """A good write is taken and does not set STATUS bit 8."""
    write = field(result, "writes")[name]
    if write["status"] & REFUSED:
        return False, f"write of {write['data']:#x} to {write['address']:#04x} refused"
    if write["after"][write["address"]] != write["data"]:
        return False, f"register {write['address']:#04x} reads {write['after'][write['address']]:#x}"
    changed = [a for a in register_changes(write["before"], write["after"]) if a != write["address"]]
    if changed:
        return False, f"write also changed {' '.join(f'{a:#04x}' for a in changed)}"
    return True, f"write of {write['data']:#x} to {write['address']:#04x} taken"


# CLOCK GATING
def clock_counts(watch, where):
    """Edges of clk100 and of the gated clocks over a watched stretch."""
    if not isinstance(watch, dict):
        raise CaseError(f"no {where} stretch")
    edges = watch.get("edges")
    if not isinstance(edges, dict) or any(not isinstance(edges.get(name), int) for name in CLOCKS):
        raise CaseError(f"garbled clock counts in the {where} stretch")
    if edges["clk100"] <= 0:
        raise CaseError(f"clk100 did not run in the {where} stretch")
    return edges


def running(edges):
    counts = ", ".join(f"{name} {edges[name]}" for name in GATED_CLOCKS if edges[name])
    return f"{counts} edges over {edges['clk100']} of clk100"


def check_gated_locked(result):
    """In LOCKED with PRBS7 traffic the gated clocks stand still while the checker counts."""
    mission = field(result, "mission")
    edges = clock_counts(mission, "mission")
    if mission["states"] != [LOCKED_CODE]:
        return False, f"left LOCKED during the stretch (states {mission['states']})"
    if any(edges[name] for name in GATED_CLOCKS):
        return False, f"gated clocks ran in LOCKED: {running(edges)}"
    if mission["injected"] <= 0 or mission["counted"] != mission["injected"] or not mission["checker_locked"]:
        return False, f"checker counted {mission['counted']} errors for {mission['injected']} injected"
    return True, (f"no gated clock edge over {edges['clk100']} clk100 periods of PRBS7, "
                  f"{mission['counted']} errors counted for {mission['injected']} injected")


def check_keep_adapt(result):
    """With keep_adapt, LMS and the statistics keep their clock in LOCKED and the codes move."""
    if field(result, "state") != "LOCKED":
        return False, f"training with keep_adapt ends in {result['state']}"
    watch = field(result, "keep_adapt")
    edges = clock_counts(watch, "keep_adapt")
    if watch["states"] != [LOCKED_CODE]:
        return False, f"left LOCKED during the stretch (states {watch['states']})"
    if edges["adapt_clk"] != edges["clk100"]:
        return False, f"adapt_clk {edges['adapt_clk']} edges against {edges['clk100']} of clk100"
    if edges["train_clk"]:
        return False, f"train_clk ran {edges['train_clk']} edges in LOCKED"
    if 2 * watch["lms_changes"] < watch["lms_periods"]:
        return False, f"LMS accumulators moved in {watch['lms_changes']} of {watch['lms_periods']} periods"
    return True, (f"adapt_clk on every clk100 edge ({edges['clk100']}), train_clk still, "
                  f"LMS accumulators moved in {watch['lms_changes']} of {watch['lms_periods']} periods")


def check_clocks_stopped_in_fail(result):
    """Once in FAIL the gated clocks stand still."""
    if field(result, "state") != "FAIL":
        return False, f"ends in {result['state']}, expected FAIL"
    watch = field(result, "clocks")
    edges = clock_counts(watch, "FAIL")
    if watch["states"] != [FAIL_CODE]:
        return False, f"left FAIL during the stretch (states {watch['states']})"
    if any(edges[name] for name in GATED_CLOCKS):
        return False, f"gated clocks ran in FAIL: {running(edges)}"
    return True, f"no gated clock edge over {edges['clk100']} clk100 periods in FAIL"


# REGISTERS IN LOCKED
H1_SCALE_ADDRESS = 0x1F
LEVELS = (0x06, 0x07)                       # LEVEL_EVEN, LEVEL_ODD


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def h1_thresholds(registers):
    """Thresholds of A and B that the RTL derives from the levels, the trims and H1_SCALE."""
    level_even, level_odd = (signed(registers[address], 16) for address in LEVELS)
    product = (level_even - level_odd) * registers[H1_SCALE_ADDRESS] + 16
    h1 = max(-512, min(511, product >> 5))
    signs = {"e_a": 1, "e_b": -1, "o_a": 1, "o_b": -1}
    return {f"thr_{key}": max(-256, min(255, sign * h1 + signed(registers[TRIMS[key]], 16)))
            for key, sign in signs.items()}


def check_register_clock_idle(result):
    """In LOCKED without a write the register and control clocks stand still."""
    if field(result, "state") != "LOCKED":
        return False, f"training ends in {result['state']}"
    idle = field(result, "idle")
    edges = clock_counts(idle, "idle")
    if idle["states"] != [LOCKED_CODE]:
        return False, f"left LOCKED during the stretch (states {idle['states']})"
    if any(edges[name] for name in GATED_CLOCKS):
        return False, f"gated clocks ran in LOCKED without a write: {running(edges)}"
    return True, f"no gated clock edge over {edges['clk100']} clk100 periods in LOCKED without a write"


def check_locked_writes(result):
    """Writes in LOCKED are taken and read back, a refused one sets STATUS bit 8 until STATUS is
    written, the register clock takes one edge a write, and A and B follow a new H1_SCALE."""
    writes = field(result, "locked_writes")
    try:
        taken, before, after = writes["taken"], writes["before"], writes["after"]
        edges, count = writes["edges"], writes["count"]
        codes_before, codes_after = writes["codes_before"], writes["codes_after"]
        refused, cleared = writes["refused_status"], writes["cleared_status"]
        expected_before, expected_after = h1_thresholds(before), h1_thresholds(after)
        moved = {key: codes_after[key] for key in expected_after if codes_after[key] != codes_before[key]}
        wrong = {key: (codes_after[key], value) for key, value in expected_after.items() if codes_after[key] != value}
        stale = {key: (codes_before[key], value) for key, value in expected_before.items() if codes_before[key] != value}
        unread = [address for address, data in taken if after[address] != data]
    except (KeyError, IndexError, TypeError) as error:
        raise CaseError(f"garbled register record ({error})") from error
    if writes["states"] != [LOCKED_CODE]:
        return False, f"left LOCKED during the writes (states {writes['states']})"
    if unread:
        return False, f"written registers read otherwise: {' '.join(f'{a:#04x}' for a in unread)}"
    if not refused & REFUSED or cleared & REFUSED:
        return False, f"STATUS {refused:#06x} after the refused write, {cleared:#06x} after clearing"
    if edges["reg_clk"] != count:
        return False, f"register clock took {edges['reg_clk']} edges for {count} writes"
    if stale or wrong or not moved:
        return False, f"A and B do not follow H1_SCALE (code, expected): before {stale}, after {wrong}"
    return True, (f"{count} writes in LOCKED on {edges['reg_clk']} register clock edges, read back, "
                  f"refused one reported and cleared, A and B moved with H1_SCALE to "
                  f"{' '.join(f'{key} {value}' for key, value in sorted(moved.items()))}")
