import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

# REGISTER ADDRESSES
CTRL = 0
COARSE_PRESET = 1
FINE_PRESET = 2
TAPS_PER_PERIOD = 3
GAINS = 4
LOCK_THRESHOLDS = 5
STATUS = 8
COARSE = 9
FINE = 10
PHASE_ERROR = 11
INTEGRAL = 12
TDC_COUNT = 13

RUN = 0x1
RATIO20 = 0x2
HOLD = 0x4
TDC_MODE = 0x8

OUTPUTS = ("reg_rdata", "coarse", "fine", "tdc_mode", "sel5", "lock")


# REFERENCE ARITHMETIC
def reciprocal(taps_per_period):
    return (1 << 20) // max(taps_per_period, 256)


def phase_error(tap_error, taps_per_period=640):
    return tap_error * reciprocal(taps_per_period)


def readback(error):
    return (error + 128) >> 8


def thermometer(count):
    return (1 << count) - 1


def decode(q, up, dn):
    count = bin(q).count("1")
    if dn and not up and (count == 64 or count < 24):
        return 32, True
    if up and not dn and (count == 0 or count > 40):
        return -32, True
    return count - 32, False


class FilterReference:
    """Fine code and integral (in 2^-16 LSB) as the loop filter computes them."""

    def __init__(self, fine_preset=256, kp_shift=6, ki_shift=0, taps_per_period=640):
        step = reciprocal(taps_per_period)
        self.integral = fine_preset << 16
        self.integral_gain = step << min(ki_shift, 10)
        self.total_gain = self.integral_gain + (step << min(kp_shift, 10))

    def step(self, tap_error):
        total = self.integral + tap_error * self.total_gain + (1 << 15)
        self.integral = min(max(self.integral + tap_error * self.integral_gain, 0), (1 << 25) - 1)
        return min(max(total >> 16, 0), 511)


class LockReference:
    """Lock flag from the run lengths of good, bad and saturated samples."""

    def __init__(self, lock_threshold=10, loss_threshold=38):
        self.lock_threshold = lock_threshold
        self.loss_threshold = loss_threshold
        self.good = 0
        self.bad = 0
        self.saturated = 0
        self.lock = False

    def step(self, error, saturated):
        self.good = self.good + 1 if abs(error) < 256 * self.lock_threshold else 0
        self.bad = self.bad + 1 if abs(error) > 256 * self.loss_threshold else 0
        self.saturated = self.saturated + 1 if saturated else 0
        if not self.lock and self.good >= 16:
            self.lock = True
        elif self.lock and (self.bad >= 4 or self.saturated >= 2):
            self.lock = False
        return self.lock


# BENCH HELPERS
def resolved(signal):
    return signal.value.is_resolvable


async def start(dut):
    dut.rst_n.value = 0
    dut.ck4.value = 0
    dut.tdc_q.value = thermometer(32)
    dut.tdc_up.value = 0
    dut.tdc_dn.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    cocotb.start_soon(Clock(dut.ckr, 20, unit="ns").start(start_high=False))
    for _ in range(3):
        await RisingEdge(dut.ckr)
    await FallingEdge(dut.ckr)
    dut.rst_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.ckr)
    await FallingEdge(dut.ckr)


async def write(dut, address, data):
    dut.reg_we.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    await RisingEdge(dut.ckr)
    await FallingEdge(dut.ckr)
    dut.reg_we.value = 0


async def read(dut, address, signed=False):
    dut.reg_addr.value = address
    await Timer(1, unit="ns")
    value = dut.reg_rdata.value
    return value.to_signed() if signed else value.to_unsigned()


def apply(dut, q, up=0, dn=0):
    dut.tdc_q.value = q
    dut.tdc_up.value = up
    dut.tdc_dn.value = dn


async def sample(dut, count, up=0, dn=0):
    """Clock in one TDC sample and return half a cycle later."""
    apply(dut, thermometer(count), up, dn)
    await FallingEdge(dut.ckr)


class Loop:
    """Runs the filter from the presets, one TDC sample an edge, and checks every code
    against the reference one edge after its sample."""

    def __init__(self, dut, fine_preset=256, kp_shift=6, ki_shift=0, taps_per_period=640):
        self.dut = dut
        self.fine_preset = fine_preset
        self.kp_shift = kp_shift
        self.ki_shift = ki_shift
        self.taps_per_period = taps_per_period
        self.filter = FilterReference(fine_preset, kp_shift, ki_shift, taps_per_period)
        self.detector = LockReference()
        self.pending = (0, False)
        self.fine = fine_preset
        self.lock = False

    async def begin(self, coarse_preset=64):
        await write(self.dut, FINE_PRESET, self.fine_preset)
        await write(self.dut, COARSE_PRESET, coarse_preset)
        await write(self.dut, GAINS, (self.ki_shift << 4) | self.kp_shift)
        apply(self.dut, thermometer(32))
        await write(self.dut, CTRL, RATIO20 | RUN)

    async def feed(self, count=None, up=0, dn=0, q=None):
        q = thermometer(count) if q is None else q
        apply(self.dut, q, up, dn)
        await RisingEdge(self.dut.ckr)
        await Timer(1, unit="ns")
        tap_error, saturated = self.pending
        self.fine = self.filter.step(tap_error)
        self.lock = self.detector.step(phase_error(tap_error, self.taps_per_period), saturated)
        self.pending = decode(q, up, dn)
        fine = int(self.dut.fine.value)
        lock = int(self.dut.lock.value)
        assert fine == self.fine, f"fine {fine}, reference {self.fine}"
        assert lock == self.lock, f"lock {lock}, reference {int(self.lock)}"
        await FallingEdge(self.dut.ckr)


# RESET
# Runs first, so the design starts from power-up with every register unknown
def unknown_outputs(dut):
    return {name for name in OUTPUTS if not resolved(getattr(dut, name))}


@cocotb.test()
async def reset_defines_every_output(dut):
    unknown = set()

    # Asserted with no clock edge yet
    dut.rst_n.value = 0
    dut.ck4.value = 0
    dut.ckr.value = 0
    dut.tdc_q.value = LogicArray("X" * 64)
    dut.tdc_up.value = LogicArray("X")
    dut.tdc_dn.value = LogicArray("X")
    dut.reg_we.value = 0
    dut.reg_wdata.value = 0
    dut.reg_addr.value = 0
    await Timer(5, unit="ns")
    unknown |= unknown_outputs(dut)

    # Held and released with the TDC still unknown
    cocotb.start_soon(Clock(dut.ckr, 20, unit="ns").start(start_high=False))
    for _ in range(3):
        await RisingEdge(dut.ckr)
    unknown |= unknown_outputs(dut)
    await FallingEdge(dut.ckr)
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.ckr)
        unknown |= unknown_outputs(dut)
    for address in range(32):
        if address in (PHASE_ERROR, TDC_COUNT):
            continue
        dut.reg_addr.value = address
        await Timer(1, unit="ns")
        unknown |= unknown_outputs(dut)

    # Asserted again while the loop runs
    apply(dut, thermometer(40), 0, 1)
    await write(dut, CTRL, RATIO20 | RUN)
    for _ in range(20):
        await FallingEdge(dut.ckr)
    moved = dut.fine.value
    await Timer(3, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    unknown |= unknown_outputs(dut)

    report = os.environ.get("LOGIC_RESET_REPORT")
    if report:
        Path(report).write_text(json.dumps({"reset_unknowns": len(unknown), "outputs": sorted(unknown)}))
    assert not unknown, f"unknown after reset: {sorted(unknown)}"
    assert moved.is_resolvable and moved.to_unsigned() != 256, "the loop did not move the fine code before the reset"
    assert int(dut.fine.value) == 256 and int(dut.lock.value) == 0, \
        "reset did not act before the next clock edge"


# DECODER
async def decoded(dut, q, up=0, dn=0):
    apply(dut, q, up, dn)
    await FallingEdge(dut.ckr)
    await FallingEdge(dut.ckr)
    return await read(dut, TDC_COUNT), await read(dut, PHASE_ERROR, signed=True)


@cocotb.test()
async def decoder_counts_through_bubbles(dut):
    await start(dut)
    cases = [
        (thermometer(40) & ~(1 << 37) | (1 << 41), 40),
        (thermometer(32) & ~(1 << 30) | (1 << 33), 32),
        (thermometer(20) & ~(1 << 18) & ~(1 << 19) | (1 << 21) | (1 << 22), 20),
        (thermometer(63), 63),
        (thermometer(1) | (1 << 3), 2),
    ]
    for q, expected in cases:
        count, error = await decoded(dut, q)
        assert count == expected, f"count {count}, expected {expected}"
        assert error == readback(phase_error(expected - 32)), f"phase error {error} at count {expected}"
    assert readback(phase_error(8)) == 51


@cocotb.test()
async def decoder_saturates_beyond_line(dut):
    await start(dut)
    loop = Loop(dut)
    await loop.begin()
    full = readback(phase_error(32))
    assert full == 205
    cases = [
        # count, up, dn, phase error, saturated
        (64, 0, 1, full, 1),
        (0, 1, 0, -full, 1),
        (10, 0, 1, full, 1),
        (50, 1, 0, -full, 1),
        (64, 0, 0, full, 0),
        (0, 0, 0, -full, 0),
        (26, 0, 1, readback(phase_error(-6)), 0),
        (38, 1, 0, readback(phase_error(6)), 0),
    ]
    for count, up, dn, expected, saturated in cases:
        await loop.feed(count, up, dn)
        await loop.feed(32)
        error = await read(dut, PHASE_ERROR, signed=True)
        status = await read(dut, STATUS)
        assert error == expected, f"count {count} up {up} dn {dn}: phase error {error}, expected {expected}"
        assert (status >> 1) & 1 == saturated, f"count {count} up {up} dn {dn}: saturated flag {(status >> 1) & 1}"


# LOOP FILTER
@cocotb.test()
async def filter_sign_follows_count(dut):
    await start(dut)
    loop = Loop(dut)
    await loop.begin()
    await loop.feed(36)
    await loop.feed(32)
    assert loop.fine == 262, f"fine {loop.fine} after count 36"

    await write(dut, CTRL, RATIO20 | HOLD)
    loop = Loop(dut)
    await loop.begin()
    await loop.feed(28)
    await loop.feed(32)
    assert loop.fine == 250, f"fine {loop.fine} after count 28"


@cocotb.test()
async def filter_latency_is_one_cycle(dut):
    await start(dut)
    loop = Loop(dut)
    await loop.begin()
    for _ in range(4):
        await loop.feed(32)
    assert int(dut.fine.value) == 256

    # Sample on edge n, new code on edge n + 1 and not before
    apply(dut, thermometer(40))
    await RisingEdge(dut.ckr)
    await Timer(1, unit="ns")
    apply(dut, thermometer(32))
    assert int(dut.fine.value) == 256, "fine code moved on the sampling edge"
    await RisingEdge(dut.ckr)
    await Timer(1, unit="ns")
    assert int(dut.fine.value) == 269, f"fine {int(dut.fine.value)} one edge after the sample"
    await RisingEdge(dut.ckr)
    await Timer(1, unit="ns")
    assert int(dut.fine.value) == 256, f"fine {int(dut.fine.value)} two edges after the sample"


@cocotb.test()
async def filter_saturates_at_rails(dut):
    await start(dut)
    loop = Loop(dut, ki_shift=6)
    await loop.begin()
    for _ in range(20):
        await loop.feed(64, dn=1)
    assert loop.fine == 511
    assert (await read(dut, STATUS)) & 0x4, "rail flag not set at 511"

    # A small opposite error must leave the rail at once
    await loop.feed(31)
    await loop.feed(32)
    assert 500 < loop.fine < 511, f"fine {loop.fine} one cycle after the error turned"

    for _ in range(20):
        await loop.feed(0, up=1)
    assert loop.fine == 0
    assert (await read(dut, STATUS)) & 0x4, "rail flag not set at 0"
    await loop.feed(33)
    await loop.feed(32)
    assert 0 < loop.fine < 11, f"fine {loop.fine} one cycle after the error turned"


@cocotb.test()
async def gain_shifts_stop_at_10(dut):
    await start(dut)
    loop = Loop(dut, fine_preset=200, kp_shift=15, ki_shift=12)
    await loop.begin()
    for count in (33, 32, 31, 31, 32):
        await loop.feed(count)
    assert loop.fine == 149, f"fine {loop.fine}, gains not limited to 2^10"


@cocotb.test()
async def integral_accumulates_small_error(dut):
    await start(dut)
    loop = Loop(dut, kp_shift=0, ki_shift=0)
    await loop.begin()
    for _ in range(200):
        await loop.feed(33)
    assert loop.fine == 261, f"fine {loop.fine} after 199 cycles of one tap"
    assert await read(dut, INTEGRAL) == loop.filter.integral >> 9


@cocotb.test()
async def taps_per_period_rescales_error(dut):
    await start(dut)
    await write(dut, TAPS_PER_PERIOD, 800)
    for _ in range(30):
        await sample(dut, 37)
    error = await read(dut, PHASE_ERROR, signed=True)
    assert error == readback(phase_error(5, 800)) == 26, f"phase error {error} at 50 taps a period"

    # Below 16 taps the divisor is clamped
    await write(dut, TAPS_PER_PERIOD, 100)
    for _ in range(30):
        await sample(dut, 36)
    error = await read(dut, PHASE_ERROR, signed=True)
    assert error == readback(phase_error(4, 256)) == 64, f"phase error {error} with the clamped divisor"


@cocotb.test()
async def hold_and_idle_codes(dut):
    await start(dut)
    await write(dut, COARSE_PRESET, 90)
    await write(dut, FINE_PRESET, 300)
    await FallingEdge(dut.ckr)
    assert int(dut.coarse.value) == 90 and int(dut.fine.value) == 300, "held codes do not follow the presets"

    await write(dut, CTRL, RATIO20 | RUN)
    for _ in range(5):
        await sample(dut, 40)
    moved = int(dut.fine.value)
    assert moved > 300
    assert (await read(dut, STATUS)) >> 4 == 7

    await write(dut, CTRL, RATIO20)
    for _ in range(5):
        await sample(dut, 20)
    assert int(dut.fine.value) == moved, "idle loop moved the fine code"
    assert (await read(dut, STATUS)) >> 4 == 1

    # Period mode stops the filter even with run set
    await write(dut, CTRL, RATIO20 | RUN | TDC_MODE)
    for _ in range(5):
        await sample(dut, 20)
    assert int(dut.fine.value) == moved, "the filter ran on period-mode samples"
    assert (await read(dut, STATUS)) >> 4 == 1

    await write(dut, CTRL, RATIO20 | HOLD)
    await FallingEdge(dut.ckr)
    assert int(dut.fine.value) == 300, "hold did not restore the fine preset"
    assert (await read(dut, STATUS)) >> 4 == 0


# CLOSED LOOP
class Oscillator:
    """Phase of fdiv against fref in oscillator periods, positive when fdiv is early."""

    FINE_GAIN = 100e3  # Hz per LSB
    REFERENCE_PERIOD = 20e-9

    def __init__(self, taps, fine_zero, phase):
        self.taps = taps
        self.fine_zero = fine_zero
        self.phase = phase

    def sample(self):
        count = min(max(32 + round(self.phase * self.taps), 0), 64)
        return count, int(self.phase < 0), int(self.phase > 0)

    def advance(self, fine):
        # More fine code lowers the frequency
        self.phase += self.FINE_GAIN * (self.fine_zero - fine) * self.REFERENCE_PERIOD


async def close_loop(dut, ratio20, taps, fine_zero, phase, cycles):
    taps_per_period = 16 * taps
    await write(dut, CTRL, HOLD | (RATIO20 if ratio20 else 0))
    await write(dut, TAPS_PER_PERIOD, taps_per_period)
    for _ in range(30):
        await FallingEdge(dut.ckr)
    assert int(dut.sel5.value) == ratio20

    loop = Loop(dut, taps_per_period=taps_per_period)
    oscillator = Oscillator(taps, fine_zero, phase)
    await write(dut, FINE_PRESET, 256)
    await write(dut, GAINS, 0x06)
    count, up, dn = oscillator.sample()
    apply(dut, thermometer(count), up, dn)
    loop.pending = decode(thermometer(count), up, dn)
    await write(dut, CTRL, RUN | (RATIO20 if ratio20 else 0))
    oscillator.advance(256)

    lock_cycle = None
    for cycle in range(cycles):
        count, up, dn = oscillator.sample()
        await loop.feed(count, up, dn)
        oscillator.advance(loop.fine)
        if loop.lock and lock_cycle is None:
            lock_cycle = cycle
        assert lock_cycle is None or loop.lock, f"lock dropped at cycle {cycle}"
    return lock_cycle, oscillator


@cocotb.test()
async def loop_settles_after_phase_step(dut):
    await start(dut)
    for ratio20, taps in ((1, 40), (0, 50)):
        lock_cycle, oscillator = await close_loop(dut, ratio20, taps, 258, 0.15, 70)
        assert lock_cycle is not None and lock_cycle < 40, f"ratio20 {ratio20}: lock at cycle {lock_cycle}"
        assert abs(oscillator.phase) < 0.04, f"ratio20 {ratio20}: phase {oscillator.phase:.3f} at the end"
        assert abs(int(dut.fine.value) - 258) <= 1


@cocotb.test()
async def loop_pulls_in_frequency_offset(dut):
    await start(dut)
    for fine_zero, phase in ((300, 0.0), (230, -0.3)):
        lock_cycle, oscillator = await close_loop(dut, 1, 40, fine_zero, phase, 400)
        assert lock_cycle is not None and lock_cycle < 260, f"fine {fine_zero}: lock at cycle {lock_cycle}"
        assert abs(oscillator.phase) < 0.04, f"fine {fine_zero}: phase {oscillator.phase:.3f} at the end"
        assert abs(int(dut.fine.value) - fine_zero) <= 1


# LOCK DETECTOR
@cocotb.test()
async def lock_sets_after_16_cycles(dut):
    await start(dut)
    loop = Loop(dut)
    await loop.begin()
    for _ in range(14):
        await loop.feed(32)
    await loop.feed(34)
    assert loop.detector.good == 15 and not loop.lock
    await loop.feed(33)
    assert loop.detector.good == 0 and not loop.lock

    # One tap is within the threshold
    for _ in range(15):
        await loop.feed(32)
    assert loop.detector.good == 15 and not loop.lock
    await loop.feed(32)
    assert loop.detector.good == 16 and loop.lock
    assert (await read(dut, STATUS)) & 1


@cocotb.test()
async def lock_drops_after_4_cycles(dut):
    await start(dut)
    loop = Loop(dut)
    await loop.begin()
    for _ in range(17):
        await loop.feed(32)
    assert loop.lock

    # 3 bad cycles, a good one, then 4 bad ones (7 taps is 0.175 of a period)
    for count in (39, 25, 39, 32, 25, 39, 25):
        await loop.feed(count)
    await loop.feed(39)
    assert loop.detector.bad == 3 and loop.lock
    await loop.feed(32)
    assert loop.detector.bad == 4 and not loop.lock

    # Between the two thresholds lock is kept
    for _ in range(17):
        await loop.feed(32)
    assert loop.lock
    for _ in range(10):
        await loop.feed(37)
    assert loop.lock


@cocotb.test()
async def lock_drops_on_saturation(dut):
    await start(dut)
    loop = Loop(dut)
    await loop.begin()
    for _ in range(17):
        await loop.feed(32)
    assert loop.lock
    await loop.feed(64, dn=1)
    await loop.feed(32)
    await loop.feed(0, up=1)
    assert loop.detector.saturated == 0 and loop.lock
    await loop.feed(0, up=1)
    await loop.feed(32)
    assert loop.detector.saturated == 2 and not loop.lock


# REGISTERS
@cocotb.test()
async def registers_read_back(dut):
    await start(dut)
    resets = {
        CTRL: RATIO20 | HOLD,
        COARSE_PRESET: 64,
        FINE_PRESET: 256,
        TAPS_PER_PERIOD: 640,
        GAINS: 0x06,
        LOCK_THRESHOLDS: (38 << 8) | 10,
        STATUS: 0,
        COARSE: 64,
        FINE: 256,
        PHASE_ERROR: 0,
        TDC_COUNT: 32,
    }
    for address, value in resets.items():
        assert await read(dut, address) == value, f"register {address} resets to {await read(dut, address)}"
    assert int(dut.sel5.value) == 1 and int(dut.tdc_mode.value) == 0

    writes = {
        CTRL: (0xFFFF, 0x000F),
        COARSE_PRESET: (0xFF35, 0x35),
        FINE_PRESET: (0xFEA5, 0xA5),
        TAPS_PER_PERIOD: (0xF4D2, 0x4D2),
        GAINS: (0xFF93, 0x93),
        LOCK_THRESHOLDS: (0x5A0C, 0x5A0C),
    }
    for address, (data, expected) in writes.items():
        await write(dut, address, data)
        value = await read(dut, address)
        assert value == expected, f"register {address} reads {value:#x}, expected {expected:#x}"
    assert int(dut.tdc_mode.value) == 1 and int(dut.sel5.value) == 1

    await write(dut, CTRL, 0)
    await FallingEdge(dut.ckr)
    assert int(dut.tdc_mode.value) == 0 and int(dut.sel5.value) == 0
    for address in (STATUS, COARSE, FINE, PHASE_ERROR):
        before = await read(dut, address)
        await write(dut, address, 0x1234)
        assert await read(dut, address) == before, f"read-only register {address} was written"
    assert await read(dut, 31) == 0
