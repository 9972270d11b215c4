import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from closed_loop import ClosedLoop, thermometer, unknown_outputs

# REGISTER MAP
CTRL = 0
COARSE_PRESET = 1
FINE_PRESET = 2
TAPS_PER_PERIOD = 3
LOCK_THRESHOLDS = 14
STATUS = 16
FINE = 19
PHASE_ERROR = 20
INTEGRAL = 21
TDC_COUNT = 22

RUN = 0x01
RATIO20 = 0x02
PRESET_START = 0x04
TRACK_START = 0x10

ALL_ONES = (1 << 64) - 1


def falling(count):
    """fdiv's falling edge in the line: the first taps low, the last high."""
    return ALL_ONES ^ thermometer(count)


# RESET
# Runs first, so the design starts from power-up with every register unknown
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

    # Every address once the TDC sample is defined
    dut.tdc_q.value = thermometer(32)
    dut.tdc_up.value = 0
    dut.tdc_dn.value = 0
    for _ in range(2):
        await FallingEdge(dut.ckr)
    for address in range(32):
        dut.reg_addr.value = address
        await Timer(1, unit="ns")
        unknown |= unknown_outputs(dut)

    # Asserted again while the loop runs from its presets
    dut.tdc_q.value = thermometer(40)
    dut.tdc_dn.value = 1
    dut.reg_we.value = 1
    dut.reg_addr.value = CTRL
    dut.reg_wdata.value = RATIO20 | RUN | PRESET_START | TRACK_START
    await RisingEdge(dut.ckr)
    await FallingEdge(dut.ckr)
    dut.reg_we.value = 0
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


# SCRIPTED TDC
class Script:
    """Stands in for the plant: hands out queued TDC samples, then repeats the last."""

    def __init__(self, sample=(thermometer(32), 0, 0), ck4_edges=5):
        self.queue = []
        self.last = sample
        self.ck4_edges = ck4_edges
        self.ratio = 20
        self.frequency_hz = 1e9

    def feed(self, q, up=0, dn=0, cycles=1):
        self.queue += [(q, up, dn)] * cycles

    def cycle(self, coarse, fine, tdc_mode):
        if self.queue:
            self.last = self.queue.pop(0)
        q, up, dn = self.last
        return dict(q_word=q, up=up, dn=dn, ck4_edges=self.ck4_edges, error_s=0.0)


async def scripted(dut, control=RUN | RATIO20 | PRESET_START | TRACK_START, writes=()):
    """Reset, presets written, then the loop started with the twin in lockstep."""
    from model.logic import Logic
    script = Script()
    loop = ClosedLoop(dut, script, Logic())
    await loop.reset()
    for address, value in writes:
        loop.write(address, value)
    await loop.run(len(writes) + 2)
    loop.write(CTRL, control)
    await loop.run(2)
    return loop, script


async def settle(loop, script, cycles=3):
    """Steps until the queued samples have been evaluated."""
    await loop.run(len(script.queue) + cycles)


# DECODER
@cocotb.test()
async def decoder_counts_rising_edge_only(dut):
    loop, script = await scripted(dut)
    cases = [
        # q, up, dn, count, phase error in 1/256 period, saturated
        (thermometer(40) & ~(1 << 37) | (1 << 41), 0, 1, 40, 51, 0),
        (thermometer(20) & ~(1 << 18) | (1 << 22), 1, 0, 20, -77, 0),
        (thermometer(63), 0, 1, 63, 198, 0),
        (thermometer(1), 1, 0, 1, -198, 0),
        (falling(30), 0, 1, 34, 205, 1),
        (falling(30), 1, 0, 34, -205, 1),
        (ALL_ONES, 0, 0, 64, 205, 1),
        (0, 0, 0, 0, -205, 1),
        (ALL_ONES, 1, 1, 64, 205, 1),
    ]
    for q, up, dn, count, error, saturated in cases:
        script.feed(q, up, dn, cycles=4)
        await loop.run(4)
        read = (await loop.peek(TDC_COUNT), await loop.peek(PHASE_ERROR), (await loop.peek(STATUS)) >> 1 & 1)
        error_read = read[1] - (1 << 16) if read[1] >> 15 else read[1]
        assert (read[0], error_read, read[2]) == (count, error, saturated), \
            f"q {q:#018x} up {up} dn {dn}: count, error, saturated {read[0], error_read, read[2]}"
        script.feed(thermometer(32), cycles=20)
        await settle(loop, script)


@cocotb.test()
async def decoder_reads_r9_falling_edge_as_early(dut):
    """At N = 20 a loop 8.5 ns early has fdiv's falling edge in the line with dn set."""
    loop, script = await scripted(dut)
    start = loop.history[-1].fine
    script.feed(falling(24), 0, 1, cycles=6)
    await loop.run(7)
    assert loop.history[-1].fine > start, f"fine {loop.history[-1].fine} did not rise from {start}"


# LOOP FILTER
@cocotb.test()
async def filter_sign_follows_count(dut):
    loop, script = await scripted(dut)
    start = loop.history[-1].fine
    script.feed(thermometer(36))
    await settle(loop, script)
    early = loop.history[-1].fine
    assert early > start, f"fine {early} after count 36, from {start}"
    script.feed(thermometer(24))
    await settle(loop, script)
    late = loop.history[-1].fine
    assert late < early, f"fine {late} after count 24, from {early}"


@cocotb.test()
async def filter_latency_is_one_cycle(dut):
    loop, script = await scripted(dut)
    await loop.run(4)
    before = loop.history[-1].fine

    # Sampled on edge n, new code on edge n + 1 and not before
    script.feed(thermometer(40))
    codes = [(await loop.step()).fine for _ in range(3)]
    assert codes[0] == before, f"fine moved to {codes[0]} before the sample was taken"
    assert codes[1] == before, f"fine moved to {codes[1]} on the sampling edge"
    assert codes[2] > before, f"fine {codes[2]} one edge after the sample"


@cocotb.test()
async def filter_saturates_at_rails(dut):
    loop, script = await scripted(dut)
    script.feed(ALL_ONES, 0, 1, cycles=400)
    await settle(loop, script)
    assert loop.history[-1].fine == 511
    assert (await loop.peek(STATUS)) & 0x4, "rail bit not set at 511"

    # A small opposite error must leave the rail at once
    script.feed(thermometer(31))
    script.feed(thermometer(32))
    await settle(loop, script, cycles=1)
    assert loop.history[-1].fine < 511, "fine stayed at 511 one cycle after the error turned"

    script.feed(0, 1, 0, cycles=800)
    await settle(loop, script)
    assert loop.history[-1].fine == 0
    script.feed(thermometer(33))
    script.feed(thermometer(32))
    await settle(loop, script, cycles=1)
    assert loop.history[-1].fine > 0, "fine stayed at 0 one cycle after the error turned"


@cocotb.test()
async def integral_accumulates_small_error(dut):
    loop, script = await scripted(dut)
    start = loop.history[-1].fine
    integral = await loop.peek(INTEGRAL)
    script.feed(thermometer(33), cycles=200)
    await settle(loop, script, cycles=0)
    codes = [record.fine for record in loop.history[-200:]]
    assert codes == sorted(codes) and codes[-1] > start + 1, f"fine {codes[0]} to {codes[-1]} over one tap"
    assert await loop.peek(INTEGRAL) > integral


@cocotb.test()
async def taps_per_period_rescales_error(dut):
    loop, script = await scripted(dut, writes=[(TAPS_PER_PERIOD, 800)])
    await loop.run(30)
    script.feed(thermometer(37), cycles=3)
    await loop.run(3)
    error = await loop.peek(PHASE_ERROR)
    assert error == 26, f"phase error {error} at 50 taps a period"


# SEQUENCE
@cocotb.test()
async def idle_codes_follow_presets(dut):
    loop, script = await scripted(dut, control=RATIO20, writes=[(COARSE_PRESET, 90), (FINE_PRESET, 300)])
    assert (loop.history[-1].coarse, loop.history[-1].fine) == (90, 300), "idle codes do not follow the presets"
    script.feed(thermometer(40), cycles=5)
    await settle(loop, script)
    assert loop.history[-1].fine == 300 and loop.history[-1].state == 0


@cocotb.test()
async def acquire_hands_over_to_track(dut):
    loop, script = await scripted(dut, control=RUN | RATIO20 | PRESET_START)
    assert loop.history[-1].state == 4, f"state {loop.history[-1].state} after a preset start"
    script.feed(thermometer(32), cycles=40)
    await settle(loop, script)
    states = [record.state for record in loop.history]
    assert 7 in states, "acquire never handed over to track"
    assert loop.history[-1].lock


# LOCK DETECTOR
@cocotb.test()
async def lock_sets_after_16_cycles(dut):
    loop, script = await scripted(dut)

    # A sample fed now is latched two edges on and evaluated on the third
    fed = loop.cycle
    script.feed(thermometer(32), cycles=10)
    script.feed(thermometer(34))
    script.feed(thermometer(32), cycles=30)
    await settle(loop, script)
    locks = [record.cycle for record in loop.history if record.lock]
    assert locks, "no lock after 30 good samples"
    assert locks[0] == fed + 13 + 16, f"lock set at cycle {locks[0]}, 16 good samples after cycle {fed + 13}"


@cocotb.test()
async def lock_drops_after_4_cycles(dut):
    loop, script = await scripted(dut)
    script.feed(thermometer(32), cycles=20)
    await settle(loop, script)
    assert loop.history[-1].lock

    # 7 taps is 0.175 of a period, beyond the loss threshold
    for count in (39, 25, 39, 32):
        script.feed(thermometer(count))
    await settle(loop, script)
    assert loop.history[-1].lock, "lock dropped after 3 bad samples"
    for count in (25, 39, 25, 39):
        script.feed(thermometer(count))
    await settle(loop, script, cycles=2)
    assert not loop.history[-1].lock, "lock held after 4 bad samples"


@cocotb.test()
async def lock_drops_on_saturation(dut):
    loop, script = await scripted(dut)
    script.feed(thermometer(32), cycles=20)
    await settle(loop, script)
    assert loop.history[-1].lock
    script.feed(ALL_ONES, 0, 1)
    script.feed(thermometer(32))
    await settle(loop, script)
    assert loop.history[-1].lock, "lock dropped after one saturated sample"
    script.feed(0, 1, 0, cycles=2)
    await settle(loop, script, cycles=2)
    assert not loop.history[-1].lock, "lock held after two saturated samples"


# REGISTERS
@cocotb.test()
async def registers_read_back(dut):
    from model import logic
    loop, script = await scripted(dut, control=RATIO20)
    for address, value in logic.RESET.items():
        if address != CTRL:
            assert await loop.peek(address) == value, f"register {address} resets to {await loop.peek(address)}"
    assert await loop.peek(TAPS_PER_PERIOD) == 640 and await loop.peek(LOCK_THRESHOLDS) == 0x260A

    writes = [(address, (0xFFFF ^ (0x5A5A << address % 3)) & 0xFFFF) for address in logic.RESET if address != CTRL]
    for address, value in writes:
        loop.write(address, value)
        await loop.step()
        width = logic.WIDTHS.get(address, 16)
        read = await loop.peek(address)
        assert read == value & ((1 << width) - 1), f"register {address} reads {read:#x} after {value:#x}"

    for address in range(32):
        if address in logic.RESET:
            continue
        before = await loop.peek(address)
        loop.write(address, 0x1234)
        await loop.step()
        assert await loop.peek(address) == before, f"read-only register {address} was written"
    assert await loop.peek(31) == 0
