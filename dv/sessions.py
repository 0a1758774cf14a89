import json
import os

import cocotb
from cocotb.triggers import Timer

from dv.harness import CTLE, CTRL, FAIL, LOCKED, PRBS_ERRORS, STATUS, ChangeCounter, EdgeCounter, LinkBench

REGISTER_COUNT = 32
UI_GUARD = 256
TRACE_STEP = 256
CHECKER_LOCKED = 1 << 9
RUN = 1 << 0                   # CTRL
KEEP_ADAPT = 1 << 1
CLOCKS = ("clk100", "train_clk", "adapt_clk", "reg_clk", "control_clk")
LMS_TAPS = ("tap_level_even", "tap_level_odd", "tap_h2", "tap_hs")


def load_config():
    with open(os.environ["DV_CONFIG"]) as handle:
        return json.load(handle)


def make_link(settings):
    from model.link import Link
    from model.pulse import PRECURSORS

    link = Link.from_file(settings["params"], echo_ui=settings["echo_ui"], pattern=settings["pattern"],
                          seed=settings["seed"], noise=settings.get("noise", True))
    for key, volts in settings.get("offsets", {}).items():
        if key not in link.offsets:
            raise KeyError(f"no slicer offset {key}")
        link.offsets[key] = volts
    for cursor, volts in settings.get("cursors", []):
        link.add_cursor(link.echo_cursor if cursor == "echo" else cursor, volts)
    if settings.get("invert_echo"):
        # The connectors also reshape the main pulse (h0 and h1 of the echo alone are tens of mV),
        # so only the echo from cursor 2 on is mirrored.
        echo, edge = echo_alone(link)
        for k, (volts, edge_volts) in enumerate(zip(echo, edge), start=-PRECURSORS):
            if k >= 2:
                link.add_cursor(k, -2 * volts, -2 * edge_volts)
    if settings.get("leading_share") is not None:
        # the raised leading lobe keeps the sign opposite to the centre's
        share = settings["leading_share"]
        raised = [-share * echo[link.echo_cursor + PRECURSORS] - echo[link.echo_cursor - 1 + PRECURSORS]
                  for echo in echo_alone(link)]
        link.add_cursor(link.echo_cursor - 1, *raised)
    return link


def echo_alone(link):
    """The echo alone at the sampling instant and at the slicer clock edge."""
    if link.echo is None or link.edge_echo is None:
        raise ValueError("the link has no echo to change")
    return list(link.echo), list(link.edge_echo)


def main_cursors(link, code):
    """h0 and h1 of each half at the given CTLE code, added cursors included, in volts."""
    from model.pulse import PRECURSORS

    even, odd = link.cursors(code)
    return {"even": [float(even[PRECURSORS]), float(even[1 + PRECURSORS])],
            "odd": [float(odd[PRECURSORS]), float(odd[1 + PRECURSORS])]}


def save(config, result):
    with open(config["result"], "w") as handle:
        json.dump(result, handle)


async def dump(bench):
    return [await bench.read(address) for address in range(REGISTER_COUNT)]


async def start(dut, config):
    bench = LinkBench(dut, make_link(config["link"]), config.get("divider_phase", 0))
    await bench.start()
    await bench.settle_reset()
    return bench


async def begin_training(bench, config):
    for address, data, *mask in config.get("setup_writes", []):
        if mask:
            data = (await bench.read(address) & ~mask[0]) | (data & mask[0])
        await bench.write(address, data)
    if config.get("ctle_code") is not None:
        await bench.write(CTLE, config["ctle_code"])
    await bench.write(CTRL, 1)
    bench.restart_origin()


async def training(bench, config):
    await begin_training(bench, config)
    await bench.run(config["uis"], bench.settled(config["hold_uis"]))
    result = bench.summary()
    result["registers"] = await dump(bench)
    result["main_cursors"] = main_cursors(bench.link, result["codes"]["ctle_code"])
    return result


def finish(bench, config, result):
    result["stray_changes"] = bench.stray_changes()
    save(config, result)


async def watch_clocks(bench, uis, flips=0, spacing=1):
    """Streams uis UI, optionally with flips bit errors, counting the clocks' edges and the
    clk100 periods in which an LMS accumulator moved."""
    logic = bench.dut.dut
    edges = EdgeCounter(logic, CLOCKS)
    lms = ChangeCounter(logic.clk100, [getattr(logic.adapt, tap).accumulator for tap in LMS_TAPS])
    states = set()
    base = bench.prbs_errors
    first_flip = bench.ui + UI_GUARD
    bench.inject([first_flip + spacing * k for k in range(flips)])
    flipped = bench.flipped
    edges.start()
    lms.start()
    end_ui = bench.ui + uis
    while bench.ui < end_ui:
        await bench.run(min(TRACE_STEP, end_ui - bench.ui))
        states.add(bench.state)
    counts = edges.stop()
    lms_counts = lms.stop()
    return {"uis": uis, "edges": counts, "lms_changes": lms_counts["changes"], "lms_periods": lms_counts["periods"],
            "states": sorted(states), "injected": bench.flipped - flipped, "counted": bench.prbs_errors - base}


# TRAINING
@cocotb.test()
async def train(dut):
    config = load_config()
    bench = await start(dut, config)
    result = await training(bench, config)
    if config.get("clock_uis"):
        result["clocks"] = await watch_clocks(bench, config["clock_uis"])
    finish(bench, config, result)


# TRAINING, THEN PRBS7 TRAFFIC AND INJECTED ERRORS
@cocotb.test()
async def train_then_check(dut):
    config = load_config()
    bench = await start(dut, config)
    result = await training(bench, config)
    result["prbs7"] = {"ran": False}
    result["injection"] = {"ran": False}
    if bench.state != LOCKED:
        finish(bench, config, result)
        return

    # The PRBS7 link is a second model instance with the same channel, so its first
    # UIs see no history. The count is cleared well after the checker locks.
    check = config["prbs7"]
    bench.link = make_link(dict(config["link"], pattern="prbs7"))
    locked = await bench.run(check["lock_uis"], lambda b: b.status & CHECKER_LOCKED)
    await bench.run(check["settle_uis"])
    await bench.write(PRBS_ERRORS, 0)
    cleared_ui = bench.ui
    await bench.run(check["uis"])
    result["prbs7"] = {
        "ran": True, "locked": bool(locked), "lock_uis": check["lock_uis"],
        "bits": bench.ui - cleared_ui, "errors": bench.prbs_errors,
        "still_locked": bool(bench.status & CHECKER_LOCKED),
    }

    # Flips step by an odd count of UI, so they visit every bit of a capture and a word.
    base = bench.prbs_errors
    flips = [bench.ui + UI_GUARD + check["flip_spacing"] * k for k in range(check["flips"])]
    bench.inject(flips)
    await bench.run(flips[-1] - bench.ui + 4 * UI_GUARD)
    result["injection"] = {"ran": True, "injected": bench.flipped, "counted": bench.prbs_errors - base}
    finish(bench, config, result)


# RESTART FROM LOCKED
@cocotb.test()
async def restart(dut):
    config = load_config()
    bench = await start(dut, config)
    before = await training(bench, config)
    if bench.state != LOCKED:
        result = dict(before, before_restart=before)
        finish(bench, config, result)
        return
    await bench.write(CTRL, 1)
    bench.restart_origin()
    await bench.run(config["uis"], bench.settled(config["hold_uis"]))
    result = bench.summary()
    result["registers"] = await dump(bench)
    result["before_restart"] = {"state": before["state"], "codes": before["codes"], "status": before["status"]}
    finish(bench, config, result)


# REGISTER WRITES
@cocotb.test()
async def registers(dut):
    config = load_config()
    bench = await start(dut, config)
    writes = {}
    for name, address, data in config["writes"]:
        before = await dump(bench)
        await bench.write(address, data)
        status = await bench.read(STATUS)
        after = await dump(bench)
        await bench.write(STATUS, 0)
        writes[name] = {"address": address, "data": data, "before": before, "after": after,
                        "status": status, "status_cleared": await bench.read(STATUS)}
    result = bench.summary()
    result["writes"] = writes
    finish(bench, config, result)


# CLOCK GATING: MISSION MODE, RESTART WITH keep_adapt, LMS IN LOCKED
@cocotb.test()
async def gating(dut):
    config = load_config()
    bench = await start(dut, config)
    before = await training(bench, config)
    if bench.state != LOCKED:
        finish(bench, config, dict(before, before_restart=before))
        return

    check = config["prbs7"]
    bench.link = make_link(dict(config["link"], pattern="prbs7"))
    await bench.run(check["lock_uis"], lambda b: b.status & CHECKER_LOCKED)
    await bench.run(check["settle_uis"])
    mission = await watch_clocks(bench, check["uis"], check["flips"], check["flip_spacing"])
    mission["checker_locked"] = bool(bench.status & CHECKER_LOCKED)

    bench.link = make_link(config["link"])
    await bench.write(CTRL, RUN | KEEP_ADAPT)
    bench.restart_origin()
    await bench.run(config["uis"], bench.settled(config["hold_uis"]))
    result = bench.summary()
    result["registers"] = await dump(bench)
    result["before_restart"] = {"state": before["state"], "codes": before["codes"], "status": before["status"]}
    result["mission"] = mission
    result["keep_adapt"] = await watch_clocks(bench, check["uis"]) if bench.state == LOCKED else None
    finish(bench, config, result)


# REGISTERS IN LOCKED: THE REGISTER CLOCK RUNS FOR WRITES ALONE
@cocotb.test()
async def locked_writes(dut):
    config = load_config()
    bench = await start(dut, config)
    result = await training(bench, config)
    result["idle"] = None
    result["locked_writes"] = None
    if bench.state != LOCKED:
        finish(bench, config, result)
        return

    result["idle"] = await watch_clocks(bench, config["idle_uis"])
    before = await dump(bench)
    codes_before = dict(bench.codes)
    edges = EdgeCounter(bench.dut.dut, CLOCKS)
    edges.start()
    await bench.write(config["read_only"], 1)
    refused = await bench.read(STATUS)
    await bench.write(STATUS, 0)
    cleared = await bench.read(STATUS)
    for address, data in config["locked_writes"]:
        await bench.write(address, data)
    counts = edges.stop()
    await bench.run(UI_GUARD)
    result["locked_writes"] = {
        "taken": config["locked_writes"], "count": len(config["locked_writes"]) + 2, "edges": counts,
        "before": before, "after": await dump(bench), "codes_before": codes_before, "codes_after": dict(bench.codes),
        "refused_status": refused, "cleared_status": cleared, "states": sorted({bench.state}),
    }
    finish(bench, config, result)


# WAVEFORMS FOR POWER
# Training is dumped from reset to the first LOCKED, mission mode over PRBS7 traffic after lock.
@cocotb.test()
async def dump_training(dut):
    config = load_config()
    # The dump starts inside reset, after the testbench's own start-up at time zero.
    await Timer(1, "ns")
    dut.dump_start.value = 1
    bench = await start(dut, config)
    await begin_training(bench, config)
    await bench.run(config["uis"], lambda b: b.state in (LOCKED, FAIL))
    finish(bench, config, bench.summary())


@cocotb.test()
async def dump_mission(dut):
    config = load_config()
    bench = await start(dut, config)
    result = await training(bench, config)
    if bench.state == LOCKED:
        check = config["prbs7"]
        bench.link = make_link(dict(config["link"], pattern="prbs7"))
        await bench.run(check["lock_uis"], lambda b: b.status & CHECKER_LOCKED)
        await bench.run(check["settle_uis"])
        dut.dump_start.value = 1
        result["mission"] = await watch_clocks(bench, check["uis"])
    finish(bench, config, result)
