# =============================================================================
# logic_tb.py    cocotb cases of lonar_top around the model
# =============================================================================

import json
import math
import os
from dataclasses import dataclass, field

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, Lock, ReadOnly, RisingEdge, SimTimeoutError, Timer, with_timeout

from lonar import delay, logic, model, stimulus

# -----------------------------------------------------------------------------
# Controller and far end
# -----------------------------------------------------------------------------
CLOCK_PS       = 1600
RESET_CLOCKS   = 4
SYNC_CLOCKS    = 2           # clk rises from rst_n high until the logic leaves reset
LEAD_PS        = 2400        # rd_gate rise to the first rising strobe crossing at the pads
STATIC_PS      = round(stimulus.READ_STATIC * 1e12)
OPEN_AHEAD_PS  = 100         # GATE_EN ahead of the first rising strobe crossing, at least
GATE_DELAY_PS  = 30          # RST_DIV after GATE_EN in a static strobe
CLOSE_DELAY_PS = 460         # RST_DIV after GATE_EN falls with the strobe stopped, tt
RESOLVE_PS     = 200         # comparator output after a ZQ_CK rise
REQUEST_CLOCKS = 2           # controller's answer to rd_req
DRAIN_CLOCKS   = 16          # words still collected after the gate shuts
CLOSE_CLOCKS   = 64          # gate_en must fall this long after rd_gate
SETTLED_TAUS   = 10          # tap time constants before a search on a settled tap
SEARCH_SLACK   = 64          # clocks past the ZQ time-out before a search counts as hung
TRAIN_CLOCKS   = 150_000     # clocks before a training counts as hung
IDLE_CLOCKS    = 32          # clocks spent in idle before the exit
CENTRE_LIMIT   = 5e-12       # s, trained instant from the eye's middle
WORD_LIMIT     = 64          # word clocks from EN to the first error-free word
FLIP_PIN       = 5
FLIP_BIT       = 72          # inside the words that the checker compares
OUT_OF_RANGE   = (20.0, 80.0)
POSTAMBLES     = (stimulus.POSTAMBLE, stimulus.POSTAMBLE + 4)   # strobe periods, one RCK apart
ZQ_NEAR        = 36.0        # Ohm, a resistor whose code differs from 40 Ohm's
MODE_WRITE_CODE = 60         # sweep code at which the mode is written
MODE_HELD_LIMIT = 100        # SWEEP_LIMIT_10G at the start, below the sweep's early end at tt
BYTE_SEED      = 0xB17E
BYTE_WORDS     = 8           # words a pin in the byte case's reads
BYTE_SPREAD_PS = 30.0
BACK_SEED      = 0xB2B
BACK_WORDS     = 4           # words a pin in each read back to back
BACK_SPACINGS  = (0, 0, 0, 0, 0, 0, 0, 0, 800, 2400)   # ps, last strobe edge to rd_gate, inside the hold

REGISTERS = None
STATUS_CODES = None
SPACING = None
PARAMS = None
REPORT = os.environ.get("LONAR_LOGIC_REPORT") == "1"


def load():
    """Parameters and datasheet tables, once a simulation."""
    global PARAMS, REGISTERS, STATUS_CODES, SPACING
    if PARAMS is None:
        PARAMS = logic.load_params(os.environ["LONAR_LOGIC_PARAMS"])
        text = logic.DATASHEET.read_text()
        REGISTERS = logic.parse_registers(text)
        STATUS_CODES = logic.parse_status_codes(text)
        SPACING = logic.parse_read_spacing(text)


def now():
    return get_sim_time("ps")


# -----------------------------------------------------------------------------
# Bursts, cached by pattern
# -----------------------------------------------------------------------------
_BURSTS = {}
_EYES = {}


def pin_skews():
    """Pin skews (s) of a training run that sets them, spread evenly over
    +- LONAR_TRAIN_SKEW_PS, else None for the model's own."""
    span = os.environ.get("LONAR_TRAIN_SKEW_PS")
    return None if not span else np.linspace(-1, 1, model.PINS) * float(span) * 1e-12


def burst(params, rate, data, postamble=stimulus.POSTAMBLE, skews=None):
    """The model's read of eight pins, at the pin skews given (s) or those
    of pin_skews(). read_burst takes its postamble from stimulus.POSTAMBLE,
    so a longer postamble is set there for the one call and put back."""
    data = np.asarray(data, dtype=int)
    skews = pin_skews() if skews is None else np.asarray(skews, dtype=float)
    key = (params.corner, rate, data.tobytes(), data.shape, postamble,
           None if skews is None else skews.tobytes())
    if key not in _BURSTS:
        saved = stimulus.POSTAMBLE
        stimulus.POSTAMBLE = postamble
        try:
            _BURSTS[key] = model.read_burst(params, rate, data=data, pin_skews=skews)
        finally:
            stimulus.POSTAMBLE = saved
    return _BURSTS[key]


def training_data(words):
    return np.array(stimulus.training_bits(words * logic.WORD_BITS), dtype=int)


def eyes(params, rate, words, skews=None):
    skews = pin_skews() if skews is None else np.asarray(skews, dtype=float)
    key = (params.corner, rate, words, None if skews is None else skews.tobytes())
    if key not in _EYES:
        _EYES[key] = model.pin_eyes(params, burst(params, rate, training_data(words), skews=skews))
    return _EYES[key]


@dataclass
class Read:
    rate:        int
    t_gate:      int                     # ps, rd_gate rise
    first_edge:  int                     # ps, first rising strobe crossing at the pads
    opened:      int = None              # ps, gate_en rise
    closed:      int = None              # ps, gate_en fall
    codes:       list = None
    rck_edges:   int = 0
    capture:     object = None
    words:       list = field(default_factory=lambda: [[] for _ in range(model.PINS)])
    cycles:      list = field(default_factory=list)    # (time, eight words) of each rd_valid after the opening
    skews:       object = None
    faults:      list = field(default_factory=list)
    reported:    bool = False
    restart:     bool = False            # the gate still open from the read before
    dropped:     int = None              # ps, gate_en fall ahead of a restart
    strobe_end:  int = None              # ps, last strobe edge at the pads
    shut:        bool = False            # gate_en has fallen, rck stops


# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------
class Bench:
    """Controller, far end and analog slice around lonar_top, on the model."""

    def __init__(self, dut, case):
        load()
        self.dut = dut
        self.case = case
        self.params = PARAMS["tt"]
        self.rate = 10
        self.figures = {}
        self.misses = []
        self.address = {register.name: register.address for register in REGISTERS}
        self.lock = Lock()
        self.zq_nodes = None
        self.strobe_absent = False
        self.answer_requests = True
        self.skews = None                        # pin_skews() unless a case sets its own
        self.postamble = stimulus.POSTAMBLE      # of the training reads
        self.zq_override = False                 # MODE[4] in every mode write
        self.reset_state()

    def reset_state(self):
        self.en_rise = None
        self.en_events = []
        self.gate_events = []
        self.code_faults = []
        self.term_faults = []
        self.term_changes = []
        self.zq_faults = []
        self.strobe_end = -10 ** 9
        self.last_reset = -10 ** 9
        self.rck_running = False
        self.max_code = 0
        self.requests = 0
        self.reads = []

    # figures and misses
    def figure(self, name, value):
        self.figures[f"{self.case}_{name}"] = value

    def miss(self, text):
        self.misses.append(text)

    def check(self, ok, text):
        if not ok:
            self.miss(text)
        return ok

    def record(self):
        path = os.environ["LONAR_LOGIC_RESULTS"]
        line = json.dumps(dict(case=self.case, passed=not self.misses, figures=self.figures, misses=self.misses))
        with open(path, "a") as handle:
            handle.write(line + "\n")

    # -------------------------------------------------------------------------
    # Reset and monitors
    # -------------------------------------------------------------------------
    async def start(self):
        dut = self.dut
        self.first_rise = now() + CLOCK_PS // 2
        Clock(dut.clk, CLOCK_PS, unit="ps").start(start_high=False)
        for name in ("rck", "qr", "qf", "zq_out", "rd_gate", "reg_addr", "reg_wdata", "reg_write"):
            getattr(dut, name).value = 0
        dut.rst_div.value = 1
        await self.reset()
        self.burst_words = await self.read_register("BURST_WORDS")
        for task in (self.watch_en(), self.watch_gate(), self.watch_codes(), self.watch_term(), self.comparator(),
                     self.responder()):
            cocotb.start_soon(task)

    async def reset(self):
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 0
        await Timer(RESET_CLOCKS * CLOCK_PS, unit="ps")
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        self.reset_state()

        # the logic leaves reset on the second clk rise after rst_n
        for _ in range(SYNC_CLOCKS + 1):
            await FallingEdge(self.dut.clk)

    async def watch_en(self):
        while True:
            await self.dut.en.value_change
            level = int(self.dut.en.value)
            self.en_events.append((now(), level))
            self.en_rise = now() if level else None

    async def watch_gate(self):
        while True:
            await self.dut.gate_en.value_change
            self.gate_events.append((now(), int(self.dut.gate_en.value)))

    async def watch_codes(self):
        """Every change of a delay code must come with the gate shut and rck stopped."""
        while True:
            await self.dut.delay_code.value_change
            codes = self.codes()
            self.max_code = max(self.max_code, max(codes))
            if int(self.dut.gate_en.value) or not int(self.dut.rst_div.value) or self.rck_running:
                self.code_faults.append(now())

    async def watch_term(self):
        """fe_term's code must move only with the gate shut and rck stopped."""
        while True:
            await self.dut.term_code.value_change
            self.term_changes.append((now(), int(self.dut.term_code.value)))
            if int(self.dut.gate_en.value) or not int(self.dut.rst_div.value) or self.rck_running:
                self.term_faults.append(now())

    def codes(self):
        value = int(self.dut.delay_code.value)
        return [(value >> (7 * pin)) & 0x7F for pin in range(model.PINS)]

    async def comparator(self):
        """zq_comparator on the model: the node at zq_code against the tap as
        it has settled since EN rose."""
        while True:
            await RisingEdge(self.dut.zq_ck)
            code = int(self.dut.zq_code.value)
            if not int(self.dut.zq_en.value):
                self.zq_faults.append(now())
            after_en = (now() - self.en_rise) * 1e-12 if self.en_rise is not None else -1.0
            answer = model.zq_decision(self.params, code, after_en, nodes=self.zq_nodes)
            await Timer(RESOLVE_PS, unit="ps")
            self.dut.zq_out.value = answer

    async def responder(self):
        """The controller answers every rd_req with one training read."""
        while True:
            await RisingEdge(self.dut.rd_req)
            self.requests += 1
            if not self.answer_requests:
                continue
            for _ in range(REQUEST_CLOCKS):
                await FallingEdge(self.dut.clk)
            cocotb.start_soon(self.read(training_data(self.burst_words), postamble=self.postamble))

    # -------------------------------------------------------------------------
    # Register port
    # -------------------------------------------------------------------------
    def where(self, register):
        return register if isinstance(register, int) else self.address[register]

    async def write(self, register, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = self.where(register)
        dut.reg_wdata.value = value & 0xFFFF
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read_register(self, register):
        """reg_rdata is a flop, so the value is taken after the rising edge
        that follows the address."""
        await FallingEdge(self.dut.clk)
        self.dut.reg_addr.value = self.where(register)
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        return int(self.dut.reg_rdata.value)

    async def clocks(self, count):
        if count > 0:
            await Timer(count * CLOCK_PS, unit="ps")
        await FallingEdge(self.dut.clk)

    async def wait_level(self, signal, level, clocks):
        """True once signal reads level, False if it does not within clocks."""
        async def settle():
            while int(signal.value) != level:
                await signal.value_change
        if int(signal.value) == level:
            return True
        try:
            await with_timeout(cocotb.start_soon(settle()), clocks * CLOCK_PS, "ps")
        except SimTimeoutError:
            return False
        return True

    async def mode(self, rate=None, idle=False, check=False, override=False):
        rate = self.rate if rate is None else rate
        self.rate = rate
        value = (rate == 5) | idle << 1 | check << 2 | override << 3 | self.zq_override << 4
        await self.write("MODE", value)

    # -------------------------------------------------------------------------
    # Reads
    # -------------------------------------------------------------------------
    async def read(self, data, postamble=stimulus.POSTAMBLE, collect=False, gate_at=None, spacing=None):
        """One read of the far end: the strobe static, then two periods of
        preamble, the data and the postamble. The analog slice answers
        gate_en with rst_div, rck and the demux nibbles of the model at the
        delay codes that lonar_top drives when the gate opens. rd_gate rises
        on the first falling clk edge at or after gate_at (ps), or with
        spacing exactly that many ps after the last strobe edge of the read
        before, at any phase of clk. The controller holds the lock until
        rd_gate falls, so the next read can start inside this one's hold."""
        return await self._read(np.asarray(data, dtype=int), postamble, collect, gate_at, spacing)

    async def _read(self, data, postamble, collect, gate_at, spacing):
        dut = self.dut
        rate, params = self.rate, self.params
        ui_ps = 1e3 / rate
        skews = pin_skews() if self.skews is None else self.skews

        # A read that the parameters cannot shape (a case characterised for
        # the ZQ fields alone) goes out without a strobe and faults.
        shape, unshaped = None, None
        if not self.strobe_absent:
            try:
                shape = burst(params, rate, data, postamble, skews)
            except model.ModelError as error:
                unshaped = f"the model cannot shape the read: {error}"

        await self.lock.acquire()
        try:
            record, driver, collector = await self._open(data, shape, unshaped, collect, gate_at, spacing, ui_ps,
                                                         skews)
        finally:
            self.lock.release()

        # gate closing
        if record.opened is not None:
            if not await self.wait_level(dut.gate_en, 0, CLOSE_CLOCKS):
                record.faults.append(f"gate_en still high {CLOSE_CLOCKS} clocks after rd_gate fell")
                await self.wait_level(dut.gate_en, 0, 10 * CLOSE_CLOCKS)
            record.closed = now()
            record.shut = True
            if driver is not None:
                await driver
            if int(dut.rck.value):
                await FallingEdge(dut.rck)

            # With the strobe already stopped, RST_DIV waits for the gate's
            # dynamic node to bleed down, and a gate_en that is back high by
            # then leaves every divider running.
            if record.strobe_end is not None and record.closed < record.strobe_end:
                await Timer(GATE_DELAY_PS, unit="ps")
            else:
                await self.until(record.closed + CLOSE_DELAY_PS)
            if not int(dut.gate_en.value):
                dut.rst_div.value = 1
                self.last_reset = now()
        else:
            record.faults.append(f"the gate was not open {OPEN_AHEAD_PS} ps before the first strobe edge")
        if collector is not None:
            await collector
        return record

    async def _open(self, data, shape, unshaped, collect, gate_at, spacing, ui_ps, skews):
        """rd_gate, the gate opening and the strobe of a read, up to the fall
        of rd_gate."""
        dut = self.dut
        rate, params = self.rate, self.params

        # rd_gate inside the static part of the preamble, with the datasheet's
        # least lead when the gate is still open from the read before
        if spacing is None:
            await FallingEdge(dut.clk)
            while (gate_at is not None and now() < gate_at) or now() + LEAD_PS - STATIC_PS < self.strobe_end:
                await FallingEdge(dut.clk)
        else:
            await self.until(self.strobe_end + spacing)
        restart = bool(int(dut.gate_en.value))
        record = Read(rate, now(), now() + (SPACING["lead"][rate] if restart else LEAD_PS), skews=skews,
                      restart=restart)
        self.reads.append(record)
        if unshaped:
            record.faults.append(unshaped)
        dut.rd_gate.value = 1
        origin = shape.first_edge if shape else 0.0

        def sim(t):
            return record.first_edge + (t - origin) * 1e12

        previous_end = self.strobe_end
        if shape is not None:
            record.strobe_end = round(sim(shape.pad_fall[-1]))
            self.strobe_end = max(self.strobe_end, record.strobe_end)
        if record.t_gate < previous_end or record.first_edge - previous_end < STATIC_PS:
            record.faults.append(f"rd_gate rose {record.t_gate - previous_end} ps and the strobe "
                                 f"{record.first_edge - previous_end} ps after the last strobe edge before")
        collector = cocotb.start_soon(self.collect(record)) if collect else None

        # the gate shuts for a clock in the static strobe, then opens
        latest = record.first_edge - OPEN_AHEAD_PS
        if restart:
            await First(FallingEdge(dut.gate_en), Timer(latest - now(), unit="ps"))
            if int(dut.gate_en.value):
                record.faults.append("the gate did not shut for the read that found it open")
            else:
                record.dropped = now()
        if not int(dut.gate_en.value) and now() < latest:
            await First(RisingEdge(dut.gate_en), Timer(latest - now(), unit="ps"))
        driver = None
        if int(dut.gate_en.value) and (not restart or record.dropped is not None):
            record.opened = now()
            record.codes = self.codes()
            if restart and self.last_reset < record.dropped:
                record.faults.append(f"RST_DIV did not rise while the gate was shut for "
                                     f"{record.opened - record.dropped} ps")
            if self.en_rise is None:
                record.faults.append("the gate opened with en low")
            elif shape is not None:
                en_time = origin + (self.en_rise - record.first_edge) * 1e-12
                try:
                    record.capture = model.capture(params, shape, record.codes, en_time=en_time)
                except model.ModelError as error:
                    record.faults.append(f"no capture: {error}")
            await Timer(GATE_DELAY_PS, unit="ps")
            dut.rst_div.value = 0
            if record.capture is not None:
                driver = cocotb.start_soon(self.drive(record, sim, 4 * ui_ps))

        # rd_gate falls after the last data bit at the pads
        last_bit = record.first_edge + (2 * stimulus.READ_TOGGLES + data.shape[1]) * ui_ps
        while now() < last_bit + 100:
            await FallingEdge(dut.clk)
        dut.rd_gate.value = 0
        return record, driver, collector

    async def until(self, t):
        delay = round(t) - now()
        if delay > 0:
            await Timer(delay, unit="ps")

    async def drive(self, record, sim, half_ps):
        """rck and the demux nibbles at every RCK edge of the model's capture,
        until the gate shuts."""
        dut, capture = self.dut, record.capture
        self.rck_running = True
        try:
            for edge in range(capture.rck.size):
                rise = sim(capture.rck[edge])
                await self.until(rise - half_ps)
                if record.shut:
                    break
                dut.qr.value = logic.pack(capture.qr[:, edge])
                dut.qf.value = logic.pack(capture.qf[:, edge])
                await self.until(rise)
                if record.shut:
                    break
                dut.rck.value = 1
                record.rck_edges += 1
                await Timer(round(half_ps), unit="ps")
                dut.rck.value = 0
        finally:
            self.rck_running = False

    async def collect(self, record):
        """Words that reach the controller, with their times, until the gate
        has been shut for DRAIN_CLOCKS."""
        dut = self.dut
        after_close = 0
        while after_close < DRAIN_CLOCKS:
            await FallingEdge(dut.clk)
            if int(dut.rd_valid.value) and record.opened is not None:
                words = int(dut.rd_data.value)
                values = tuple((words >> (16 * pin)) & 0xFFFF for pin in range(model.PINS))
                record.cycles.append((now(), values))
                for pin in range(model.PINS):
                    record.words[pin].append((now(), values[pin]))
            if record.closed is not None or (record.opened is None and not int(dut.rd_gate.value)):
                after_close += 1

    # -------------------------------------------------------------------------
    # Training
    # -------------------------------------------------------------------------
    async def start_training(self):
        """COMMAND[0], and True once train_busy has risen, so that a
        train_done left high by the last training is never taken. train_busy
        and train_done are flops of the same edge, so train_done is read only
        once that edge has settled."""
        await self.write("COMMAND", 1)
        started = await self.wait_level(self.dut.train_busy, 1, 4)
        await ReadOnly()
        return self.check(started, "training did not start")

    async def train(self, rate, label=None):
        """Training at a rate from the lane awake. True when it ended ok."""
        self.rate = rate
        self.burst_words = await self.read_register("BURST_WORDS")
        self.sweep_limit = await self.read_register("SWEEP_LIMIT_5G" if rate == 5 else "SWEEP_LIMIT_10G")
        await self.mode(rate)
        self.max_code = 0
        if not await self.start_training():
            return False
        if not await self.wait_level(self.dut.train_done, 1, TRAIN_CLOCKS):
            self.miss(f"training at {rate} Gb/s did not end within {TRAIN_CLOCKS} clocks")
            return False
        status = int(self.dut.train_status.value)
        for _ in range(TRAIN_CLOCKS // 1000):
            if not (await self.read_register("STATUS")) >> 13 & 1:
                break
            await self.clocks(8)
        else:
            self.miss("the trained codes were still pending long after training ended")
        self.figure(f"train_status_{label or f'{rate}g'}", status)
        return self.check(status == STATUS_CODES["ok"],
                          f"training at {rate} Gb/s ended with status {status}, not ok")

    async def slips(self):
        """Slips as applied, each checked against the trained one."""
        slips = []
        for pin in range(model.PINS):
            applied = await self.read_register(f"DELAY_CODE{pin}")
            trained = await self.read_register(f"PIN_TRAINED{pin}")
            self.check(applied == trained, f"pin {pin} applies {applied:#06x} after training, "
                                           f"PIN_TRAINED reads {trained:#06x}")
            slips.append(applied >> 8 & 0x1F)
        return slips

    def read_faults(self, record, what):
        record.reported = True
        for fault in record.faults:
            self.miss(f"{what}: {fault}")
        return not record.faults

    def reference(self, record):
        """The byte's boundary and slips for a read, from the model's
        sampling instants in the capture that drove it, or None."""
        if record.capture is None:
            return None
        shape_eyes = eyes(self.params, record.rate, self.burst_words, record.skews)
        positions = logic.first_positions(record.capture, shape_eyes, 1e-9 / record.rate)
        return logic.byte_reference(positions)

    def expect_bytes(self, record, data, what):
        """Every byte of a read, word j of the eight pins together, at the
        delivered byte that the model's instants give. Returns the bit
        errors of each pin and the reference boundary, or (None, None) where
        no reference exists."""
        reference = self.reference(record)
        if not self.check(reference is not None, f"{what}: the model's capture gives the byte no boundary"):
            return None, None
        boundary = reference[0]
        errors, wrong = logic.byte_errors([words for _, words in record.cycles], logic.data_bytes(data), boundary)
        self.check(not wrong, f"{what}: bytes {wrong} differ from those sent (bit errors by pin {errors}), "
                              f"{len(record.cycles)} bytes delivered, boundary {boundary}")
        return errors, boundary

    def end_faults(self):
        for record in self.reads:
            if not record.reported:
                self.read_faults(record, f"read at {record.t_gate} ps")
        if self.code_faults:
            self.miss(f"a delay code changed with the gate open or rck running at {self.code_faults[0]} ps")
        if self.term_faults:
            self.miss(f"the termination code changed with the gate open or rck running at {self.term_faults[0]} ps")
        if self.zq_faults:
            self.miss(f"zq_ck rose with zq_en low at {self.zq_faults[0]} ps")


def case(name, limit_us=2000):
    """A cocotb test for one case: reset, the case, its record."""
    def decorate(function):
        @cocotb.test(name=f"case_{name}", timeout_time=limit_us, timeout_unit="us")
        async def run(dut):
            bench = Bench(dut, name)
            await bench.start()
            await function(bench)
            bench.end_faults()
            bench.record()
            assert not bench.misses, "; ".join(bench.misses)
        return run
    return decorate


# -----------------------------------------------------------------------------
# Registers
# -----------------------------------------------------------------------------
@case("registers")
async def registers(bench):
    for miss in logic.register_differences(REGISTERS, logic.rtl_registers(logic.REGISTER_RTL.read_text())):
        bench.miss(miss)

    # reset values
    for register in REGISTERS:
        value = await bench.read_register(register.address)
        bench.check(value == register.reset, f"{register.name} reads {value:#06x} after reset, "
                                             f"the table gives {register.reset:#06x}")

    # addresses outside the table read 0 and keep no write
    listed = {register.address for register in REGISTERS}
    for address in sorted(set(range(64)) - listed):
        await bench.write(address, 0xFFFF)
        value = await bench.read_register(address)
        bench.check(value == 0, f"unlisted address {address:#04x} reads {value:#06x} after a write")

    # read-only registers keep their value
    for register in (r for r in REGISTERS if r.access == "RO"):
        before = await bench.read_register(register.address)
        await bench.write(register.address, 0xFFFF)
        value = await bench.read_register(register.address)
        bench.check(value == logic.expected_readback(register, before, 0xFFFF),
                    f"{register.name} (RO) reads {value:#06x} after a write, {before:#06x} before")

    # W1S reads 0 after its top field is written (COMMAND[2] clears the error counts)
    for register in (r for r in REGISTERS if r.access == "W1S"):
        top = 1 << (register.mask.bit_length() - 1)
        await bench.write(register.address, top)
        value = await bench.read_register(register.address)
        bench.check(value == 0, f"{register.name} (W1S) reads {value:#06x} after a write of {top:#06x}")

    # read and write, then the reset value again
    for register in (r for r in REGISTERS if r.access == "RW"):
        for pattern in (0xFFFF, 0x0000, 0xA5A5, 0x5A5A):
            await bench.write(register.address, pattern)
            value = await bench.read_register(register.address)
            wanted = logic.expected_readback(register, None, pattern)
            bench.check(value == wanted, f"{register.name} (RW) reads {value:#06x} after a write of "
                                         f"{pattern:#06x}, {wanted:#06x} expected")
        await bench.write(register.address, register.reset)

    # W1C, with events raised by a wake-up and an idle entry
    await bench.write("MODE", 0)
    await bench.clocks(await bench.read_register("WAKE_CLOCKS") + 4)
    await bench.write("MODE", 0x0002)
    await bench.wait_level(bench.dut.en, 0, 256)
    await bench.clocks(4)
    for register in (r for r in REGISTERS if r.access == "W1C"):
        before = await bench.read_register(register.address)
        if not bench.check(before != 0, f"{register.name} (W1C) holds no event after a wake-up and an idle entry"):
            continue
        lowest = before & -before
        for pattern in (0x0000, lowest, 0xFFFF):
            await bench.write(register.address, pattern)
            value = await bench.read_register(register.address)
            wanted = logic.expected_readback(register, before, pattern)
            bench.check(value == wanted, f"{register.name} (W1C) reads {value:#06x} after a write of "
                                         f"{pattern:#06x} to {before:#06x}")
            before = value
    bench.figure("checked", len(REGISTERS))


# -----------------------------------------------------------------------------
# ZQ
# -----------------------------------------------------------------------------
async def zq_search(bench, command=0x0002):
    """One search from a command; the code, status and clocks it took, or None if it hung."""
    timeout = await bench.read_register("TIMEOUT_ZQ")
    before = await bench.read_register("ZQ_CODE") & 0x1F
    start = now()
    await bench.write("COMMAND", command)
    if not await bench.wait_level(bench.dut.zq_en, 1, 8):
        bench.miss("zq_en did not rise after the ZQ start")
        return None
    first_ask = None
    if await bench.wait_level(bench.dut.zq_ck, 1, timeout):
        first_ask = now()
    if not await bench.wait_level(bench.dut.zq_en, 0, timeout + SEARCH_SLACK):
        bench.miss(f"the ZQ search had not ended {timeout + SEARCH_SLACK} clocks after its start")
        return None
    await bench.clocks(2)
    status = await bench.read_register("STATUS")
    return dict(code=int(bench.dut.zq_code.value), register=await bench.read_register("ZQ_CODE") & 0x1F,
                before=before, status=status >> 8 & 3, done=status >> 7 & 1, clocks=(now() - start) // CLOCK_PS,
                first_ask=first_ask)


def judge_zq(bench, found, resistor=model.ZQ_REF, label=""):
    params = bench.params
    nodes = params.zq_nodes if resistor == model.ZQ_REF else model.zq_nodes_for(params, resistor)
    code = model.zq_settled_code(params, resistor)
    status = logic.zq_status(nodes, params.zq_tap, params.zq_offset)
    bench.figure(f"code{label}", found["code"])
    bench.figure(f"code_model{label}", code)
    bench.figure(f"status{label}", found["status"])
    bench.figure(f"status_model{label}", status)
    bench.check(found["code"] == code, f"search{label} found code {found['code']}, the model settles on {code}")
    kept = found["code"] if found["status"] == logic.ZQ_OK else found["before"]
    bench.check(found["register"] == kept, f"ZQ_CODE[4:0] reads {found['register']} after the search{label}, "
                                           f"{kept} expected")
    bench.check(found["status"] == status, f"search{label} ended with status {found['status']}, {status} expected")
    bench.check(found["done"] == 1, f"search{label} left STATUS[7] (ZQ done) low")


@case("zq")
async def zq(bench):
    await bench.mode()
    await bench.clocks(math.ceil(SETTLED_TAUS * bench.params.zq_tau * 1e12 / CLOCK_PS))
    found = await zq_search(bench)
    if found:
        judge_zq(bench, found)
        bench.figure("clocks", found["clocks"])
        bench.check(found["status"] == logic.ZQ_OK, "the search did not end ok on the 40 Ohm resistor")


@case("zq_from_idle")
async def zq_from_idle(bench):
    bench.check(int(bench.dut.en.value) == 0, "the lane is not idle after reset")
    found = await zq_search(bench)
    if found:
        judge_zq(bench, found)
        after_en = (found["first_ask"] - bench.en_events[0][0]) * 1e-12 if bench.en_events else math.nan
        bench.figure("first_ask_us", after_en * 1e6)
        bench.figure("tap_error_mv", 1e3 * float(model.zq_tap_at(bench.params, after_en) - bench.params.zq_tap))
        bench.check(found["status"] == logic.ZQ_OK, "the search from idle did not end ok")


@case("zq_out_of_range")
async def zq_out_of_range(bench):
    await bench.mode()
    await bench.clocks(math.ceil(SETTLED_TAUS * bench.params.zq_tau * 1e12 / CLOCK_PS))
    ends = {OUT_OF_RANGE[0]: (logic.ZQ_HIGH, "zq_high"), OUT_OF_RANGE[1]: (logic.ZQ_LOW, "zq_low")}
    for resistor, (end, name) in ends.items():
        bench.zq_nodes = model.zq_nodes_for(bench.params, resistor)
        label = f"_{resistor:g}ohm"
        bench.check(logic.zq_status(bench.zq_nodes, bench.params.zq_tap) == end,
                    f"the model's nodes with {resistor:g} Ohm are not out of range at the {name[3:]} end")
        found = await zq_search(bench)
        if found:
            judge_zq(bench, found, resistor, label)

        # the same through training, which must end with the status and no read
        requests = bench.requests
        if await bench.start_training() and bench.check(await bench.wait_level(bench.dut.train_done, 1, TRAIN_CLOCKS),
                       f"training with {resistor:g} Ohm did not end"):
            status = int(bench.dut.train_status.value)
            bench.figure(f"train_status{label}", status)
            bench.check(status == STATUS_CODES[name], f"training with {resistor:g} Ohm ended with status "
                                                      f"{status}, {STATUS_CODES[name]} ({name}) expected")
            bench.check(bench.requests == requests, f"training with {resistor:g} Ohm asked for a read")


async def reads_until(bench, done, gaps=(2, 12)):
    """Training reads back to back while done() is false, the gap between
    them taking each value of gaps in turn (clocks). Returns the reads."""
    data = training_data(bench.burst_words)
    records = []
    while not done():
        records.append(await bench.read(data))
        await bench.clocks(gaps[len(records) % len(gaps)])
    return records


@case("zq_during_reads", limit_us=8000)
async def zq_during_reads(bench):
    if not await bench.train(10):
        return
    good = await bench.read_register("ZQ_CODE") & 0x1F
    bench.figure("trained_code", good)

    # a search on another resistor, then one out of range, both during reads
    for resistor, label in ((ZQ_NEAR, "near"), (OUT_OF_RANGE[0], "high")):
        bench.zq_nodes = model.zq_nodes_for(bench.params, resistor)
        expected = model.zq_settled_code(bench.params, resistor)
        status = logic.zq_status(bench.zq_nodes, bench.params.zq_tap, bench.params.zq_offset)
        searching = [True]
        reader = cocotb.start_soon(reads_until(bench, lambda: not searching[0]))
        await bench.clocks(20)
        found = await zq_search(bench)
        searching[0] = False
        records = await reader
        for number, record in enumerate(records):
            bench.read_faults(record, f"{label}: read {number} during the search")
        bench.figure(f"reads_{label}", len(records))
        bench.check(len(records) >= 8, f"{label}: only {len(records)} reads ran during the search")
        if not found:
            continue
        judge_zq(bench, found, resistor, f"_{label}")
        await bench.clocks(await bench.read_register("GATE_SHUT_CLOCKS") + 4)
        applied = int(bench.dut.term_code.value)
        kept = expected if status == logic.ZQ_OK else good
        bench.figure(f"term_code_{label}", applied)
        bench.check(applied == kept, f"{label}: fe_term takes code {applied} after the search, {kept} expected")
        good = kept
    bench.figure("term_changes", len(bench.term_changes))

    # training with the override set: the replica searches, fe_term takes the override
    bench.zq_nodes = None
    override = await bench.read_register("ZQ_OVERRIDE")
    bench.zq_override = True
    ok = await bench.train(10, label="override")
    bench.zq_override = False
    await bench.clocks(4)
    code = await bench.read_register("ZQ_CODE")
    bench.figure("override_term_code", code >> 8 & 0x1F)
    bench.figure("override_search_code", code & 0x1F)
    if ok:
        bench.check(code >> 8 & 0x1F == override, f"with MODE[4] fe_term takes code {code >> 8 & 0x1F}, "
                                                  f"ZQ_OVERRIDE is {override}")
        bench.check(code & 0x1F == model.zq_settled_code(bench.params),
                    f"with MODE[4] the search found {code & 0x1F}, the model settles on "
                    f"{model.zq_settled_code(bench.params)}")


# -----------------------------------------------------------------------------
# Time-out
# -----------------------------------------------------------------------------
@case("timeout")
async def timeout(bench):
    timeout_gate = await bench.read_register("TIMEOUT_GATE")
    for absent, label in ((True, "no_strobe"), (False, "no_read")):
        bench.strobe_absent = absent
        bench.answer_requests = absent
        await bench.mode()
        if not await bench.start_training():
            continue
        if not await bench.wait_level(bench.dut.rd_req, 1, TRAIN_CLOCKS):
            bench.miss(f"{label}: training never asked for a read")
            continue
        asked = now()
        if not bench.check(await bench.wait_level(bench.dut.train_done, 1, timeout_gate + 2 * CLOSE_CLOCKS),
                           f"{label}: training had not ended {timeout_gate + 2 * CLOSE_CLOCKS} clocks after "
                           f"its read request"):
            continue
        status = int(bench.dut.train_status.value)
        bench.figure(f"status_{label}", status)
        bench.figure(f"clocks_{label}", (now() - asked) // CLOCK_PS)
        bench.check(status == STATUS_CODES["gate_timeout"],
                    f"{label}: training ended with status {status}, {STATUS_CODES['gate_timeout']} "
                    f"(gate_timeout) expected")
        await bench.clocks(2 * CLOSE_CLOCKS)
    bench.figure("status_model", STATUS_CODES["gate_timeout"])


# -----------------------------------------------------------------------------
# Gate check on either postamble
# -----------------------------------------------------------------------------
@case("gate_postamble", limit_us=12000)
async def gate_postamble(bench):
    for rate in (10, 5):
        for postamble in POSTAMBLES:
            bench.postamble = postamble
            label = f"{rate}g_{postamble}"
            ok = await bench.train(rate, label=label)
            if ok and bench.reads:
                bench.figure(f"rck_edges_{label}", bench.reads[-1].rck_edges)
    bench.postamble = stimulus.POSTAMBLE


# -----------------------------------------------------------------------------
# Code change with the strobe running
# -----------------------------------------------------------------------------
@case("code_change")
async def code_change(bench):
    first = [10 + 4 * pin for pin in range(model.PINS)]
    second = 60
    await bench.mode(10, override=True)
    for pin, code in enumerate(first):
        await bench.write(f"PIN_OVERRIDE{pin}", code)
    shut = await bench.read_register("GATE_SHUT_CLOCKS")
    await bench.clocks(shut + 4)
    bench.check(bench.codes() == first, f"override codes {bench.codes()} not applied, {first} written")

    reading = cocotb.start_soon(bench.read(training_data(8)))
    await bench.wait_level(bench.dut.rst_div, 0, 8)
    await bench.clocks(2)
    written = now()
    bench.check(bool(bench.rck_running), "the strobe was not running when the code was written")
    await bench.write("PIN_OVERRIDE0", second)
    seen_open = []
    while not reading.done():
        await FallingEdge(bench.dut.clk)
        if int(bench.dut.gate_en.value) or not int(bench.dut.rst_div.value):
            seen_open.append(bench.codes()[0])
    record = await reading
    bench.read_faults(record, "read")
    bench.check(all(code == first[0] for code in seen_open),
                f"pin 0 took code {sorted(set(seen_open) - {first[0]})} with the gate open")
    for _ in range(shut + 16):
        if bench.codes()[0] == second:
            break
        await FallingEdge(bench.dut.clk)
    applied = now() if bench.codes()[0] == second else None
    bench.check(applied is not None, f"code {second} not applied within {shut + 16} clocks of the gate shutting")
    if applied is not None and record.closed is not None:
        bench.figure("clocks_after_shut", (applied - record.closed) // CLOCK_PS)
        bench.figure("clocks_after_write", (applied - written) // CLOCK_PS)
        bench.check(applied > record.closed, "the code moved before the gate shut")
    register = await bench.read_register("DELAY_CODE0")
    bench.check(register & 0x7F == second, f"DELAY_CODE0 reads {register & 0x7F}, {second} applied")


# -----------------------------------------------------------------------------
# Centring, deskew and slips
# -----------------------------------------------------------------------------
async def deskew(bench, rate):
    if not await bench.train(rate):
        return
    params = bench.params
    codes, slips = bench.codes(), await bench.slips()
    shape = burst(params, rate, training_data(bench.burst_words), skews=bench.skews)
    shape_eyes = eyes(params, rate, bench.burst_words, bench.skews)
    offsets = model.sampling_offsets(params, shape, codes, shape_eyes)
    for pin in range(model.PINS):
        bench.figure(f"code_pin{pin}", codes[pin])
        bench.figure(f"slip_pin{pin}", slips[pin])
        bench.figure(f"offset_ps_pin{pin}", round(offsets[pin, 0] * 1e12, 2))
        bench.check(abs(offsets[pin, 0]) <= CENTRE_LIMIT,
                    f"pin {pin} samples {offsets[pin, 0] * 1e12:.1f} ps from its eye's middle at code {codes[pin]}")
    windows = [await bench.read_register(f"WINDOW{pin}") for pin in range(model.PINS)]
    bench.figure("whole_windows", sum(window >> 15 for window in windows))
    bench.figure("offset_ps_worst", round(float(np.abs(offsets[:, 0]).max()) * 1e12, 2))
    bench.figure("falling_offset_ps_worst", round(float(np.abs(offsets[:, 1]).max()) * 1e12, 2))
    bench.figure("sweep_limit", bench.sweep_limit)
    bench.figure("max_code", bench.max_code)
    bench.check(bench.max_code <= bench.sweep_limit,
                f"training drove code {bench.max_code}, above the sweep limit {bench.sweep_limit}")

    # one word boundary for the byte, and the slips, against the model's instants
    positions = logic.first_positions(model.capture(params, shape, codes), shape_eyes, 1e-9 / rate)
    reference = logic.byte_reference(positions)
    boundary = await bench.read_register("WORD_BOUNDARY")
    bench.figure("word_boundary", boundary)
    if bench.check(reference is not None, f"the model's first bits {positions} give the byte no boundary"):
        bench.figure("word_boundary_model", reference[0])
        bench.check(boundary == reference[0], f"WORD_BOUNDARY reads {boundary}, the model's first bits "
                                              f"{positions} give {reference[0]}")
        bench.check(slips == reference[1], f"trained slips {slips}, the model's first bits give {reference[1]}")

    # a read at the trained codes and slips
    data = training_data(bench.burst_words)
    record = await bench.read(data, collect=True)
    bench.read_faults(record, "read after training")
    errors, _ = bench.expect_bytes(record, data, "read after training")
    bench.figure("read_bit_errors", sum(errors) if errors else -1)


@case("deskew_10g", limit_us=4000)
async def deskew_10g(bench):
    await deskew(bench, 10)


@case("deskew_5g", limit_us=4000)
async def deskew_5g(bench):
    await deskew(bench, 5)


# -----------------------------------------------------------------------------
# PRBS checker
# -----------------------------------------------------------------------------
@case("prbs", limit_us=4000)
async def prbs_check(bench):
    if not await bench.train(10):
        return
    await bench.mode(10, check=True)
    data = training_data(bench.burst_words)
    flipped = data.copy()
    flipped[FLIP_PIN, FLIP_BIT] ^= 1
    for sent, label, wanted in ((data, "clean", [0] * model.PINS),
                                (flipped, "flipped", [int(pin == FLIP_PIN) for pin in range(model.PINS)])):
        await bench.write("COMMAND", 0x0004)
        record = await bench.read(sent, collect=True)
        bench.read_faults(record, label)
        await bench.clocks(4)
        counts = [await bench.read_register(f"ERROR_COUNT{pin}") for pin in range(model.PINS)]
        lock = await bench.read_register("LOCK")

        # bit errors of the bytes that reached the controller, against the bytes sent
        reference = bench.reference(record)
        found = logic.byte_errors([words for _, words in record.cycles], logic.data_bytes(data),
                                  reference[0])[0] if reference else None
        bench.figure(f"errors_{label}", sum(counts))
        bench.figure(f"bit_errors_{label}", sum(found) if found else -1)
        bench.check(lock == 0xFFFF, f"{label}: LOCK reads {lock:#06x}, every checker locked and finished expected")
        bench.check(found == wanted, f"{label}: the words carry bit errors {found}, {wanted} sent")
        bench.check(counts == wanted, f"{label}: ERROR_COUNT reads {counts}, {wanted} expected")


# -----------------------------------------------------------------------------
# Idle entry and exit
# -----------------------------------------------------------------------------
async def idle(bench, rate):
    if not await bench.train(rate):
        return
    params = bench.params
    wake_clocks = await bench.read_register("WAKE_CLOCKS")
    word_ps = logic.WORD_BITS * 1e3 / rate
    bench.figure("wake_up_ns", wake_clocks * CLOCK_PS / 1e3)
    bench.figure("wake_up_model_ns", model.wake_up(params, rate) * 1e9)
    bench.check(wake_clocks * CLOCK_PS * 1e-12 >= model.wake_up(params, rate),
                f"WAKE_CLOCKS of {wake_clocks} is shorter than the model's wake-up")
    data = training_data(bench.burst_words)
    worst = 0
    parities = set()
    for postamble in POSTAMBLES:
        before = await bench.read(data, postamble=postamble, collect=True)
        bench.read_faults(before, f"read of {postamble} postamble periods")
        parity = "odd" if before.rck_edges % 2 else "even"
        parities.add(parity)
        bench.figure(f"rck_edges_{parity}", before.rck_edges)

        # entry: the gate shuts before en falls
        await bench.mode(rate, idle=True)
        if not bench.check(await bench.wait_level(bench.dut.en, 0, 4 * CLOSE_CLOCKS),
                           f"{parity}: en did not fall after the idle request"):
            continue
        en_fall = now()
        opens = [t for t, level in bench.gate_events if level and t > before.t_gate]
        bench.check(not int(bench.dut.gate_en.value) and all(t < en_fall for t, _ in bench.gate_events),
                    f"{parity}: the gate was open when en fell")
        bench.check(len(opens) == 1, f"{parity}: the gate opened {len(opens)} times around the idle entry")
        await bench.clocks(IDLE_CLOCKS)

        # exit: en with the gate shut, the wake-up, then a read
        await bench.mode(rate)
        if not bench.check(await bench.wait_level(bench.dut.en, 1, 8), f"{parity}: en did not rise"):
            continue
        t_en = bench.en_rise
        bench.check(not int(bench.dut.gate_en.value), f"{parity}: gate_en was high when en rose")
        # rd_gate rises in the clock before the one that ends the wake-up, the
        # earliest read that the datasheet allows
        gate_at = t_en + round((wake_clocks - 0.5) * CLOCK_PS)
        record = await bench.read(data, collect=True, gate_at=gate_at)
        bench.read_faults(record, f"{parity}: read after the exit")
        if record.opened is None:
            continue
        opened_clocks = (record.opened - t_en) / CLOCK_PS
        bench.figure(f"en_to_gate_clocks_{parity}", opened_clocks)
        bench.check(opened_clocks == wake_clocks, f"{parity}: the gate opened {opened_clocks:g} clocks after en "
                                                  f"rose, WAKE_CLOCKS is {wake_clocks}")
        bench.check(record.opened - t_en >= model.wake_up(params, rate) * 1e12,
                    f"{parity}: the gate opened {(record.opened - t_en) / 1e3:.2f} ns after en, before the "
                    f"model's wake-up")
        reference = bench.reference(record)
        if not bench.check(reference is not None, f"{parity}: the model's capture gives the byte no boundary"):
            continue
        index, delivered = logic.first_clean_byte(record.cycles, logic.data_bytes(data), reference[0])
        if not bench.check(index is not None, f"{parity}: no error-free byte after the idle exit"):
            continue
        words = logic.word_clocks(delivered, t_en, word_ps)
        worst = max(worst, words)
        bench.figure(f"words_{parity}", words)
        bench.figure(f"first_clean_byte_{parity}", index)
        bench.check(words <= WORD_LIMIT, f"{parity}: first error-free byte {words} word clocks after en rose")
        if REPORT:
            bench.figure(f"en_to_gate_ns_{parity}", (record.opened - t_en) / 1e3)
            bench.figure(f"en_to_word_ns_{parity}", (delivered - t_en) / 1e3)
    bench.check(parities == {"odd", "even"}, f"the reads before idle gave only {parities} RCK edge counts")
    bench.figure("words_worst", worst)


@case("idle_10g", limit_us=4000)
async def idle_10g(bench):
    await idle(bench, 10)


@case("idle_5g", limit_us=4000)
async def idle_5g(bench):
    await idle(bench, 5)


# -----------------------------------------------------------------------------
# Mode writes during training
# -----------------------------------------------------------------------------
@case("mode_change", limit_us=8000)
async def mode_change(bench):
    """The rate and lower sweep limits written mid-sweep. The far end keeps
    its 10 Gb/s reads, so training must run on as it started: the codes at
    which the sweep takes its results must run from 0, once each and in
    order, to the limit held at the start. That limit lies below the code at
    which every pin has a whole window, so that the early end cannot hide a
    limit read live, and training ends with the status that the pass maps
    give there."""
    limits = {name: await bench.read_register(name) for name in ("SWEEP_LIMIT_10G", "SWEEP_LIMIT_5G")}
    bench.burst_words = await bench.read_register("BURST_WORDS")
    await bench.write("SWEEP_LIMIT_5G", MODE_WRITE_CODE // 2)
    await bench.write("SWEEP_LIMIT_10G", MODE_HELD_LIMIT)
    await bench.mode(10)
    trace = []
    watcher = cocotb.start_soon(watch_sweep(bench, trace))
    if not await bench.start_training():
        return
    reached = await bench.wait_level(bench.dut.sweep_code, MODE_WRITE_CODE, TRAIN_CLOCKS)
    if not bench.check(reached, f"the sweep never reached code {MODE_WRITE_CODE}"):
        return
    await bench.write("MODE", 0x0001)
    await bench.write("SWEEP_LIMIT_10G", MODE_WRITE_CODE // 2)
    ended = await bench.wait_level(bench.dut.train_done, 1, TRAIN_CLOCKS)
    watcher.cancel()
    if not bench.check(ended, "training did not end after the mode write"):
        return
    status = int(bench.dut.train_status.value)
    swept = [row["code"] for row in trace]
    passes = [row["passed"] for row in trace]
    bench.figure("status", status)
    bench.figure("results", len(swept))
    bench.figure("last_code", swept[-1] if swept else -1)
    end = logic.sweep_end(passes, MODE_HELD_LIMIT)
    bench.figure("end_expected", -1 if end is None else end)
    if bench.check(end == MODE_HELD_LIMIT, f"the sweep's pass maps give its end at {end}, not at the held "
                                           f"limit {MODE_HELD_LIMIT}, so the case cannot tell a live limit"):
        bench.check(swept == list(range(end + 1)), f"the sweep took results at {len(swept)} codes ending at "
                                                   f"{swept[-1] if swept else None}, codes 0 to {end} "
                                                   f"expected once each")
        whole = list(logic.whole_windows(passes[:end + 1]))[-1]
        wanted = STATUS_CODES["ok"] if all(whole) else STATUS_CODES["no_window"]
        bench.check(status == wanted, f"training ended with status {status} after the mode write, "
                                      f"{wanted} expected")
    for name, value in limits.items():
        await bench.write(name, value)
    await bench.mode(10)


# -----------------------------------------------------------------------------
# Byte
# -----------------------------------------------------------------------------
@case("byte", limit_us=40000)
async def byte(bench):
    """At every corner and both rates, with the model's skews and with the
    pins spread evenly over 30 ps: training, the byte's boundary against the
    model's instants, and a read of random bytes compared whole."""
    generator = np.random.default_rng(BYTE_SEED)
    for corner in logic.CORNERS:
        if corner not in PARAMS:
            bench.miss(f"no parameters at {corner}")
            continue
        for rate in (10, 5):
            for spread in (None, BYTE_SPREAD_PS):
                label = f"{corner}_{rate}g_{'spread' if spread else 'model'}"
                bench.end_faults()
                await bench.reset()
                bench.params = PARAMS[corner]
                bench.skews = None if spread is None else np.linspace(-0.5, 0.5, model.PINS) * spread * 1e-12
                if rate == 5:
                    await bench.write("HALF_WINDOW_5G", half_window(bench.params, bench.burst_words, bench.skews))
                if not await bench.train(rate, label=label):
                    continue
                codes, slips = bench.codes(), await bench.slips()
                data = generator.integers(0, 2, (model.PINS, BYTE_WORDS * logic.WORD_BITS))
                record = await bench.read(data, collect=True)
                bench.read_faults(record, label)
                errors, boundary = bench.expect_bytes(record, data, label)
                trained = await bench.read_register("WORD_BOUNDARY")
                reference = bench.reference(record)
                bench.figure(f"{label}_codes", codes)
                bench.figure(f"{label}_slips", slips)
                bench.figure(f"{label}_word_boundary", trained)
                bench.figure(f"{label}_bit_errors", sum(errors) if errors else -1)
                if reference:
                    bench.check(trained == reference[0] and slips == reference[1],
                                f"{label}: boundary {trained} and slips {slips} trained, the model's instants "
                                f"give {reference[0]} and {reference[1]}")
    bench.skews = None


# -----------------------------------------------------------------------------
# Reads back to back
# -----------------------------------------------------------------------------
async def delivered_bytes(bench, delivered):
    while True:
        await FallingEdge(bench.dut.clk)
        if int(bench.dut.rd_valid.value):
            words = int(bench.dut.rd_data.value)
            delivered.append(tuple((words >> (16 * pin)) & 0xFFFF for pin in range(model.PINS)))


@case("back_to_back", limit_us=4000)
async def back_to_back(bench):
    """After training at each rate, a read and then reads whose rd_gate rises
    inside the hold of the one before, the first ones at the least spacing
    of the datasheet. The FIFO keeps the order, so the delivered bytes are
    shared out among the openings by the words that each one wrote, and
    every byte of every read is compared whole at the trained boundary."""
    generator = np.random.default_rng(BACK_SEED)
    for rate in (10, 5):
        label = f"{rate}g"
        if not await bench.train(rate, label=label):
            continue
        boundary = await bench.read_register("WORD_BOUNDARY")
        delivered = []
        collector = cocotb.start_soon(delivered_bytes(bench, delivered))

        # Two patterns take turns, so that neighbouring reads differ while the
        # model shapes only two bursts. Every read waits for the lock in turn.
        patterns = generator.integers(0, 2, (2, model.PINS, BACK_WORDS * logic.WORD_BITS))
        sent, tasks = [], []
        for number, spacing in enumerate((None,) + BACK_SPACINGS):
            sent.append(patterns[number % 2])
            tasks.append(cocotb.start_soon(bench.read(sent[-1], spacing=spacing)))
        records = [await task for task in tasks]
        await bench.clocks(DRAIN_CLOCKS)
        collector.cancel()

        # bytes of each opening in turn
        wrong, start = [], 0
        for number, (record, data) in enumerate(zip(records, sent)):
            bench.read_faults(record, f"{label}: read {number}")
            written = (record.rck_edges + 1) // 2
            _, missed = logic.byte_errors(delivered[start:start + written], logic.data_bytes(data), boundary)
            if missed:
                wrong.append((number, missed))
            start += written
        bench.check(start == len(delivered), f"{label}: {len(delivered)} bytes delivered, the openings wrote "
                                             f"{start}")
        bench.check(not wrong, f"{label}: bytes that differ from those sent (read, bytes): {wrong}")

        restarts = [record for record in records if record.restart]
        statics = [round(record.first_edge - before.strobe_end) for before, record in zip(records, records[1:])]
        least = SPACING["static"][rate]
        bench.check(len(restarts) == len(BACK_SPACINGS), f"{label}: {len(restarts)} reads found the gate open, "
                                                         f"{len(BACK_SPACINGS)} expected")
        bench.check(min(statics) == least, f"{label}: the closest reads had {min(statics)} ps of static strobe "
                                           f"between them, the datasheet's least is {least} ps")
        bench.figure(f"{label}_reads", len(records))
        bench.figure(f"{label}_restarts", len(restarts))
        bench.figure(f"{label}_wrong_reads", len(wrong))
        bench.figure(f"{label}_static_ps", statics)
        bench.figure(f"{label}_gate_phase_ps", [round(record.t_gate - bench.first_rise) % CLOCK_PS
                                                for record in records])
        bench.figure(f"{label}_shut_clocks", [(record.opened - record.dropped) / CLOCK_PS for record in restarts
                                              if record.opened is not None and record.dropped is not None])


# -----------------------------------------------------------------------------
# Early end of the sweep
# -----------------------------------------------------------------------------
@case("sweep_end", limit_us=4000)
async def sweep_end(bench):
    """Training at ss at 10 Gb/s, where the line's range exceeds two UI. The
    sweep must end at the first failing code after the byte's whole windows,
    below the limit and at or below the reach code of the model's delay
    table, and a read at the trained codes must be error-free."""
    if "ss" not in PARAMS:
        bench.miss("no parameters at ss")
        return
    bench.params = params = PARAMS["ss"]
    trace = []
    watcher = cocotb.start_soon(watch_sweep(bench, trace))
    ok = await bench.train(10, label="ss")
    watcher.cancel()
    swept = [row["code"] for row in trace]
    end = logic.sweep_end([row["passed"] for row in trace], bench.sweep_limit)
    reach = delay.reach_code(params.delay_table, 1e-10, bench.sweep_limit)
    bench.figure("sweep_limit", bench.sweep_limit)
    bench.figure("reach_code", reach)
    bench.figure("end_expected", -1 if end is None else end)
    bench.figure("last_code", swept[-1] if swept else -1)
    bench.figure("max_code", bench.max_code)
    if not ok:
        return
    if not bench.check(end is not None and end < bench.sweep_limit,
                       f"the pass maps give the sweep no end below the limit {bench.sweep_limit}"):
        return
    bench.check(swept == list(range(end + 1)), f"the sweep took results at {len(swept)} codes ending at "
                                               f"{swept[-1] if swept else None}, codes 0 to {end} expected")
    bench.check(end <= reach, f"the sweep ended at code {end}, past the reach code {reach}")
    bench.check(bench.max_code <= end, f"training drove code {bench.max_code}, past the sweep's end {end}")

    data = training_data(bench.burst_words)
    record = await bench.read(data, collect=True)
    bench.read_faults(record, "read after training")
    errors, _ = bench.expect_bytes(record, data, "read after training")
    bench.figure("read_bit_errors", sum(errors) if errors else -1)
    bench.check(errors is not None and sum(errors) == 0, f"the read after training has bit errors {errors}")


# -----------------------------------------------------------------------------
# Isolated read
# -----------------------------------------------------------------------------
@case("isolated_read", limit_us=12000)
async def isolated_read(bench):
    for corner in logic.CORNERS:
        if corner not in PARAMS:
            bench.miss(f"no parameters at {corner}")
            continue
        bench.end_faults()
        await bench.reset()
        bench.params = PARAMS[corner]
        if not await bench.train(10, label=corner):
            continue
        words = tuple(0xA53C ^ (0x1111 * pin) for pin in range(model.PINS))
        data = np.array([[word >> bit & 1 for bit in range(logic.WORD_BITS)] for word in words])
        record = await bench.read(data, collect=True)
        bench.read_faults(record, f"{corner}")

        # the one byte at the model's boundary, zeros in every other byte
        reference = bench.reference(record)
        delivered = record.cycles
        ok = bench.check(reference is not None, f"{corner}: the model's capture gives the byte no boundary")
        if ok:
            wrong = [index for index, (_, got) in enumerate(delivered)
                     if got != (words if index == reference[0] else (0,) * model.PINS)]
            ok = bench.check(reference[0] < len(delivered) and not wrong,
                             f"{corner}: delivered bytes {wrong} of {len(delivered)} differ, the byte sent "
                             f"expected at {reference[0]} among zeros")
        if record.capture is not None:
            bench.figure(f"capture_margin_ps_{corner}", round(float(record.capture.margin.min()) * 1e12, 1))
        for pin, code in enumerate(bench.codes()):
            bench.figure(f"code_{corner}_pin{pin}", code)
        bench.figure(f"delivered_{corner}", int(ok))


# -----------------------------------------------------------------------------
# Training at one corner and rate
# -----------------------------------------------------------------------------
# Run by lonar.train for make train and the transistor lane, not by the
# logic bench. The corner and rate come from LONAR_TRAIN_CORNER and
# LONAR_TRAIN_RATE.
async def watch_sweep(bench, trace):
    """Each centring result as the deskew block takes it: the code, the pins
    that passed, the checkers locked and every pin's error count."""
    dut = bench.dut
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.deskew_result.value):
            errors = int(dut.error_count.value)
            trace.append(dict(code=int(dut.sweep_code.value), passed=int(getattr(dut, "pass").value),
                              locked=int(dut.locked.value),
                              errors=[errors >> (16 * pin) & 0xFFFF for pin in range(model.PINS)]))


def half_window(params, words, skews=None):
    """HALF_WINDOW_5G for a corner, written by the controller, since a count
    of codes cannot follow the line's step: half the model's eye over the
    line's mean step."""
    step = params.delay_table[-1] / (model.CODES - 1)
    width = np.mean([eye.width_ui for eye in eyes(params, 5, words, skews)]) * 1e-9 / 5
    return int(round(width / 2 / step))


@case("train", limit_us=8000)
async def train(bench):
    corner = os.environ.get("LONAR_TRAIN_CORNER", "tt")
    rate = int(os.environ.get("LONAR_TRAIN_RATE", "10"))
    if corner not in PARAMS:
        bench.miss(f"no parameters at {corner}")
        return
    bench.params = params = PARAMS[corner]

    if rate == 5:
        await bench.write("HALF_WINDOW_5G", half_window(params, bench.burst_words))
    trace = []
    watcher = cocotb.start_soon(watch_sweep(bench, trace))
    ok = await bench.train(rate)
    watcher.cancel()
    status = int(bench.dut.train_status.value)
    bench.figure("status", status)
    bench.figure("zq_code", await bench.read_register("ZQ_CODE") & 0x1F)
    bench.figure("sweep_limit", bench.sweep_limit)
    bench.figure("half_window_5g", await bench.read_register("HALF_WINDOW_5G"))
    bench.figure("trace", trace)
    if not ok:
        return

    # codes, slips and windows as trained
    codes, slips = bench.codes(), await bench.slips()
    windows = [await bench.read_register(f"WINDOW{pin}") for pin in range(model.PINS)]
    data = training_data(bench.burst_words)
    shape = burst(params, rate, data, skews=bench.skews)
    offsets = model.sampling_offsets(params, shape, codes, eyes(params, rate, bench.burst_words, bench.skews))

    # first data bit in the model's framing at the trained codes
    capture = model.capture(params, shape, codes)
    first_bits = []
    for pin in range(model.PINS):
        stream = "".join(map(str, model.ordered_bits(capture, pin)))
        first_bits.append(stream.find("".join(str(int(bit)) for bit in data[pin][:logic.WORD_BITS])))
    bench.figure("codes", codes)
    bench.figure("slips", slips)
    bench.figure("first_bits", first_bits)
    bench.figure("window_first", [window & 0x7F for window in windows])
    bench.figure("window_last", [window >> 8 & 0x7F for window in windows])
    bench.figure("window_whole", [window >> 15 & 1 for window in windows])
    bench.figure("offsets_ps", [round(float(offsets[pin, 0]) * 1e12, 2) for pin in range(model.PINS)])
    bench.figure("falling_offsets_ps", [round(float(offsets[pin, 1]) * 1e12, 2) for pin in range(model.PINS)])
    bench.figure("skews_ps", [round(float(skew) * 1e12, 2) for skew in shape.pin_skews])
    bench.figure("max_code", bench.max_code)
    boundary = await bench.read_register("WORD_BOUNDARY")
    bench.figure("word_boundary", boundary)
    for pin in range(model.PINS):
        lag = logic.WORD_BITS * (boundary - logic.HISTORY_WORDS) + slips[pin]
        bench.check(first_bits[pin] == lag, f"pin {pin} trained to stream bit {lag} (boundary {boundary}, slip "
                                            f"{slips[pin]}), the model's framing puts the first bit at "
                                            f"{first_bits[pin]}")
