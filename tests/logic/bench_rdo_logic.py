"""Self-checking testbench of rdo_logic, the behavioural model standing in for the analog blocks."""

import json
import os
import pickle

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

import model

PERIOD_NS = 500
COMPARATOR_DELAY_NS = 5

RIDGE, VALLEY, EQUAL = 0b10, 0b01, 0b00
SELFTEST_CODES = {0b00: EQUAL, 0b01: RIDGE, 0b10: VALLEY, 0b11: EQUAL}


def load_params():
    with open(os.environ["LOGIC_PARAMS"], "rb") as file:
        return pickle.load(file)


def level(handle):
    """Value of a port, or None while any bit of it is X or Z."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


def now_us():
    return get_sim_time("ns") / 1000.0


def expected_code(read1, read2):
    if read1 == 0b10 and read2 == 0b01:
        return RIDGE
    if read1 == 0b01 and read2 == 0b10:
        return VALLEY
    return EQUAL


def read_clocks(n):
    return 2 * (n + 2)


# Reset clocks seen by a stand-in that has not been powered down
AWAKE = 10**9


def wake_clocks(dut):
    return int(dut.WAKE_CLOCKS.value)


class Checks:
    """Counts every check of one test. Failed checks are logged and fail the test at its end."""

    def __init__(self, dut, name):
        self.log = dut._log
        self.name = name
        self.count = 0
        self.failed = 0
        self.figures = {}

    def __call__(self, condition, message):
        self.count += 1
        if not condition:
            self.failed += 1
            self.log.error("check failed: %s", message)
        return bool(condition)

    def close(self):
        record = {"test": self.name, "checks": self.count, "failed": self.failed,
                  "figures": self.figures}
        with open(os.environ["LOGIC_RECORD"], "a") as file:
            file.write(json.dumps(record) + "\n")
        assert self.failed == 0, f"{self.failed} of {self.count} checks failed"


class AnalogStandIn:
    """The analog blocks as the model sees them, read from the logic's pins at every rising edge.
    Outside the decision window both comparator outputs sit at 1, a code that a working channel
    never gives, so a decision taken at the wrong time shows up as err.

    pd switches the blocks off at once: the comparators sit at 1, the integrator loses its
    charge, and after pd falls a read is right only if wake_clocks reset clocks come before its
    own. A read that breaks this gives 11 and is logged as an anomaly."""

    def __init__(self, dut, channel, c_a_ff=0.0, c_b_ff=0.0):
        self.dut = dut
        self.channel = channel
        self.c_a_ff = c_a_ff
        self.c_b_ff = c_b_ff
        self.forced = []
        self.override = None
        self.trace = []
        self.reads = []
        self.anomalies = []
        self.integrations = 0
        self.wake_clocks = wake_clocks(dut)
        self.reset_clocks = AWAKE
        self.read_reset_clocks = AWAKE
        self.clock = None
        dut.qh.value = 1
        dut.ql.value = 1
        cocotb.start_soon(self._run())
        cocotb.start_soon(self._sleep())

    async def _sleep(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.pd)
            self.integrations = 0
            self.reset_clocks = 0
            dut.qh.value = 1
            dut.ql.value = 1

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            dut.qh.value = 1
            dut.ql.value = 1
            pins = {name: level(getattr(dut, name)) for name in (
                "rst_en", "int_en", "dec_en", "pol", "tx_en", "inj_rx", "inj_rxd", "tsel",
                "busy", "valid", "bist_done", "bist_fail", "ready", "pd")}
            pins["time_us"] = now_us()
            self.trace.append(pins)
            if any(value is None for value in pins.values()):
                self.anomalies.append(f"unknown output at {pins['time_us']:.3f} us: {pins}")
                continue
            if pins["pd"]:
                self.integrations = 0
                self.reset_clocks = 0
                if pins["int_en"] or pins["dec_en"] or pins["busy"]:
                    self.anomalies.append(f"a read ran in power-down at {pins['time_us']:.3f} us")
                continue
            if pins["rst_en"]:
                self.integrations = 0
                self.reset_clocks += 1
            if pins["int_en"]:
                if self.integrations == 0:
                    self.read_reset_clocks = self.reset_clocks
                self.integrations += 1
            if pins["dec_en"]:
                await self._decide(pins)

    async def _decide(self, pins):
        tsel = pins["tsel"]
        if tsel == 0 or tsel & (tsel - 1):
            self.anomalies.append(f"tsel {tsel:#06x} not one-hot at {pins['time_us']:.3f} us")
            return
        tap = tsel.bit_length()
        index = len(self.reads)
        waking = self.read_reset_clocks < self.wake_clocks + 1 or self.integrations == 0
        if self.integrations == 0:
            self.anomalies.append(f"a decision with nothing integrated at {pins['time_us']:.3f} us")
            qh, ql = 1, 1
        elif waking:
            self.anomalies.append(f"a read began {self.read_reset_clocks - 1} reset clocks after "
                                  f"pd fell, decided at {pins['time_us']:.3f} us")
            qh, ql = 1, 1
        elif self.forced:
            qh, ql = self.forced.pop(0)
        else:
            qh, ql = self.channel.read(
                self.c_a_ff, self.c_b_ff, integrations=self.integrations, tap=tap,
                polarity=pins["pol"], tx_en=bool(pins["tx_en"]),
                inj_rx=bool(pins["inj_rx"]), inj_rxd=bool(pins["inj_rxd"]))
        if self.override is not None and not waking:
            qh, ql = self.override(index, qh, ql)
        qh, ql = int(bool(qh)), int(bool(ql))
        self.reads.append({"integrations": self.integrations, "tap": tap, "pol": pins["pol"],
                           "tx_en": pins["tx_en"], "inj_rx": pins["inj_rx"],
                           "inj_rxd": pins["inj_rxd"], "code": 2 * qh + ql,
                           "time_us": pins["time_us"]})
        await Timer(COMPARATOR_DELAY_NS, unit="ns")
        if level(self.dut.pd) == 0:
            self.dut.qh.value = qh
            self.dut.ql.value = ql


async def start_bench(dut, channel=None, c_a_ff=0.0, c_b_ff=0.0, reset=True):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.nint.value = 8
    dut.test_en.value = 0
    dut.inj.value = 0
    dut.bist_start.value = 0
    dut.pd.value = 0
    await Timer(1, unit="ns")
    clock = Clock(dut.clk, PERIOD_NS, unit="ns")
    clock.start()
    if channel is None:
        channel = model.Channel(load_params())
    standin = AnalogStandIn(dut, channel, c_a_ff, c_b_ff)
    standin.clock = clock
    if reset:
        await release_reset(dut)
    return standin


async def release_reset(dut, clocks=3):
    dut.rst_n.value = 0
    for _ in range(clocks):
        await RisingEdge(dut.clk)
    await Timer(100, unit="ns")
    dut.rst_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk)


async def pulse_start(dut, after_rising=True, pin="start"):
    """Raise a start pin just after a rising edge (the slow phase) or just before one, and
    return the time. The pin is lowered two clocks later."""
    if after_rising:
        await RisingEdge(dut.clk)
        await Timer(10, unit="ns")
    else:
        await FallingEdge(dut.clk)
        await Timer(PERIOD_NS // 2 - 10, unit="ns")
    getattr(dut, pin).value = 1
    time_us = now_us()
    cocotb.start_soon(lower_later(getattr(dut, pin), 2 * PERIOD_NS))
    return time_us


async def lower_later(handle, delay_ns):
    await Timer(delay_ns, unit="ns")
    handle.value = 0


async def wait_rise(handle, limit_us):
    """Time at which a pin next rises, or None if it does not within the limit."""
    edge = RisingEdge(handle)
    result = await First(edge, Timer(limit_us * 1000, unit="ns"))
    return now_us() if result is edge else None


async def stays_idle(dut, limit_us):
    """True if busy is low now and stays low for the given time."""
    if level(dut.busy) != 0:
        return False
    return await wait_rise(dut.busy, limit_us) is None


async def clocks(dut, count):
    for _ in range(count):
        await RisingEdge(dut.clk)


async def read(dut, standin, check, n=8, after_rising=True, label="read"):
    """One double read from a start pulse. Checks valid's timing, the raw codes against the
    comparator outputs that the stand-in gave, and the decision table."""
    trace_from = len(standin.trace)
    reads_from = len(standin.reads)
    clocks_n = read_clocks(16 if n == 0 else n)
    t_start = await pulse_start(dut, after_rising)
    t_valid = await wait_rise(dut.valid, clocks_n * PERIOD_NS / 1000 + 3)
    await Timer(1, unit="ns")
    result = {"t_start": t_start, "t_valid": t_valid, "trace": standin.trace[trace_from:],
              "reads": standin.reads[reads_from:]}
    if not check(t_valid is not None, f"{label}: valid never rose"):
        return result
    result.update(code=level(dut.code), code1=level(dut.code1), code2=level(dut.code2),
                  err=level(dut.err), busy=level(dut.busy))
    elapsed = t_valid - t_start
    low = clocks_n * PERIOD_NS / 1000 + 0.25
    check(low - 1e-6 <= elapsed <= low + 0.5 + 1e-6,
          f"{label}: valid {elapsed:.3f} us after start, not {low:.2f} to {low + 0.5:.2f} us")
    check(result["busy"] == 0, f"{label}: busy still high with valid")
    raw = [entry["code"] for entry in result["reads"]]
    if check(len(raw) == 2, f"{label}: {len(raw)} decisions taken, not 2"):
        check(result["code1"] == raw[0] and result["code2"] == raw[1],
              f"{label}: raw codes {result['code1']}, {result['code2']} against comparator "
              f"outputs {raw}")
        code, err = model.decide(raw[0], raw[1])
        check(result["code"] == expected_code(*raw),
              f"{label}: code {result['code']} for raw {raw}, table gives {expected_code(*raw)}")
        check(result["code"] == code, f"{label}: code {result['code']}, model.decide gives {code}")
        check(result["err"] == int(bool(err)), f"{label}: err {result['err']} for raw {raw}")
    return result


def check_sequence(check, result, n, label, test_mode=False, inj=0):
    """Reset clock, N integrating clocks and one decision clock for each read, busy throughout,
    read 2 at the other polarity, TX enabled and the injection enables held for the whole read."""
    busy = [entry for entry in result["trace"] if entry["busy"]]
    n_eff = 16 if n == 0 else n
    pattern = ""
    for entry in busy:
        enables = (entry["rst_en"], entry["int_en"], entry["dec_en"])
        pattern += {(1, 0, 0): "R", (0, 1, 0): "I", (0, 0, 1): "D"}.get(enables, "?")
    expected = ("R" + "I" * n_eff + "D") * 2
    check(pattern == expected, f"{label}: clocks {pattern}, not {expected}")
    indices = [index for index, entry in enumerate(result["trace"]) if entry["busy"]]
    check(indices == list(range(indices[0], indices[0] + len(indices))) if indices else False,
          f"{label}: busy not one unbroken stretch")
    half = len(busy) // 2
    check(all(entry["pol"] == 0 for entry in busy[:half])
          and all(entry["pol"] == 1 for entry in busy[half:]),
          f"{label}: pol not 0 in read 1 and 1 in read 2")
    check(all(entry["tx_en"] == 1 for entry in busy), f"{label}: tx_en not 1 through the read")
    inj_rx = int(test_mode and bool(inj & 1))
    inj_rxd = int(test_mode and bool(inj & 2))
    check(all(entry["inj_rx"] == inj_rx and entry["inj_rxd"] == inj_rxd for entry in busy),
          f"{label}: injection enables not {inj_rx}, {inj_rxd} through the read")
    check(all(entry["tsel"] == 1 << (n_eff - 1) for entry in busy),
          f"{label}: tsel not one-hot at tap {n_eff}")
    taps = [entry["tap"] for entry in result["reads"]]
    counts = [entry["integrations"] for entry in result["reads"]]
    check(counts == [n_eff, n_eff], f"{label}: the model was given {counts} integrations")
    check(taps == [n_eff, n_eff], f"{label}: the model was given taps {taps}")


def check_clean(check, standin):
    check(not standin.anomalies, "; ".join(standin.anomalies[:3]) or "no anomalies")


# Normal operation

@cocotb.test()
async def read_sequence(dut):
    check = Checks(dut, "read_sequence")
    standin = await start_bench(dut)
    cases = [(0, 2, RIDGE), (0, -2, VALLEY), (0, 0, EQUAL), (58, 2, RIDGE), (58, -2, VALLEY),
             (58, 0, EQUAL)]
    for base_ff, delta_ff, want in cases:
        standin.c_a_ff = base_ff + max(delta_ff, 0)
        standin.c_b_ff = base_ff + max(-delta_ff, 0)
        for after_rising in (True, False):
            phase = "after" if after_rising else "before"
            label = f"base {base_ff} fF, delta {delta_ff} fF, start {phase} a rising edge"
            result = await read(dut, standin, check, after_rising=after_rising, label=label)
            if result["t_valid"] is None:
                continue
            check_sequence(check, result, 8, label)
            check(result["code"] == want and result["err"] == 0,
                  f"{label}: code {result['code']} err {result['err']}, pair must read {want}")
        await clocks(dut, 3)
        check(level(dut.busy) == 0 and level(dut.rst_en) == 1 and level(dut.int_en) == 0,
              "idle after the read: busy low, reset switches on")
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def decision_table(dut):
    check = Checks(dut, "decision_table")
    standin = await start_bench(dut)
    for read1 in range(4):
        for read2 in range(4):
            standin.forced = [(read1 >> 1, read1 & 1), (read2 >> 1, read2 & 1)]
            label = f"raw {read1:02b} then {read2:02b}"
            result = await read(dut, standin, check, label=label)
            if result["t_valid"] is None:
                continue
            check(result["code1"] == read1 and result["code2"] == read2,
                  f"{label}: raw codes read back as {result['code1']}, {result['code2']}")
            check(result["code"] == expected_code(read1, read2),
                  f"{label}: code {result['code']}")
            check(result["err"] == int(read1 == 3 or read2 == 3), f"{label}: err {result['err']}")
            await clocks(dut, 2)
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def integration_count(dut):
    check = Checks(dut, "integration_count")
    standin = await start_bench(dut)
    for n in list(range(1, 16)) + [0]:
        delta_ff = 2 if n % 2 else -2
        standin.c_a_ff = max(delta_ff, 0)
        standin.c_b_ff = max(-delta_ff, 0)
        dut.nint.value = n
        label = f"nint {n}"
        result = await read(dut, standin, check, n=n, label=label)
        if result["t_valid"] is None:
            continue
        check_sequence(check, result, n, label)
        want = RIDGE if delta_ff > 0 else VALLEY
        check(result["code"] == want, f"{label}: code {result['code']} at {delta_ff} fF")
        await clocks(dut, 2)
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def test_mode(dut):
    check = Checks(dut, "test_mode")
    standin = await start_bench(dut, c_a_ff=0.0, c_b_ff=0.0)
    dut.test_en.value = 1
    for inj, want in SELFTEST_CODES.items():
        dut.inj.value = inj
        label = f"test mode, inj {inj:02b}"
        result = await read(dut, standin, check, label=label)
        if result["t_valid"] is None:
            continue
        check_sequence(check, result, 8, label, test_mode=True, inj=inj)
        check(result["code"] == want, f"{label}: code {result['code']}, not {want}")
        await clocks(dut, 2)

    # Injection pins are ignored outside test mode
    dut.test_en.value = 0
    dut.inj.value = 3
    standin.c_a_ff = 2.0
    result = await read(dut, standin, check, label="inj 11 without test mode")
    if result["t_valid"] is not None:
        check_sequence(check, result, 8, "inj 11 without test mode")
        check(result["code"] == RIDGE, "inj 11 without test mode: the finger reads")
    check_clean(check, standin)
    check.close()


# Mode changes

@cocotb.test()
async def pins_changed_mid_read(dut):
    check = Checks(dut, "pins_changed_mid_read")
    standin = await start_bench(dut, c_a_ff=2.0)

    async def change_later(delay_clocks, **pins):
        await clocks(dut, delay_clocks)
        for name, value in pins.items():
            getattr(dut, name).value = value

    async def read_with_change(label, delay_clocks, pins, **sequence):
        cocotb.start_soon(change_later(delay_clocks, **pins))
        result = await read(dut, standin, check, label=label)
        if result["t_valid"] is not None:
            check_sequence(check, result, 8, label, **sequence)
            check(result["code"] == RIDGE, f"{label}: code {result['code']}")
        await clocks(dut, 2)

    # nint lowered below the running count, and raised
    for new_nint in (3, 15, 0):
        dut.nint.value = 8
        await read_with_change(f"nint 8 changed to {new_nint} mid-read", 6, {"nint": new_nint})

    # test_en and inj changed mid-read, both ways
    dut.nint.value = 8
    await read_with_change("test_en raised mid-read", 5, {"test_en": 1, "inj": 2})
    dut.inj.value = 1
    await read_with_change("test_en lowered mid-read", 5, {"test_en": 0, "inj": 0}, test_mode=True, inj=1)
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def start_while_busy(dut):
    check = Checks(dut, "start_while_busy")
    standin = await start_bench(dut, c_a_ff=2.0)

    # Pulses in the middle of the read and in its last clock are dropped
    for delay_clocks in (4, 12, read_clocks(8)):
        async def second_pulse():
            await clocks(dut, delay_clocks)
            await Timer(20, unit="ns")
            dut.start.value = 1
            await Timer(PERIOD_NS, unit="ns")
            dut.start.value = 0
        cocotb.start_soon(second_pulse())
        label = f"start again {delay_clocks} clocks into the read"
        result = await read(dut, standin, check, label=label)
        if result["t_valid"] is None:
            continue
        check_sequence(check, result, 8, label)
        check(await stays_idle(dut, 6), f"{label}: a second read followed")
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def start_held_through_reset(dut):
    check = Checks(dut, "start_held_through_reset")
    standin = await start_bench(dut, c_a_ff=2.0, reset=False)
    dut.start.value = 1
    await release_reset(dut)
    check(await stays_idle(dut, 5), "a start held through reset began a read")
    dut.start.value = 0
    await clocks(dut, 2)
    result = await read(dut, standin, check, label="first start after reset")
    if result["t_valid"] is not None:
        check_sequence(check, result, 8, "first start after reset")
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def reset_mid_read(dut):
    check = Checks(dut, "reset_mid_read")
    standin = await start_bench(dut, c_a_ff=2.0)
    await read(dut, standin, check, label="read before")
    await clocks(dut, 2)

    # Reset asserted in read 2, between edges: every output goes to its idle value at once
    await pulse_start(dut)
    await clocks(dut, 15)
    await Timer(100, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    idle = {"busy": 0, "valid": 0, "rst_en": 1, "int_en": 0, "dec_en": 0, "pol": 0,
            "tx_en": 1, "inj_rx": 0, "inj_rxd": 0, "code": 0, "code1": 0, "code2": 0, "err": 0,
            "tsel": 1 << 7, "bist_done": 0, "bist_fail": 0, "ready": 0}
    seen = {name: level(getattr(dut, name)) for name in idle}
    check(seen == idle, f"outputs in reset {seen}")
    idle["ready"] = 1

    # Release close to a falling edge, either side of it
    for offset_ns in (-1, 0, 1):
        dut.rst_n.value = 0
        await FallingEdge(dut.clk)
        await Timer(PERIOD_NS + offset_ns, unit="ns")
        dut.rst_n.value = 1
        await clocks(dut, 4)
        seen = {name: level(getattr(dut, name)) for name in idle}
        check(seen == idle, f"outputs after a release {offset_ns} ns from a falling edge {seen}")
        label = f"read after a release {offset_ns} ns from a falling edge"
        result = await read(dut, standin, check, label=label)
        if result["t_valid"] is not None:
            check_sequence(check, result, 8, label)
            check(result["code"] == RIDGE, f"{label}: code {result['code']}")
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def selftest_start_mid_read(dut):
    check = Checks(dut, "selftest_start_mid_read")
    standin = await start_bench(dut, c_a_ff=0.0, c_b_ff=2.0)
    dut.nint.value = 5

    # bist_start raised mid-read and held past the read's end starts nothing
    async def bist_mid_read():
        await clocks(dut, 6)
        dut.bist_start.value = 1
    cocotb.start_soon(bist_mid_read())
    result = await read(dut, standin, check, n=5, label="bist_start mid-read")
    if result["t_valid"] is not None:
        check_sequence(check, result, 5, "bist_start mid-read")
        check(result["code"] == VALLEY, f"bist_start mid-read: code {result['code']}")
    await Timer(1, unit="ns")
    check(await stays_idle(dut, 50), "bist_start held past the read began a self-test")
    check(level(dut.bist_done) == 0, "bist_done after a bist_start that was ignored")
    dut.bist_start.value = 0
    await clocks(dut, 2)

    # bist_start on the same edge as start: the read keeps the channel
    await RisingEdge(dut.clk)
    await Timer(10, unit="ns")
    dut.start.value = 1
    dut.bist_start.value = 1
    t_start = now_us()
    t_valid = await wait_rise(dut.valid, read_clocks(5) * PERIOD_NS / 1000 + 3)
    dut.start.value = 0
    dut.bist_start.value = 0
    if check(t_valid is not None, "start with bist_start: valid never rose"):
        check(abs(t_valid - t_start - 7.74) < 0.01,
              f"start with bist_start: valid {t_valid - t_start:.3f} us after start")
        check(level(dut.code) == VALLEY, "start with bist_start: the read ran at the outside pins")
    await Timer(1, unit="ns")
    check(await stays_idle(dut, 50), "start with bist_start: a self-test followed")
    check(level(dut.bist_done) == 0, "start with bist_start: bist_done set")
    check_clean(check, standin)
    check.close()


# Self-test

SELFTEST_LIMIT_US = 50


async def selftest(dut, standin, check, label):
    """One self-test from a bist_start pulse. Returns bist_fail, or None if it never finished."""
    reads_from = len(standin.reads)
    trace_from = len(standin.trace)
    t_start = await pulse_start(dut, pin="bist_start")
    t_done = await wait_rise(dut.bist_done, SELFTEST_LIMIT_US)
    if not check(t_done is not None, f"{label}: bist_done never rose"):
        return None
    await Timer(1, unit="ns")
    fail = level(dut.bist_fail)
    check(44.75 - 1e-6 <= t_done - t_start <= 45.25 + 1e-6,
          f"{label}: bist_done {t_done - t_start:.3f} us after bist_start")

    # Four double reads in test mode at N = 8, inj 00 to 11 in turn
    reads = standin.reads[reads_from:]
    counts = [(entry["integrations"], entry["tap"]) for entry in reads]
    check(counts == [(8, 8)] * 8, f"{label}: integrations and taps {counts}, not 8")
    check([entry["tx_en"] for entry in reads] == [1] * 8, f"{label}: TX not stepping")
    injections = [(entry["inj_rx"], entry["inj_rxd"]) for entry in reads]
    wanted = [(0, 0)] * 2 + [(1, 0)] * 2 + [(0, 1)] * 2 + [(1, 1)] * 2
    check(injections == wanted, f"{label}: injection pattern {injections}")
    check([entry["pol"] for entry in reads] == [0, 1] * 4, f"{label}: polarities")
    trace = standin.trace[trace_from:]
    busy = [entry["busy"] for entry in trace if t_start + 1 < entry["time_us"] < t_done - 0.5]
    check(busy and all(busy), f"{label}: busy fell during the self-test")
    return fail


async def outside_pins_pass(dut, standin, check, label):
    dut.nint.value = 3
    dut.test_en.value = 0
    dut.inj.value = 0
    result = await read(dut, standin, check, n=3, label=label)
    if result["t_valid"] is not None:
        check_sequence(check, result, 3, label)


@cocotb.test()
async def selftest_healthy(dut):
    check = Checks(dut, "selftest_healthy")
    standin = await start_bench(dut, c_a_ff=58.0, c_b_ff=58.0)
    dut.nint.value = 3
    dut.test_en.value = 0
    dut.inj.value = 2
    fail = await selftest(dut, standin, check, "healthy channel")
    check(fail == 0, f"healthy channel: bist_fail {fail}")
    check(level(dut.busy) == 0, "busy after bist_done")
    await clocks(dut, 2)
    await outside_pins_pass(dut, standin, check, "read after the self-test")
    check(level(dut.bist_done) == 1 and level(dut.bist_fail) == 0,
          "bist_done and bist_fail held through a later read")

    fail = await selftest(dut, standin, check, "second self-test")
    check(fail == 0, f"second self-test: bist_fail {fail}")
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def selftest_rx_open(dut):
    check = Checks(dut, "selftest_rx_open")
    standin = await start_bench(dut, model.Channel(load_params(), rx_inject_open=True))
    fail = await selftest(dut, standin, check, "RX-side injection capacitor open")
    check(fail == 1, f"RX-side injection capacitor open: bist_fail {fail}")
    check.figures["open_path_flagged"] = int(fail == 1)
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def selftest_faulty_channels(dut):
    check = Checks(dut, "selftest_faulty_channels")
    params = load_params()
    faults = {"dummy-side injection capacitor open": {"rxd_inject_open": True},
              "comparator H stuck high": {"stuck_h": 1},
              "comparator H stuck low": {"stuck_h": 0},
              "comparator L stuck high": {"stuck_l": 1},
              "comparator L stuck low": {"stuck_l": 0}}
    standin = await start_bench(dut)
    await selftests_fail(dut, standin, check, params, faults)
    check_clean(check, standin)
    check.close()


async def selftests_fail(dut, standin, check, params, faults, where=""):
    """Run the self-test once for each fault of the model's channel; each must set bist_fail."""
    for name, fault in faults.items():
        label = name + where
        standin.channel = model.Channel(params, **fault)
        fail = await selftest(dut, standin, check, label)
        check(fail == 1, f"{label}: bist_fail {fail}")
        await clocks(dut, 2)


@cocotb.test()
async def selftest_tx_faults(dut):
    """Each TX output stuck at rest or stepping the wrong way fails the self-test on both
    baselines, and the healthy channel passes between them."""
    check = Checks(dut, "selftest_tx_faults")
    params = load_params()
    faults = {"tx_a stuck at rest": {"tx_a_fault": "stuck"},
              "tx_a stepping the wrong way": {"tx_a_fault": "inverted"},
              "tx_b stuck at rest": {"tx_b_fault": "stuck"},
              "tx_b stepping the wrong way": {"tx_b_fault": "inverted"}}
    standin = await start_bench(dut)
    for base_ff in (0.0, 58.0):
        standin.c_a_ff = standin.c_b_ff = base_ff
        standin.channel = model.Channel(params)
        fail = await selftest(dut, standin, check, f"healthy channel on {base_ff:g} fF")
        check(fail == 0, f"healthy channel on {base_ff:g} fF: bist_fail {fail}")
        await clocks(dut, 2)
        await selftests_fail(dut, standin, check, params, faults, f" on {base_ff:g} fF")
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def selftest_finger_present(dut):
    """The TX rows step in test mode, so a finger's difference adds to every injection and a
    healthy channel with a finger on the sensor fails."""
    check = Checks(dut, "selftest_finger_present")
    standin = await start_bench(dut)
    for c_a_ff, c_b_ff in ((60.0, 58.0), (58.0, 60.0), (2.0, 0.0)):
        standin.c_a_ff, standin.c_b_ff = c_a_ff, c_b_ff
        label = f"finger of {c_a_ff:g} and {c_b_ff:g} fF"
        fail = await selftest(dut, standin, check, label)
        check(fail == 1, f"{label}: bist_fail {fail}")
        await clocks(dut, 2)
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def selftest_each_comparison(dut):
    """A channel that reads one pattern wrong, or shows err once, fails."""
    check = Checks(dut, "selftest_each_comparison")
    standin = await start_bench(dut)
    wrong = {0b00: {0: (1, 0), 1: (0, 1)}, 0b01: {0: (0, 0)}, 0b10: {0: (0, 0)},
             0b11: {0: (0, 1), 1: (1, 0)}}
    for pattern, forced in wrong.items():
        def override(index, qh, ql, base=len(standin.reads), pattern=pattern, forced=forced):
            return forced.get(index - base - 2 * pattern, (qh, ql))
        standin.override = override
        label = f"inj {pattern:02b} read wrong"
        fail = await selftest(dut, standin, check, label)
        check(fail == 1, f"{label}: bist_fail {fail}")
        await clocks(dut, 2)

    # err alone: a raw 11 in read 2 of inj 00 still decides equal
    def override_err(index, qh, ql, base=len(standin.reads)):
        return (1, 1) if index - base == 1 else (qh, ql)
    standin.override = override_err
    fail = await selftest(dut, standin, check, "raw 11 in an equal read")
    check(fail == 1, f"raw 11 in an equal read: bist_fail {fail}")
    await clocks(dut, 2)

    standin.override = None
    fail = await selftest(dut, standin, check, "healthy again")
    check(fail == 0, f"healthy again: bist_fail {fail}")
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def start_during_selftest(dut):
    check = Checks(dut, "start_during_selftest")
    standin = await start_bench(dut)
    dut.nint.value = 3

    # Pulses during the self-test are ignored, and a start held past bist_done waits for low
    async def starts():
        for gap in (5, 25, 25):
            await clocks(dut, gap)
            dut.start.value = 1
            await clocks(dut, 2)
            dut.start.value = 0
        await clocks(dut, 20)
        dut.start.value = 1
    cocotb.start_soon(starts())
    fail = await selftest(dut, standin, check, "start pulses during the self-test")
    check(fail == 0, f"start pulses during the self-test: bist_fail {fail}")
    check(await stays_idle(dut, 5), "a start held past bist_done began a read")
    dut.start.value = 0
    await clocks(dut, 2)
    await outside_pins_pass(dut, standin, check, "read after the held start")

    # A self-test taken while the outside start is still high from a read starts its own reads
    await clocks(dut, 2)
    dut.start.value = 1
    check(await wait_rise(dut.valid, 12) is not None, "read before the self-test: no valid")
    await clocks(dut, 2)
    fail = await selftest(dut, standin, check, "self-test with start held high")
    check(fail == 0, f"self-test with start held high: bist_fail {fail}")
    check(await stays_idle(dut, 5), "start held through a self-test began a read after it")
    dut.start.value = 0
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def selftest_reset(dut):
    check = Checks(dut, "selftest_reset")
    standin = await start_bench(dut, reset=False)

    # bist_start held through reset starts nothing
    dut.bist_start.value = 1
    await release_reset(dut)
    check(await stays_idle(dut, 50), "a bist_start held through reset began a self-test")
    dut.bist_start.value = 0
    await clocks(dut, 2)

    # Reset in the middle of a self-test clears it and gives the pins back
    fail = await selftest(dut, standin, check, "self-test before")
    check(fail == 0, f"self-test before: bist_fail {fail}")
    await pulse_start(dut, pin="bist_start")
    await clocks(dut, 40)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    check(level(dut.bist_done) == 0 and level(dut.bist_fail) == 0 and level(dut.busy) == 0,
          "reset mid-self-test: bist_done, bist_fail and busy low")
    await release_reset(dut)
    check(await stays_idle(dut, 5), "after reset mid-self-test a read began")
    await outside_pins_pass(dut, standin, check, "read after reset mid-self-test")
    fail = await selftest(dut, standin, check, "self-test after reset")
    check(fail == 0, f"self-test after reset: bist_fail {fail}")
    check_clean(check, standin)
    check.close()


# Power-down

AT_REST = {"busy": 0, "ready": 0, "rst_en": 1, "int_en": 0, "dec_en": 0, "pol": 0, "tx_en": 0,
           "inj_rx": 0, "inj_rxd": 0}
RESULTS = ("code", "code1", "code2", "valid", "err", "bist_done", "bist_fail")

# Where pd is released: the edge to wait for and the time after it, in ns
RELEASE_PHASES = {
    "1 ns before a falling edge": (RisingEdge, PERIOD_NS // 2 - 1),
    "1 ns after a falling edge": (FallingEdge, 1),
    "mid low phase": (FallingEdge, PERIOD_NS // 4),
    "1 ns before a rising edge": (FallingEdge, PERIOD_NS // 2 - 1),
    "1 ns after a rising edge": (RisingEdge, 1),
    "mid high phase": (RisingEdge, PERIOD_NS // 4),
}

# What the host does with start and bist_start between pd's release and ready
EARLY_PINS = ("start pulse", "bist_start pulse", "start held across ready",
              "bist_start held across ready")


def pins_of(dut, names):
    return {name: level(getattr(dut, name)) for name in names}


def check_at_rest(check, dut, label):
    seen = pins_of(dut, AT_REST)
    check(seen == AT_REST, f"{label}: outputs in power-down {seen}")
    check(level(dut.tsel) == 1 << 7, f"{label}: tsel {level(dut.tsel)} in power-down")


async def power_down(dut, check, label, hold_clocks=3):
    """Raise pd now and hold it, with start and bist_start pulsed meanwhile. Checks that the
    outputs go to rest at once and stay there, and that the results hold. Returns the results
    as they stood when pd rose."""
    held = pins_of(dut, RESULTS)
    dut.pd.value = 1
    await Timer(1, unit="ns")
    check_at_rest(check, dut, label)
    check(pins_of(dut, RESULTS) == held, f"{label}: results changed as pd rose")

    for pin in ("start", "bist_start"):
        await RisingEdge(dut.clk)
        await Timer(10, unit="ns")
        getattr(dut, pin).value = 1
        await clocks(dut, 1)
        await Timer(10, unit="ns")
        getattr(dut, pin).value = 0
    await clocks(dut, max(0, hold_clocks - 2))
    await Timer(1, unit="ns")
    check_at_rest(check, dut, f"{label}, after {hold_clocks} clocks")
    check(pins_of(dut, RESULTS) == held, f"{label}: results changed in power-down")
    return held


async def wake(dut, check, label, phase, early=None):
    """Release pd at the given phase of the clock. Checks that ready rises on exactly the
    WAKE_CLOCKS-th falling edge after the release, and that the early pin, raised before ready,
    starts nothing."""
    count = wake_clocks(dut)
    edge, offset_ns = RELEASE_PHASES[phase]
    await edge(dut.clk)
    await Timer(offset_ns, unit="ns")
    ready_task = cocotb.start_soon(wait_rise(dut.ready, (count + 3) * PERIOD_NS / 1000))
    dut.pd.value = 0
    await Timer(0.5, unit="ns")
    check(level(dut.ready) == 0 and level(dut.busy) == 0,
          f"{label}: ready {level(dut.ready)}, busy {level(dut.busy)} just after pd fell")

    falls = []
    for index in range(count):
        await FallingEdge(dut.clk)
        falls.append(now_us())
        if early is not None and index == count - 3:
            pin = getattr(dut, early.split()[0])
            cocotb.start_soon(raise_early(dut, pin, "held" in early))
    t_ready = await ready_task
    if check(t_ready is not None, f"{label}: ready never rose"):
        check(abs(t_ready - falls[-1]) < 1e-6,
              f"{label}: ready at {t_ready:.4f} us, not on falling edge {count} after pd fell "
              f"({falls[-1]:.4f} us)")
    check(await stays_idle(dut, 3), f"{label}: {early} before ready began a read or self-test")
    for pin in ("start", "bist_start"):
        getattr(dut, pin).value = 0
    await clocks(dut, 2)


async def raise_early(dut, pin, hold):
    """Raise a pin 10 ns after the last rising edge before ready, then lower it a clock after
    ready unless it is to be held."""
    await RisingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await Timer(10, unit="ns")
    pin.value = 1
    if not hold:
        await clocks(dut, 2)
        pin.value = 0


def pair(case):
    return [(2.0, 0.0, RIDGE), (0.0, 2.0, VALLEY)][case % 2]


@cocotb.test()
async def power_down_read(dut):
    """pd raised in idle and in every clock of a double read, on both halves of the clock, and
    released at each phase of the clock; the read after wake-up must be whole and right."""
    check = Checks(dut, "power_down_read")
    standin = await start_bench(dut)
    await read(dut, standin, check, label="read before")
    n = 8
    case = 0
    for clock_index in range(-1, read_clocks(n) + 3):
        for half in ("after a rising edge", "after a falling edge"):
            for phase in RELEASE_PHASES:
                standin.c_a_ff, standin.c_b_ff, want = pair(case)
                early = EARLY_PINS[case % len(EARLY_PINS)]
                label = (f"pd in clock {clock_index} of the read, 10 ns {half}, released {phase}, "
                         f"{early}")
                if clock_index >= 0:
                    await pulse_start(dut)
                    await clocks(dut, clock_index)
                else:
                    await RisingEdge(dut.clk)
                if half == "after a falling edge":
                    await FallingEdge(dut.clk)
                await Timer(10, unit="ns")
                running = level(dut.busy) == 1
                await power_down(dut, check, label)
                if running:
                    check(level(dut.valid) == 0 and level(dut.err) == 0,
                          f"{label}: valid {level(dut.valid)}, err {level(dut.err)} for the cut read")
                await wake(dut, check, label, phase, early)
                result = await read(dut, standin, check, label=f"{label}: read after wake-up")
                if result["t_valid"] is not None:
                    check_sequence(check, result, n, f"{label}: read after wake-up")
                    check(result["code"] == want, f"{label}: read after wake-up gave "
                          f"{result['code']}, pair must read {want}")
                case += 1
    check_clean(check, standin)
    check.figures["cases"] = case
    check.close()


@cocotb.test()
async def power_down_selftest(dut):
    """pd raised in every clock of a self-test, so in each of its states and each of the
    sequencer's, and the self-test after wake-up must be whole and pass."""
    check = Checks(dut, "power_down_selftest")
    standin = await start_bench(dut)
    fail = await selftest(dut, standin, check, "self-test before")
    check(fail == 0, f"self-test before: bist_fail {fail}")
    states = set()
    case = 0
    for clock_index in range(0, 93):
        for half in ("after a rising edge", "after a falling edge"):
            phase = list(RELEASE_PHASES)[case % len(RELEASE_PHASES)]
            early = EARLY_PINS[case % len(EARLY_PINS)]
            label = (f"pd in clock {clock_index} of a self-test, 10 ns {half}, released {phase}, "
                     f"{early}")
            await pulse_start(dut, pin="bist_start")
            await clocks(dut, clock_index)
            if half == "after a falling edge":
                await FallingEdge(dut.clk)
            await Timer(10, unit="ns")
            running = level(dut.selftest.busy) == 1
            if running:
                states.add((int(dut.selftest.state.value), int(dut.sequencer.state.value)))
            await power_down(dut, check, label)
            if running:
                check(level(dut.bist_done) == 0 and level(dut.bist_fail) == 0,
                      f"{label}: bist_done {level(dut.bist_done)}, bist_fail "
                      f"{level(dut.bist_fail)} for the cut self-test")
            await wake(dut, check, label, phase, early)
            fail = await selftest(dut, standin, check, f"{label}: self-test after wake-up")
            check(fail == 0, f"{label}: self-test after wake-up: bist_fail {fail}")
            await clocks(dut, 2)
            case += 1

    # SETUP, FIRE, and WAIT with the sequencer in each of its states
    wanted = {(1, 0), (2, 0), (3, 0), (3, 1), (3, 2), (3, 3)}
    check(wanted <= states, f"states covered {sorted(states)}, short of {sorted(wanted - states)}")
    check_clean(check, standin)
    check.figures["cases"] = case
    check.close()


@cocotb.test()
async def power_down_results(dut):
    """Results of a finished read and self-test hold through power-down, and a start held high
    through power-down and ready starts nothing."""
    check = Checks(dut, "power_down_results")
    standin = await start_bench(dut)
    fail = await selftest(dut, standin, check, "self-test before")
    check(fail == 0, f"self-test before: bist_fail {fail}")
    await clocks(dut, 2)
    standin.c_b_ff = 2.0
    result = await read(dut, standin, check, label="read before")
    check(result.get("code") == VALLEY, "read before: the pair must read valley-first")
    await clocks(dut, 2)
    held = await power_down(dut, check, "power-down after a read and a self-test", hold_clocks=30)
    check(held["valid"] == 1 and held["code"] == VALLEY and held["bist_done"] == 1,
          f"results before power-down {held}")

    dut.start.value = 1
    dut.bist_start.value = 1
    await FallingEdge(dut.clk)
    await Timer(PERIOD_NS // 4, unit="ns")
    dut.pd.value = 0
    check(await wait_rise(dut.ready, 10) is not None, "no ready after power-down")
    check(await stays_idle(dut, 10), "start and bist_start held through power-down began a run")
    check(pins_of(dut, RESULTS) == held, "results changed at wake-up")
    dut.start.value = 0
    dut.bist_start.value = 0
    await clocks(dut, 2)
    standin.c_a_ff, standin.c_b_ff = 2.0, 0.0
    result = await read(dut, standin, check, label="read after wake-up")
    check(result.get("code") == RIDGE, "read after wake-up: the pair must read ridge-first")
    check(level(dut.bist_done) == 1 and level(dut.bist_fail) == 0,
          "self-test verdict lost over power-down and a read")
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def power_down_clock_stopped(dut):
    """pd raised with the clock running and with it stopped, and released while it is stopped:
    the logic rests without a clock and counts the wake-up from the clock's restart."""
    check = Checks(dut, "power_down_clock_stopped")
    standin = await start_bench(dut, c_a_ff=2.0)
    count = wake_clocks(dut)
    for stopped_first in (False, True):
        label = "clock stopped, then pd" if stopped_first else "pd, then clock stopped"
        await pulse_start(dut)
        await clocks(dut, 7)
        await FallingEdge(dut.clk)
        await Timer(100, unit="ns")
        if stopped_first:
            standin.clock.stop()
            await Timer(2000, unit="ns")
            dut.pd.value = 1
            await Timer(1, unit="ns")
            check_at_rest(check, dut, label)
        else:
            dut.pd.value = 1
            await Timer(1, unit="ns")
            check_at_rest(check, dut, label)
            standin.clock.stop()
        check(level(dut.valid) == 0, f"{label}: valid for the cut read")
        await Timer(20000, unit="ns")
        check_at_rest(check, dut, f"{label}, 20 us later")
        dut.pd.value = 0
        await Timer(5000, unit="ns")
        check(level(dut.ready) == 0 and level(dut.busy) == 0 and level(dut.tx_en) == 0,
              f"{label}: outputs changed with pd released and no clock")

        # The clock restarts low, so its first edge is a rising one
        ready_task = cocotb.start_soon(wait_rise(dut.ready, (count + 3) * PERIOD_NS / 1000))
        standin.clock.start(start_high=False)
        falls = []
        for _ in range(count):
            await FallingEdge(dut.clk)
            falls.append(now_us())
        t_ready = await ready_task
        check(t_ready is not None and abs(t_ready - falls[-1]) < 1e-6,
              f"{label}: ready at {t_ready}, not on falling edge {count} of the restarted clock")
        await clocks(dut, 2)
        result = await read(dut, standin, check, label=f"{label}: read after wake-up")
        if result["t_valid"] is not None:
            check_sequence(check, result, 8, f"{label}: read after wake-up")
            check(result["code"] == RIDGE, f"{label}: read after wake-up: code {result['code']}")
        await clocks(dut, 2)
    check_clean(check, standin)
    check.close()


@cocotb.test()
async def power_down_in_reset(dut):
    """pd with rst_n: power-down holds the TX drivers off in reset too. pd held through reset's
    release keeps the channel asleep, and a pd released during reset is taken as awake when the
    reset is released."""
    check = Checks(dut, "power_down_in_reset")
    standin = await start_bench(dut, c_a_ff=0.0, c_b_ff=2.0)
    count = wake_clocks(dut)

    # Reset with pd, then reset released with pd still high
    await RisingEdge(dut.clk)
    await Timer(10, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    check(level(dut.tx_en) == 1 and level(dut.ready) == 0, "reset: tx_en high, ready low")
    dut.pd.value = 1
    await Timer(1, unit="ns")
    check_at_rest(check, dut, "reset with pd")
    await clocks(dut, 3)
    await Timer(10, unit="ns")
    dut.rst_n.value = 1
    await clocks(dut, 6)
    await Timer(1, unit="ns")
    check_at_rest(check, dut, "reset released with pd high")
    await wake(dut, check, "pd released after reset", "mid high phase")
    result = await read(dut, standin, check, label="read after pd released after reset")
    check(result.get("code") == VALLEY, "read after pd released after reset: code")

    # pd released in reset, and the reset held for the wake-up after it
    await clocks(dut, 2)
    await Timer(10, unit="ns")
    dut.pd.value = 1
    dut.rst_n.value = 0
    await clocks(dut, 3)
    await Timer(10, unit="ns")
    dut.pd.value = 0
    await Timer(1, unit="ns")
    check(level(dut.tx_en) == 1 and level(dut.ready) == 0,
          "pd released in reset: tx_en high, ready low")
    await clocks(dut, count)
    ready_task = cocotb.start_soon(wait_rise(dut.ready, 2))
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    t_second = now_us()
    t_ready = await ready_task
    check(t_ready is not None and abs(t_ready - t_second) < 1e-6,
          f"pd released in reset: ready at {t_ready}, not with reset's release at {t_second:.4f}")
    check(standin.reset_clocks >= count + 1, "pd released in reset: too few reset clocks for the "
          "wake-up before ready")
    await clocks(dut, 1)
    result = await read(dut, standin, check, label="read after pd released in reset")
    if result["t_valid"] is not None:
        check_sequence(check, result, 8, "read after pd released in reset")
        check(result["code"] == VALLEY, "read after pd released in reset: code")
    check_clean(check, standin)
    check.close()
