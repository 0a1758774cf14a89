import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge

# STATUS FIELDS
STATES = ("RESET", "LOAD", "CAL", "ADAPT", "SEARCH", "TRACK", "LOCKED", "FAIL")
CAL = STATES.index("CAL")
LOCKED = STATES.index("LOCKED")
FAIL = STATES.index("FAIL")

# REGISTERS
CTRL = 0x00
STATUS = 0x01
CTLE = 0x02
PRBS_ERRORS = 0x0E
SLIDING_OFF = 1 << 10          # STATUS bit 10

UI_PER_BATCH = 16              # four clk400 captures of four bits per clk100 period
TRACE_UI = 256


def sign_magnitude(value):
    magnitude = value & 0x1F
    return -magnitude if value & 0x20 else magnitude


def twos_complement(value, bits):
    return value - (1 << bits) if value & (1 << (bits - 1)) else value


def decode_codes(bus):
    """Split the testbench's 75-bit code probe into the model's code dict."""
    if not 0 <= bus < 1 << 75:
        raise ValueError(f"code probe out of range: {bus:#x}")
    codes = {
        "ctle_code": bus & 0x7,
        "h2_code": sign_magnitude(bus >> 3 & 0x3F),
        "hs_code": sign_magnitude(bus >> 9 & 0x3F),
        "hs_pos": bus >> 15 & 0x7,
    }
    for index, key in enumerate(("thr_e_a", "thr_e_b", "thr_e_x", "thr_o_a", "thr_o_b", "thr_o_x")):
        codes[key] = twos_complement(bus >> (18 + 9 * index) & 0x1FF, 9)
    codes["cal_en"] = bus >> 72 & 0x1
    codes["cal_force"] = bus >> 73 & 0x3
    return codes


def decode_status(status):
    """STATUS register fields: state name, FAIL cause, refused write, checker locked, sliding tap off."""
    if not 0 <= status < 1 << 16:
        raise ValueError(f"status out of range: {status:#x}")
    return {
        "state": STATES[status & 0xF] if status & 0xF < len(STATES) else f"UNKNOWN{status & 0xF}",
        "cause": status >> 4 & 0xF,
        "refused": status >> 8 & 0x1,
        "prbs_locked": status >> 9 & 0x1,
        "sliding_off": status >> 10 & 0x1,
    }


def flip_mask(first_ui, uis):
    """Bits of a batch's stim word (four bytes of {rx_err, rx_data}) that carry the given UIs."""
    mask = 0
    for ui in uis:
        offset = ui - first_ui
        if not 0 <= offset < UI_PER_BATCH:
            raise ValueError(f"UI {ui} is outside the batch from {first_ui}")
        mask |= 1 << (8 * (offset // 4) + offset % 4)
    return mask


def resolved(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise RuntimeError(f"{name} is unknown ({value}) at {cocotb.utils.get_sim_time('ns')} ns")
    return value.to_unsigned()


class LinkBench:
    """Plays Link.capture() into the logic once per clk100 period and watches the outputs."""

    def __init__(self, dut, link, divider_phase=0):
        self.dut = dut
        self.link = link
        self.divider_phase = divider_phase
        self.ui = 0
        self.origin_ui = 0
        self.codes = None
        self.status = 0
        self.prbs_errors = 0
        self.state = 0
        self.state_ui = 0
        self.history = []            # (ui, state, cause) at every state change
        self.trace = []
        self.locked_ui = None
        self.cal_batches = 0
        self.cal_tap_violations = 0  # batches in CAL with h2_code or hs_code not zero
        self.cal_sliding_off = 0     # batches in CAL with STATUS bit 10 set
        self.flips = []              # UIs whose rx_data bit is inverted on its way to the logic
        self.flipped = 0
        self._waiters = []
        self._bus = None

    # STREAM
    async def start(self):
        """Reset runs from time 0 in the testbench; the stream starts with it."""
        await RisingEdge(self.dut.wake)
        codes = decode_codes(resolved(self.dut.codes, "codes"))

        # The captures that fell before the first clk100 edge are dropped, so the word
        # boundary sits divider_phase captures into the stream.
        for _ in range(self.divider_phase):
            self.link.capture(codes)
        self.ui = 4 * self.divider_phase
        self._batch()
        cocotb.start_soon(self._stream())

    async def _stream(self):
        wake = RisingEdge(self.dut.wake)
        while True:
            await wake
            self._batch()

    def _batch(self):
        dut = self.dut
        bus = dut.codes.value
        if bus != self._bus:
            if not bus.is_resolvable:
                raise RuntimeError(f"unknown code output {bus} at UI {self.ui}")
            self._bus = bus
            self.codes = decode_codes(bus.to_unsigned())
        watch = resolved(dut.watch, "status")
        self._observe(watch)

        capture = self.link.capture
        codes = self.codes
        stim = 0
        for slot in range(4):
            data, error = capture(codes)
            stim |= (data | error << 4) << (8 * slot)
        if self.flips and self.flips[0] < self.ui + UI_PER_BATCH:
            stim = self._flip(stim)
        dut.stim.value = stim
        self.ui += UI_PER_BATCH

    def _flip(self, stim):
        due = [u for u in self.flips if u < self.ui + UI_PER_BATCH]
        self.flips = self.flips[len(due):]
        mask = flip_mask(self.ui, due)
        self.flipped += bin(mask).count("1")
        return stim ^ mask

    def _observe(self, watch):
        self.status = watch & 0xFFFF
        self.prbs_errors = watch >> 16
        state = self.status & 0xF
        if state != self.state:
            self.state = state
            self.state_ui = self.ui
            self.history.append((self.ui - self.origin_ui, STATES[state] if state < 8 else state,
                                 self.status >> 4 & 0xF))
            if state == LOCKED:
                self.locked_ui = self.ui - self.origin_ui
        if state == CAL:
            self.cal_batches += 1
            if self.codes["h2_code"] or self.codes["hs_code"]:
                self.cal_tap_violations += 1
            if self.status & SLIDING_OFF:
                self.cal_sliding_off += 1
        if (self.ui - self.origin_ui) % TRACE_UI == 0:
            self.trace.append((self.ui - self.origin_ui, dict(self.codes)))
        if self._waiters:
            for waiter in list(self._waiters):
                predicate, end_ui, event = waiter
                if predicate(self) or self.ui >= end_ui:
                    self._waiters.remove(waiter)
                    event.set()

    async def run(self, uis, until=None):
        """Stream for up to uis UI or until until(bench) holds; returns whether it held."""
        event = Event()
        predicate = until or (lambda bench: False)
        self._waiters.append((predicate, self.ui + uis, event))
        await event.wait()
        return bool(until and until(self))

    def restart_origin(self):
        """Count trace and lock UIs from here."""
        self.origin_ui = self.ui
        self.trace = []
        self.history = [(0, STATES[self.state] if self.state < 8 else self.state, self.status >> 4 & 0xF)]
        self.locked_ui = None
        self.cal_batches = 0
        self.cal_tap_violations = 0
        self.cal_sliding_off = 0

    def settled(self, hold_uis):
        """A predicate: LOCKED or FAIL held for hold_uis."""
        return lambda bench: bench.state in (LOCKED, FAIL) and bench.ui - bench.state_ui >= hold_uis

    def inject(self, uis):
        """Invert rx_data at the given stream UIs (after the model, before the logic)."""
        self.flips = sorted(set(self.flips) | {u for u in uis if u >= self.ui + UI_PER_BATCH})

    # REGISTER PORT
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk100)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk100)
        dut.reg_we.value = 0

    async def read(self, address):
        """Sampled one full clk100 period after the address, so either read timing works."""
        dut = self.dut
        await FallingEdge(dut.clk100)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk100)
        return resolved(dut.reg_rdata, f"reg_rdata at {address:#04x}")

    async def settle_reset(self):
        dut = self.dut
        while not dut.rst_n.value:
            await FallingEdge(dut.clk100)
        for _ in range(4):
            await FallingEdge(dut.clk100)

    def stray_changes(self):
        return int(self.dut.stray_changes.value)

    def summary(self):
        return {
            "state": STATES[self.state] if self.state < len(STATES) else f"UNKNOWN{self.state}",
            "cause": self.status >> 4 & 0xF,
            "status": self.status,
            "codes": dict(self.codes),
            "hs_pos": self.codes["hs_pos"],
            "trace": self.trace,
            "locked_ui": self.locked_ui,
            "history": self.history,
            "prbs_errors": self.prbs_errors,
            "ui": self.ui - self.origin_ui,
            "start_ui": self.origin_ui,
            "cal_batches": self.cal_batches,
            "cal_tap_violations": self.cal_tap_violations,
            "cal_sliding_off": self.cal_sliding_off,
            "echo_cursor": self.link.echo_cursor,
        }


class EdgeCounter:
    """Counts the rising edges of named clocks inside the logic between start() and stop()."""

    def __init__(self, logic, names):
        self.signals = {name: getattr(logic, name) for name in names}
        self.counts = dict.fromkeys(names, 0)
        self.counting = False
        self._tasks = []

    def start(self):
        self.counts = dict.fromkeys(self.signals, 0)
        self.counting = True
        if not self._tasks:
            self._tasks = [cocotb.start_soon(self._count(name, signal)) for name, signal in self.signals.items()]

    def stop(self):
        self.counting = False
        return dict(self.counts)

    async def _count(self, name, signal):
        edge = RisingEdge(signal)
        while True:
            await edge
            if self.counting:
                self.counts[name] += 1


class ChangeCounter:
    """Counts the clk100 periods in which any of the named registers changed value."""

    def __init__(self, clock, handles):
        self.clock = clock
        self.handles = handles
        self.changes = 0
        self.periods = 0
        self.counting = False
        self._task = None

    def start(self):
        self.changes = 0
        self.periods = 0
        self.counting = True
        if self._task is None:
            self._task = cocotb.start_soon(self._watch())

    def stop(self):
        self.counting = False
        return {"periods": self.periods, "changes": self.changes}

    async def _watch(self):
        edge = FallingEdge(self.clock)
        previous = None
        while True:
            await edge
            values = tuple(str(handle.value) for handle in self.handles)
            if self.counting:
                self.periods += 1
                self.changes += previous is not None and values != previous
            previous = values
