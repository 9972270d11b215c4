import json
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time

from closed_loop import PERIOD_PS
from loop_tests import LOCK_LIMIT, begin, synthetic, trace

# The track window's length, in reference cycles after the cycle that first reads lock
TRACK_CYCLES = 2000


# START-UP AND TRACK AT N = 20
# The power run of the gates bench, outside the logic bench: its VCD is cut into the start-up window, from the
# first cycle after reset to the cycle that first reads lock, and the track window, the 2,000 cycles after it.
# Each bound is taken just after an edge of ckr, so that each window holds whole reference cycles.
@cocotb.test()
async def power_windows_n20(dut):
    loop = await begin(dut, synthetic(20), 20)
    start_ps = get_sim_time("ps")
    locked = await loop.run(LOCK_LIMIT, until=lambda record: record.lock)
    assert locked is not None, f"no lock within {LOCK_LIMIT} cycles ({trace(loop)})"
    lock_ps = get_sim_time("ps")
    for _ in range(TRACK_CYCLES):
        record = await loop.step()
        assert record.lock, f"lock dropped at cycle {record.cycle} of the track window ({trace(loop)})"
    end_ps = get_sim_time("ps")

    # One more cycle, so that the VCD holds changes past the track window's end
    await loop.step()
    windows = {"period_ps": PERIOD_PS, "lock_cycle": locked, "track_cycles": TRACK_CYCLES,
               "startup": [start_ps, lock_ps], "track": [lock_ps, end_ps]}
    Path(os.environ["LOGIC_POWER_WINDOWS"]).write_text(json.dumps(windows) + "\n")
    dut._log.info("lock at cycle %d; windows %s", locked, windows)
