import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

REFERENCE_PERIOD = 20e-9
PERIOD_PS = 20000
READ_DELAY_PS = 200  # outputs settle in zero time, so they are read just after the edge

OUTPUTS = ("reg_rdata", "coarse", "fine", "tdc_mode", "sel5", "lock")


class Mismatch(AssertionError):
    pass


def thermometer(count):
    return (1 << count) - 1


def sequencer_states(path=ROOT / "rtl" / "baftune_sequencer.sv"):
    """State names and codes as the sequencer declares them."""
    text = Path(path).read_text()
    pattern = r"localparam\s+logic\s*\[\s*\d+\s*:\s*0\s*\]\s*STATE_(\w+)\s*=\s*\d*'([dhb])([0-9a-fA-F_]+)\s*;"
    states = {}
    for name, base, digits in re.findall(pattern, text):
        states[name.lower()] = int(digits.replace("_", ""), {"d": 10, "h": 16, "b": 2}[base])
    if not states:
        raise AssertionError(f"no STATE_ codes declared in {path}")
    return states


def load_models():
    """The plant and the twin; an import that fails fails the case that asked for them."""
    from model.logic import Logic
    from model.plant import Plant, Tables
    return Logic, Plant, Tables


def register_map():
    """Status addresses as the twin declares them, which the RTL must match bit for bit."""
    import model.logic as twin
    return twin.STATUS, twin.FLAGS


def resolved(signal):
    return signal.value.is_resolvable


def unknown_outputs(dut):
    return {name for name in OUTPUTS if not resolved(getattr(dut, name))}


# LOOP RESPONSE
def loop_response(gain, kp, ki, delay_share=0.0, points=4000):
    """Bandwidth (Hz) and peaking (dB) of the sampled loop in normalised units.

    gain is the fine gain in taps a code a cycle, kp and ki in codes a tap. A code takes effect on the ckr
    edge after its sample, delay_share of a period after the next fref edge, so the phase sees it partly
    one cycle later again."""
    frequency = np.logspace(4, np.log10(24.9e6), points)
    z = np.exp(2j * np.pi * frequency * REFERENCE_PERIOD)
    controller = kp + ki / (1 - 1 / z)
    walk = ((1 - delay_share) * z**-2 + delay_share * z**-3) / (1 - 1 / z)
    open_loop = gain * controller * walk
    magnitude = 20 * np.log10(np.abs(open_loop / (1 + open_loop)))
    below = np.flatnonzero(magnitude < -3)
    if not below.size:
        raise AssertionError("the closed loop never falls by 3 dB below 25 MHz")
    return float(frequency[below[0]]), float(max(magnitude.max(), 0.0))


@dataclass
class Record:
    cycle: int
    state: int
    coarse: int
    fine: int
    tdc_mode: int
    lock: int
    sel5: int
    status: int
    flags: int
    error_s: float      # plant error at the sample latched on this edge
    frequency_hz: float  # ckv over the period that ended on this edge


class ClosedLoop:
    """RTL, plant and twin stepped together, one reference cycle a step."""

    def __init__(self, dut, plant, twin):
        self.dut = dut
        self.plant = plant
        self.twin = twin
        self.status, self.flags = register_map()
        self.cycle = 0
        self.edge_ps = 0.0
        self.ck4_edges = 0
        self.sample = (thermometer(32), 0, 0)
        self.latched = self.sample
        self.error_s = 0.0
        self.frequency_hz = 0.0
        self.writes = []
        self.history = []
        self.checked = True

    # RESET
    async def reset(self, cycles=3):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = self.status
        dut.reg_wdata.value = 0
        dut.ck4.value = 0
        dut.ckr.value = 0
        self.apply(thermometer(32), 0, 0)
        await Timer(PERIOD_PS // 2, unit="ps")
        self.edge_ps = get_sim_time("ps") - PERIOD_PS // 2
        for _ in range(cycles):
            await self.clock(0)
        dut.rst_n.value = 1

        # The synchroniser holds the other flops for two more edges
        for _ in range(2):
            await self.clock(0)
        self.cycle = 0
        self.history = []
        self.writes = []
        self.plant_cycle(*self.codes())

    # ONE REFERENCE CYCLE
    async def clock(self, edges):
        """Runs ck4 over the rest of the period, then the next rising edge of ckr."""
        dut = self.dut
        events = [(PERIOD_PS // 2, "ckr", 0)]
        for index in range(edges):
            rise = (2 * index + 1) * PERIOD_PS / (2 * edges)
            events.append((rise, "ck4", 1))
            events.append((rise + PERIOD_PS / (2 * edges), "ck4", 0))
        events.sort()
        for time, name, value in events:
            wait = round(self.edge_ps + time - get_sim_time("ps"))
            if wait > 0:
                await Timer(wait, unit="ps")
            getattr(dut, name).value = value
        wait = round(self.edge_ps + PERIOD_PS - get_sim_time("ps"))
        if wait > 0:
            await Timer(wait, unit="ps")
        dut.ckr.value = 1
        self.edge_ps = get_sim_time("ps")
        await Timer(READ_DELAY_PS, unit="ps")

    def write(self, address, value):
        """Queues a register write for the coming edge, one a cycle."""
        self.writes.append((address, value))

    async def peek(self, address):
        """Reads a register between edges."""
        dut = self.dut
        dut.reg_addr.value = address
        await Timer(10, unit="ps")
        if not resolved(dut.reg_rdata):
            raise AssertionError(f"register {address} reads unknown at cycle {self.cycle}")
        value = int(dut.reg_rdata.value)
        dut.reg_addr.value = self.status
        await Timer(10, unit="ps")
        return value

    async def step(self):
        """One ckr edge. The twin's step takes the sample latched on the edge before, and a write acts
        on the twin after the step of its own edge."""
        dut = self.dut
        write = self.writes.pop(0) if self.writes else None
        if write:
            dut.reg_we.value = 1
            dut.reg_addr.value = write[0]
            dut.reg_wdata.value = write[1]
        edges = self.ck4_edges
        sample = self.sample
        error_s, frequency_hz = self.error_s, self.frequency_hz
        await self.clock(edges)
        dut.reg_we.value = 0

        if self.cycle > 0:
            self.twin.step(*self.latched, edges)
        if write:
            self.twin.write(*write)
        self.latched = sample
        self.cycle += 1
        record = await self.read(error_s, frequency_hz)
        self.history.append(record)
        if self.checked:
            self.check(record)

        self.plant_cycle(record.coarse, record.fine, record.tdc_mode)
        return record

    def plant_cycle(self, coarse, fine, tdc_mode):
        result = self.plant.cycle(coarse, fine, tdc_mode)
        self.sample = (int(result["q_word"]), int(result["up"]), int(result["dn"]))
        self.ck4_edges = int(result["ck4_edges"])
        self.error_s = float(result["error_s"])
        self.frequency_hz = float(result.get("frequency_hz", 0.0))
        self.apply(*self.sample)

    def apply(self, q, up, dn):
        self.dut.tdc_q.value = q
        self.dut.tdc_up.value = up
        self.dut.tdc_dn.value = dn

    def codes(self):
        dut = self.dut
        return int(dut.coarse.value), int(dut.fine.value), int(dut.tdc_mode.value)

    # BIT-EXACT CHECK
    async def read(self, error_s, frequency_hz):
        dut = self.dut
        unknown = unknown_outputs(dut)
        if unknown:
            raise Mismatch(f"cycle {self.cycle}: unknown outputs {sorted(unknown)}")
        status = await self.peek(self.status)
        flags = await self.peek(self.flags)
        return Record(self.cycle, (status >> 4) & 0xF, int(dut.coarse.value), int(dut.fine.value),
                      int(dut.tdc_mode.value), int(dut.lock.value), int(dut.sel5.value), status, flags, error_s,
                      frequency_hz)

    def check(self, record):
        twin = self.twin
        expected = dict(coarse=twin.coarse, fine=twin.fine, tdc_mode=twin.tdc_mode, lock=twin.lock,
                        sel5=twin.ratio20, status=twin.read(self.status), flags=twin.read(self.flags))
        differ = [f"{name} {getattr(record, name)} (twin {int(value)})" for name, value in expected.items()
                  if getattr(record, name) != int(value)]
        if differ:
            raise Mismatch(f"RTL and twin differ at cycle {record.cycle}: " + ", ".join(differ))

    # RUNS
    async def run(self, cycles, until=None):
        """Steps up to cycles times; returns the cycle at which until(record) first held, else None."""
        for _ in range(cycles):
            record = await self.step()
            if until is not None and until(record):
                return record.cycle
        return None
