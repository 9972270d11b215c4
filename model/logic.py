"""Bit-exact twin of rtl/baftune_logic.sv, one call of step() for each ckr edge.

step(q, up, dn, ck4_count) takes the TDC sample latched at one reference edge and returns with the codes that the
next ckr edge registers from it, so a plant that applies them for the following period has the loop's one cycle
of latency. ck4_count is the number of ck4 edges in the period since the previous step. write() acts before the
next step, as a register write on the ckr edge that latched the previous sample.
"""

# REGISTER ADDRESSES
CTRL = 0
COARSE_PRESET = 1
FINE_PRESET = 2
TAPS_PER_PERIOD = 3
FINE_GAIN0 = 4
STEP_UP = 8
STEP_DOWN = 9
TRACK_PROPORTIONAL = 10
TRACK_INTEGRAL = 11
ACQUIRE_PROPORTIONAL = 12
ACQUIRE_INTEGRAL = 13
LOCK_THRESHOLDS = 14
STATUS = 16
FLAGS = 17
COARSE = 18
FINE = 19
PHASE_ERROR = 20
INTEGRAL = 21
TDC_COUNT = 22
BAND_COUNT = 23

RUN = 0x1
RATIO20 = 0x2
PRESET_START = 0x4
TRACKER = 0x8
TRACK_START = 0x10

# STATE CODES
IDLE = 0
START = 1
BAND = 2
PERIOD = 3
ACQUIRE = 4
GAIN = 5
STEP = 6
TRACK = 7
PARK = 8
SURVEY = 9

STATE_NAMES = {IDLE: "idle", START: "start", BAND: "band", PERIOD: "period", ACQUIRE: "acquire", GAIN: "gain",
               STEP: "step", TRACK: "track", PARK: "park", SURVEY: "survey"}
FLAG_NAMES = ("band", "period", "fine_gain", "step", "rail", "acquire")

# SEQUENCER TIMING AND LIMITS
START_CYCLES = 10
WINDOW_CLOSE = 31
WINDOW_READ = 32
BAND_TOLERANCE = 2
BAND_LAST = 8
ATTEMPTS = 3
SNAPSHOT_FIRST = 2
SNAPSHOT_LAST = 257
INTERVALS = 16
LENGTH_MIN = 4
RELOCK_CYCLES = 255
ACQUIRE_CYCLES = 255
JUMP_CODES = 16
CENTRE_OFFSETS = (2, 0, 1, 3)       # fine-gain pair centres above the settled code, by pair
WALK_CYCLES = 8
JUMP_PAIRS = 5
NULL_START = 2
NULL_END = 10
HOP_CYCLES = 28
HOP_GROUPS = 4
HOLD_CYCLES = 4
STEP_LOW, STEP_HIGH = 1360, 5440  # 85 and 340 codes at the default fine gain: 0.85 and 3.4 % of f
HANDOVER_HIGH = 461
HANDOVER_LOW = 51
SURVEY_HIGH = 479
SURVEY_LOW = 32
RESIDUAL_CYCLES = 64
TABLE_CENTRES = (112, 208, 304, 400)
MID_SCALE = 256
PRESET_CYCLES = 104               # register writes before the run write of a preset start
MASK64 = (1 << 64) - 1

# RESET VALUES
RESET = {
    CTRL: RATIO20 | TRACKER,
    COARSE_PRESET: 64,
    FINE_PRESET: 256,
    TAPS_PER_PERIOD: 640,
    FINE_GAIN0: 5120, FINE_GAIN0 + 1: 5120, FINE_GAIN0 + 2: 5120, FINE_GAIN0 + 3: 5120,
    STEP_UP: 2720,
    STEP_DOWN: 2720,
    TRACK_PROPORTIONAL: 0x0A83,
    TRACK_INTEGRAL: 0x10AC,
    ACQUIRE_PROPORTIONAL: 0x0AD4,
    ACQUIRE_INTEGRAL: 0x0FE1,
    LOCK_THRESHOLDS: 0x260A,
}
WIDTHS = {CTRL: 5, COARSE_PRESET: 7, FINE_PRESET: 9, TAPS_PER_PERIOD: 12, TRACK_PROPORTIONAL: 13,
          TRACK_INTEGRAL: 13, ACQUIRE_PROPORTIONAL: 13, ACQUIRE_INTEGRAL: 13}

INTEGRAL_MAX = (1 << 25) - 1
GAIN_MAX = (1 << 24) - 1
LOCK_CYCLES = 16
SETTLE_CYCLES = 8
STEADY_CYCLES = 4
RAIL_CYCLES = 16
LOSS_CYCLES = 4
SATURATE_CYCLES = 2


PRESET_NAMES = {
    "coarse_preset": COARSE_PRESET, "fine_preset": FINE_PRESET, "taps_per_period": TAPS_PER_PERIOD,
    "step_up": STEP_UP, "step_down": STEP_DOWN, "track_proportional": TRACK_PROPORTIONAL,
    "track_integral": TRACK_INTEGRAL, "acquire_proportional": ACQUIRE_PROPORTIONAL,
    "acquire_integral": ACQUIRE_INTEGRAL,
}


def preset_writes(presets, ratio20=True, track_start=False, tracker=True):
    """Register writes of a preset start, the run write last; the step after it makes the first update.

    presets holds raw register values by name, fine_gain as a list of four. Names left out keep their value.
    The reciprocals of four different gains and the period take five divisions of 18 cycles on the engine after
    the writes, so the writes that carry them go first and the run write waits PRESET_CYCLES."""
    writes = [(FINE_GAIN0 + s, value) for s, value in enumerate(presets.get("fine_gain", []))]
    writes += [(address, presets[name]) for name, address in PRESET_NAMES.items() if name in presets]
    control = PRESET_START | (RATIO20 if ratio20 else 0) | (TRACKER if tracker else 0) | \
        (TRACK_START if track_start else 0)
    writes.append((CTRL, control))
    writes += [(CTRL, control)] * (PRESET_CYCLES - len(writes))
    writes.append((CTRL, control | RUN))
    return writes


# DATAPATH PIECES
def decode(q, up, dn):
    """(count, tap_error, saturated): only a rising edge of fdiv in the line is counted."""
    count = bin(q).count("1")
    first, last = q & 1, (q >> 63) & 1
    if first and not last:
        return count, count - 32, False
    early = (dn and not up) or (bool(up) == bool(dn) and last)
    return count, 32 if early else -32, True


def segment(fine):
    if fine < 160:
        return 0
    if fine < 256:
        return 1
    if fine < 352:
        return 2
    return 3


def scaled(per_tap, word):
    """Gain in 2^-16 code per tap from the codes per tap (2^-8) and a mantissa-shift word."""
    shifted = ((per_tap * (word & 0xFF)) << 8) >> ((word >> 8) & 0x1F)
    return min(shifted, GAIN_MAX)


def clamp(value, low, high):
    return min(max(value, low), high)


def wrap(value, bits):
    """Two's complement value of the low bits."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


class Reciprocals:
    """rtl/baftune_reciprocals.sv: 2^20 / taps per period and 2^24 / each fine gain on the shared engine.

    A written register is stale until a quotient of its new value is in: the period first, then the lowest stale
    segment together with every stale segment of the same gain."""

    def __init__(self):
        self.period_stale, self.gain_stale = False, [False] * 4
        self.period_job, self.covered, self.running = False, [False] * 4, False
        self.period_reciprocal = (1 << 20) // 640
        self.code_per_tap = [(1 << 24) // 5120] * 4
        self.request = {}

    @property
    def busy(self):
        return self.running or self.period_stale or any(self.gain_stale)

    def written(self, taps=False, gains=(False,) * 4):
        """Registers written on the edge just taken, by the host."""
        self.period_stale = self.period_stale or taps
        self.gain_stale = [old or new for old, new in zip(self.gain_stale, gains)]

    def edge(self, taps, table, taps_written, gain_written, grant, engine):
        starting = not self.running and grant and (self.period_stale or any(self.gain_stale))
        first = next((k for k in range(4) if self.gain_stale[k]), 3)
        same = [self.gain_stale[k] and table[k] == table[first] for k in range(4)]
        self.request = {}
        if starting:
            if self.period_stale:
                self.request = dict(start=True, divide=True, operand=max(taps, 256), argument=1 << 20)
            else:
                self.request = dict(start=True, divide=True, operand=max(table[first], 1024), argument=1 << 24)
        applying = self.running and engine.done
        cover_now = same if starting and not self.period_stale else [False] * 4
        period_now = starting and self.period_stale
        if starting:
            self.running, self.period_job = True, self.period_stale
            self.covered = [False] * 4 if self.period_stale else same
        elif applying:
            self.running = False
            if self.period_job:
                self.period_reciprocal = engine.quotient & 0x1FFF
            for k in range(4):
                if self.covered[k]:
                    self.code_per_tap[k] = engine.quotient & 0x7FFF
        self.period_stale = taps_written or (self.period_stale and not period_now)
        self.gain_stale = [gain_written[k] or (self.gain_stale[k] and not cover_now[k]) for k in range(4)]


def lowest(bits):
    return (bits & -bits).bit_length() - 1


def intervals(q):
    """First whole high and low runs of a period-mode snapshot: (high_valid, high, low_valid, low) in taps."""
    rise = q & ~((q << 1) | 1) & MASK64
    fall = ~q & (q << 1) & MASK64
    result = []
    for first_edges, end_edges in ((rise, fall), (fall, rise)):
        if not first_edges:
            result += [False, 0]
            continue
        first = lowest(first_edges)
        ends = end_edges >> (first + 1)
        if not ends:
            result += [False, 0]
            continue
        length = lowest(ends) + 1
        result += [length >= LENGTH_MIN, length]
    return tuple(result)


def taps_per_period(snapshots):
    """(taps per period in 1/16 tap, valid) from period-mode snapshots (q, up, dn) as the RTL forms it.

    The first whole high and low interval of each snapshot are summed until 16 of each are in, so the sum is
    16 times the mean period. valid is False if 256 snapshots do not give 16 of each."""
    high_sum = high_count = low_sum = low_count = 0
    for q, _up, _dn in list(snapshots)[:SNAPSHOT_LAST - SNAPSHOT_FIRST + 1]:
        if not isinstance(q, int):
            q = sum(int(bit) << k for k, bit in enumerate(q))
        high_valid, high, low_valid, low = intervals(q)
        if high_valid and high_count < INTERVALS:
            high_sum, high_count = high_sum + high, high_count + 1
        if low_valid and low_count < INTERVALS:
            low_sum, low_count = low_sum + low, low_count + 1
        if high_count == INTERVALS and low_count == INTERVALS:
            return high_sum + low_sum, True
    return high_sum + low_sum, False


def fine_gain_window(taps_per_period, ratio20=True):
    """(low, high) limits of the fine-gain register for a taps_per_period register value (both 1/16 tap based)."""
    if ratio20:
        return (taps_per_period * 33) >> 3, (taps_per_period * 33) >> 1
    return (taps_per_period * 13) >> 2, taps_per_period * 13


def default_fine_gain(taps_per_period, ratio20=True):
    """Fine-gain register of 1e-4 of the frequency per code for a taps_per_period register value."""
    return ((taps_per_period * 33) >> 2 if ratio20 else (taps_per_period * 13) >> 1) & 0xFFFF


def step_share_within(step, gain, taps_per_period, ratio20=True):
    """A band step (1/16 code) times the segment's fine-gain register lies within STEP_LOW to STEP_HIGH times the
    default gain: the step as a share of the frequency within 0.85 to 3.4 %, whatever the fine gain."""
    default = default_fine_gain(taps_per_period, ratio20)
    return default * STEP_LOW <= step * gain <= default * STEP_HIGH


def step_codes(walk, per_tap):
    """Band step in 1/16 code from the walk of 16 one-cycle hops and the codes per tap (2^-8)."""
    if walk < 0:
        return 0
    return min((walk * per_tap) >> 8, 0xFFFF)


# SEQUENCER PARTS
# Each part is a module of its own in the RTL. evaluate() forms its combinational outputs from its registers as
# they stand; edge() then updates them on the ckr edge, so every part sees the values before the edge.
class BandSearch:
    """rtl/baftune_band_search.sv: successive approximation of the coarse code on the band counts."""

    def __init__(self):
        self.base = 0            # search result so far
        self.found_count = 0     # count of the band found, while the band above is counted
        self.kept_count = 0      # count of the last band kept
        self.dropped_count = 0   # count of the last band dropped

    def evaluate(self, target, band_count, coarse, index):
        keep = band_count <= target
        band_next = coarse if keep else self.base
        trials_known = index == 6 and band_next & 15 not in (0, 15)
        if trials_known:
            found_band = band_next
            found_band_count = band_count if keep else self.kept_count
            above_count = self.dropped_count if keep else band_count
        else:
            found_band = coarse - 1 if index == BAND_LAST else coarse
            found_band_count = self.found_count if index == BAND_LAST else band_count
            above_count = band_count
        band_fail = (coarse == 127 and band_count + BAND_TOLERANCE < target) or \
            (coarse == 0 and band_count > target + BAND_TOLERANCE)
        above_wanted = found_band != 127 and found_band_count + 1 < target
        upper_nearer = above_count + found_band_count < 2 * target
        take_above = (index == BAND_LAST or (trials_known and above_wanted)) and upper_nearer
        chosen_count = above_count if take_above else found_band_count
        band_near = chosen_count + BAND_TOLERANCE > target and chosen_count < target + BAND_TOLERANCE
        if chosen_count >= target:
            self.detune_code = 64 if band_near else 128
        else:
            self.detune_code = 448 if band_near else 384
        self.again = index < 6 or (index == 6 and not trials_known)
        self.fail = index == 7 and band_fail
        self.above = index == 7 and above_wanted
        if self.again:
            self.coarse_next = band_next if index == 6 else band_next | (32 >> index)
        elif self.above:
            self.coarse_next = (coarse + 1) & 0x7F
        else:
            self.coarse_next = (found_band + 1 if take_above else found_band) & 0x7F
        self._keep, self._band_next, self._band_count, self._index = keep, band_next, band_count, index

    def edge(self, begin_search, read):
        if begin_search:
            self.base = 0
        elif read:
            if self._index < 7 and self._keep:
                self.kept_count = self._band_count
            elif self._index < 7:
                self.dropped_count = self._band_count
            if self.again:
                self.base = self._band_next
            elif self.above and not self.fail:
                self.found_count = self._band_count


class PeriodCalibration:
    """rtl/baftune_period_calibration.sv: taps per period from the first whole runs of period-mode snapshots."""

    def __init__(self):
        self.high_sum = self.high_count = self.low_sum = self.low_count = 0

    def evaluate(self, intervals_read, ratio20):
        high_valid, high_length, low_valid, low_length = intervals_read
        high_take = high_valid and self.high_count < INTERVALS
        low_take = low_valid and self.low_count < INTERVALS
        self._next = (self.high_sum + (high_length if high_take else 0), self.high_count + high_take,
                      self.low_sum + (low_length if low_take else 0), self.low_count + low_take)
        self.intervals_done = self._next[1] == INTERVALS and self._next[3] == INTERVALS
        self.taps_result = self._next[0] + self._next[2]
        self.gain_default = default_fine_gain(self.taps_result, ratio20)

    def edge(self, clear, take):
        if clear:
            self.high_sum = self.high_count = self.low_sum = self.low_count = 0
        elif take:
            self.high_sum, self.high_count, self.low_sum, self.low_count = self._next


class GainCalibration:
    """rtl/baftune_gain_calibration.sv: pairs of open-loop jumps each way from the settled code."""

    def __init__(self):
        self.up_total = 0      # walk of the measured pairs, taps
        self.down_total = 0    # walk of the pair's first jump, taps
        self.last_phase = 0
        self.walk_shift = 0    # walk of 8, 16 or 32 cycles

    def evaluate(self, measuring, surveying, timer, index, hold_code, integral_code, tap_error, taps, ratio20):
        walk = self.walk = WALK_CYCLES << self.walk_shift
        self._up_first = up_first = not index & 1 or index == 0
        stepping_up = up_first == (not measuring or timer < walk - 1)
        self.centre = min(integral_code + CENTRE_OFFSETS[index & 3], 511)
        jump_from = hold_code if measuring else self.centre
        jump_sum = jump_from + JUMP_CODES if stepping_up else jump_from - JUMP_CODES
        self.jump_code = (511 if stepping_up else 0) if not 0 <= jump_sum < 512 else jump_sum
        self.pairs_last = 3 if self.walk_shift == 2 or surveying else JUMP_PAIRS
        self.read = timer in (0, walk + 1, 2 * walk + 2)
        pair_walk = wrap(self.down_total + tap_error - self.last_phase, 12)
        self._pair_walk = pair_walk if up_first else wrap(-pair_walk, 12)
        if self.walk_shift == 2:
            gain_shift = 5
        elif self.walk_shift == 1:
            gain_shift = 6 if surveying else 5
        else:
            gain_shift = 7 if surveying else 6
        gain_wide = ((self.up_total & 0xFFF) << gain_shift) & 0x3FFFF
        self.gain_measured = gain_wide & 0xFFFF
        gain_low, gain_high = fine_gain_window(taps, ratio20)
        self.gain_fail = self.up_total < 0 or not gain_low <= gain_wide <= gain_high
        self._timer, self._index, self._tap_error = timer, index, tap_error

    def edge(self, clear, clear_totals, active, measuring, saturated):
        timer, walk = self._timer, self.walk
        if clear:
            self.up_total = self.down_total = self.walk_shift = 0
        elif clear_totals:
            self.up_total = self.down_total = 0
        elif active and measuring and not (self.read and saturated):
            if timer == 0:
                self.last_phase = self._tap_error
            elif timer == walk + 1:
                self.down_total = wrap(self.last_phase - self._tap_error, 12)
                self.last_phase = self._tap_error
            elif timer == 2 * walk + 2:
                pair_walk = self._pair_walk
                if self._index == 0:
                    self.walk_shift = 2 if pair_walk < 8 else 1 if pair_walk < 16 else 0
                else:
                    self.up_total = wrap(self.up_total + pair_walk, 12)


class StepCalibration:
    """rtl/baftune_step_calibration.sv: groups of one-cycle hops to the bands either side, read in the phase.

    The walks become band steps in codes on the shared engine: the first group's up walk before the second group
    is placed, both walks after the last group, and the band-step window while the survey runs."""

    FIRST, UP, DOWN, WINDOW, SHARE_UP, SHARE_DOWN = range(6)

    def __init__(self):
        self.up_total = 0
        self.down_total = 0
        self.last_phase = 0
        self.first_up = False
        self.first_half = 0
        self.base = 0          # band hopped from
        self.first_pending = self.codes_pending = self.check_pending = False
        self.running = False
        self.job = self.FIRST
        self.check_segment = 0
        self.share_low = 0
        self.step_up_measured = self.step_down_measured = 0
        self.step_fail = False
        self.request = {}

    @property
    def busy(self):
        return self.running or self.first_pending or self.codes_pending or self.check_pending

    def evaluate(self, timer, index, hold_code, integral_code, tap_error, per_tap, step_up):
        if index & 1:
            self.dither_code = 0 if integral_code < 2 else integral_code - 2
        else:
            self.dither_code = 511 if integral_code >= 510 else integral_code + 2
        dither_code = self.dither_code
        if index == 0:
            half_step = 511 if step_up >> 14 else (step_up >> 5) & 0x1FF
        else:
            half_step = self.first_half
        position_sum = dither_code - half_step if dither_code >= 256 else dither_code + half_step
        self.position_code = (0 if dither_code >= 256 else 511) if not 0 <= position_sum < 512 else position_sum
        self._hop_rising = bool(timer & 2) == self.first_up
        self.read = not timer & 1 and (timer == NULL_START or timer >= NULL_END)
        self.hop = bool(timer & 1) and NULL_END < timer < HOP_CYCLES - 2
        self.hop_coarse = (self.base + (1 if self._hop_rising else -1)) & 0x7F
        null_walk = tap_error - self.last_phase
        self.null_large = abs(null_walk) >= 4
        self.null_code = clamp(hold_code + ((null_walk * per_tap + 1024) >> 11), 0, 511)
        self._timer, self._index, self._tap_error = timer, index, tap_error

    def edge(self, clear, active, measuring, begin_group, coarse, check, grant, engine, per_tap, fine_segment,
             table, taps, ratio20):
        t, tap_error = self._timer, self._tap_error
        self._job_edge(clear, active and measuring and self.read and t == HOP_CYCLES, check, grant, engine,
                       per_tap, fine_segment, table, taps, ratio20)
        if clear:
            self.up_total = self.down_total = 0
        elif active and measuring and self.read:
            previous, self.last_phase = self.last_phase, tap_error
            if t == NULL_END and not self.null_large:
                self.up_total = wrap(self.up_total - tap_error + previous, 12)
                self.down_total = wrap(self.down_total + tap_error - previous, 12)
            elif t > NULL_END + 2:
                if self._hop_rising:
                    self.up_total = wrap(self.up_total + tap_error - previous, 12)
                else:
                    self.down_total = wrap(self.down_total + previous - tap_error, 12)
        elif begin_group:
            self.base = coarse
            self.first_up = self.dither_code < 256

    def _job_edge(self, clear, group_end, check, grant, engine, per_tap, fine_segment, table, taps, ratio20):
        applying = self.running and engine.done
        starting = not self.running and grant and (self.first_pending or self.codes_pending or self.check_pending)
        product = engine.product
        self.request = {}
        if starting:
            if self.first_pending or self.codes_pending:
                self.request = dict(start=True, operand=per_tap, argument=max(self.up_total, 0))
            else:
                self.request = dict(start=True, operand=default_fine_gain(taps, ratio20), argument=STEP_LOW)
        elif applying:
            if self.job == self.UP:
                self.request = dict(start=True, operand=per_tap, argument=max(self.down_total, 0))
            elif self.job == self.WINDOW:
                self.request = dict(start=True, operand=table[self.check_segment], argument=self.step_up_measured)
            elif self.job == self.SHARE_UP:
                self.request = dict(start=True, operand=table[self.check_segment],
                                    argument=self.step_down_measured)
        if clear:
            self.first_pending = self.codes_pending = self.check_pending = self.running = self.step_fail = False
            return
        if group_end and self._index == 0:
            self.first_pending = True
        if group_end and self._index == HOP_GROUPS - 1:
            self.codes_pending = True
        if check:
            self.check_pending, self.check_segment = True, fine_segment
        share = product & 0xFFFFFFFF
        outside = share < self.share_low or share > 4 * self.share_low
        if starting:
            self.running = True
            if self.first_pending:
                self.first_pending, self.job = False, self.FIRST
            elif self.codes_pending:
                self.codes_pending, self.job = False, self.UP
            else:
                self.check_pending, self.step_fail, self.job = False, False, self.WINDOW
        elif applying:
            if self.job == self.FIRST:
                self.first_half, self.running = min(product >> 11, 511), False
            elif self.job == self.UP:
                self.step_up_measured, self.job = min(product >> 8, 0xFFFF), self.DOWN
            elif self.job == self.DOWN:
                self.step_down_measured, self.running = min(product >> 8, 0xFFFF), False
            elif self.job == self.WINDOW:
                self.share_low, self.job = product & ((1 << 28) - 1), self.SHARE_UP
            elif self.job == self.SHARE_UP:
                self.step_fail, self.job = outside, self.SHARE_DOWN
            else:
                self.step_fail, self.running = self.step_fail or outside, False


class Survey:
    """rtl/baftune_survey.sv: the fine gain measured in a neighbouring band, and the gain table on the line
    through both measurements, worked out on the shared engine and written a segment at a time."""

    INVERSE, SCALE, TABLE = range(3)

    def __init__(self):
        self.back = False          # the surveyed band is measured, the way back is next
        self.surveyed_up = self.surveyed_down = False
        self.main_segment = self.survey_segment = 0
        self.main_code = 0
        self.survey_failed = False
        self.home_integral = 0
        self.scales_pending = self.table_pending = self.running = False
        self.job = self.INVERSE
        self.step_inverse = 0
        self.scale = 0
        self.segment_index = 0
        self.table_change = 0
        self.table_main = 0
        self.table_write = None    # (segment, value) of the edge just taken
        self.request = {}

    @property
    def busy(self):
        return self.running or self.scales_pending or self.table_pending

    def evaluate(self, active, coarse, integral_code, integral16, step_up, step_down, table):
        survey_above = integral_code + ((step_up >> 4) & 0x3FF)
        survey_below = integral_code - ((step_down >> 4) & 0x3FF)
        above_segment, below_segment = segment(survey_above), segment(max(survey_below, 0))
        survey_up_ok = (coarse != 127 and step_up >> 14 == 0 and survey_above <= SURVEY_HIGH and
                        above_segment > self.main_segment)
        survey_down_ok = (coarse != 0 and step_down >> 14 == 0 and survey_below >= SURVEY_LOW and
                          below_segment < self.main_segment)
        self.survey_up = survey_up_ok and (not survey_down_ok or integral_code < 256)
        self._survey_down = survey_down_ok and not self.survey_up
        if not self.back:
            self.move_by = wrap(step_up if self.survey_up else -step_down, 17)
            self._any_way = self.survey_up or self._survey_down
        else:
            self.move_by = wrap(self.home_integral - integral16, 17)
            self._any_way = self.surveyed_up or self.surveyed_down
        self.leave = self.back or not self._any_way
        self.activate(active)
        self._step_value = (step_up if self.surveyed_up else step_down) & 0x3FFF
        self._integral16 = integral16

    def activate(self, active):
        self._active = active
        self.moving = active and self._any_way

    def edge(self, run, restart, main_done, survey_done, survey_abort, segment_now, integral_code, grant, engine,
             table):
        active = self._active
        self._job_edge(run, active, grant, engine, table)
        if restart:
            self.back = self.surveyed_up = self.surveyed_down = self.survey_failed = False
        elif active and not self.leave:
            self.back, self.home_integral = True, self._integral16
            self.surveyed_up, self.surveyed_down = self.survey_up, self._survey_down
        if main_done:
            self.main_segment, self.main_code = segment_now, integral_code
        if survey_done:
            self.survey_segment = segment_now
        if survey_abort:
            self.survey_failed = True

    def _job_edge(self, run, active, grant, engine, table):
        applying = self.running and engine.done
        starting = not self.running and grant and (self.scales_pending or self.table_pending)
        change = table[self.survey_segment] - table[self.main_segment]
        centre_scale = self.step_inverse * (TABLE_CENTRES[1] - TABLE_CENTRES[0])
        next_scale = wrap(self.scale + centre_scale, 24)
        self.request, self.table_write = {}, None
        if starting:
            if self.scales_pending:
                self.request = dict(start=True, divide=True, operand=max(self._step_value, 256), argument=1 << 20)
            else:
                self.request = dict(start=True, operand=abs(self.scale), argument=abs(change))
        elif applying:
            if self.job == self.INVERSE:
                self.request = dict(start=True, operand=engine.quotient,
                                    argument=abs(TABLE_CENTRES[0] - self.main_code))
            elif self.job == self.TABLE and self.segment_index != 3:
                self.request = dict(start=True, operand=abs(next_scale), argument=abs(self.table_change))
        if applying and self.job == self.TABLE:
            product = engine.product
            if (self.table_change < 0) != (self.scale < 0):
                product = -product
            shifted = product >> 16
            value = self.table_main + (shifted if self.surveyed_up else -shifted)
            self.table_write = (self.segment_index,
                                clamp(value, self.table_main >> 1, min(self.table_main << 1, 0xFFFF)))
        if not run:
            self.scales_pending = self.table_pending = self.running = False
            return
        if active and not self.leave:
            self.scales_pending = True
        if active and self.back and (self.surveyed_up or self.surveyed_down) and not self.survey_failed:
            self.table_pending = True
        if starting:
            self.running = True
            if self.scales_pending:
                self.scales_pending, self.job = False, self.INVERSE
            else:
                self.table_pending, self.job, self.segment_index = False, self.TABLE, 0
                self.table_change, self.table_main = change, table[self.main_segment]
        elif applying:
            if self.job == self.INVERSE:
                self.step_inverse, self.job = engine.quotient & 0x1FFF, self.SCALE
            elif self.job == self.SCALE:
                size = engine.product & 0xFFFFFF
                self.scale = -size if self.main_code > TABLE_CENTRES[0] else size
                self.running = False
            elif self.segment_index != 3:
                self.scale, self.segment_index = next_scale, self.segment_index + 1
            else:
                self.running = False


class Engine:
    """rtl/baftune_engine.sv: shift-add products, one multiplier bit a cycle up to its highest one and a cycle that
    shifts the product into place, and restoring quotients of 16 cycles.

    edge() takes the one request of the edge; product, quotient and held are read before it."""

    def __init__(self):
        self.busy = self.done = self.dividing = False
        self.count = 0
        self.upper = 0      # product's upper bits, or the remainder
        self.lower = 0      # multiplier and product's lower bits, or dividend and quotient
        self.held = 0       # operand of the job under way

    @property
    def product(self):
        return (self.upper << 18) | self.lower

    @property
    def quotient(self):
        return self.lower & 0xFFFF

    def edge(self, start=False, divide=False, abort=False, operand=0, argument=0):
        if start:
            self.busy, self.done, self.dividing, self.held = True, False, bool(divide), operand & 0xFFFFFF
            if divide:
                self.count, self.upper, self.lower = 15, (argument >> 16) & 0xFFFF, argument & 0xFFFF
            else:
                self.count, self.upper, self.lower = 17, 0, argument & 0x3FFFF
        elif abort:
            self.busy = self.done = False
        elif self.busy:
            if self.dividing:
                shifted = (self.upper << 1) | (self.lower >> 15 & 1)
                trial = shifted - self.held
                self.upper = (shifted if trial < 0 else trial) & 0xFFFFFF
                self.lower = ((self.lower << 1) & 0xFFFF) | int(trial >= 0)
            elif not self.lower & ((2 << self.count) - 1):
                # the multiplier bits still to come are zero: the rest is one shift
                aligned = self.product >> (self.count + 1)
                self.upper, self.lower = aligned >> 18, aligned & 0x3FFFF
                self.busy, self.done = False, True
                return
            else:
                total = self.upper + (self.held if self.lower & 1 else 0)
                self.upper, self.lower = total >> 1, ((total & 1) << 17) | (self.lower >> 1)
            if self.count == 0:
                self.busy, self.done = False, True
            self.count = (self.count - 1) & 0x1F
        else:
            self.done = False


class Tracker:
    """rtl/baftune_tracker.sv: hands the lock over to the next band near either end of the fine range.

    Each direction's band step is a frequency (2^-20 tap a cycle), turned into codes along the hop's path through
    the segment gains (R19). The products and the quotient come from the shared engine; a tracker of its own
    (engine=None) drives a private one, as the tests do."""

    LOWER = (0, 2560, 4096, 5632)      # segment bounds, 1/16 code
    UPPER = (2560, 4096, 5632, 8192)
    LOAD_UP, LOAD_DOWN, RESIDUAL, ROOM, QUOTIENT = range(5)

    def __init__(self, engine=None):
        self.own_engine = engine is None
        self.engine = Engine() if engine is None else engine
        self.frequency_up = self.frequency_down = 0
        self.fresh, self.delta_up, self.delta = False, True, 0
        self.hop_up = False
        self.moved = 0           # integral after a handover, 1/16 code
        self.residual_wait = 0   # track-gear cycles left until a handover's residual is taken
        self.integral_late = 0
        self.load_pending = self.residual_pending = False
        self.residual, self.residual_segment = 0, 0
        self.running, self.job, self.overflow = False, self.LOAD_UP, False
        self.walk_up, self.walk_segment, self.room, self.codes, self.left = True, 0, 0, 0, 0
        self.request = {}

    def evaluate(self, run, tracking, tracker, fault, integral, integral16, coarse):
        integral_top = integral >> 16
        handover_down = integral_top >= HANDOVER_HIGH and coarse != 0 and self.fresh and not self.delta_up
        self.handover_up = integral_top <= HANDOVER_LOW and coarse != 127 and self.fresh and self.delta_up
        self.handover = tracker and self.residual_wait == 0 and not fault and (handover_down or self.handover_up)
        self.move_by = self.delta if self.handover_up else -self.delta
        self._integral16 = integral16

    def _first_room(self):
        start = self.integral_late
        s = segment(start >> 4)
        return self.UPPER[s] - start if start < 4096 else start - self.LOWER[s]

    def edge(self, run, tracking, acquiring, fault, table, load_steps, step_up, step_down, yield_engine=False):
        residual_take = tracking and self.residual_wait == 1
        residual_due = run and residual_take and not fault
        self._wait_edge(run, tracking, acquiring, fault)
        starting = not self.running and not yield_engine
        self._engine_edge(table, step_up, step_down, yield_engine)

        integral_segment = segment(self.integral_late >> 4)
        if residual_take:
            self.residual = wrap(self.integral_late - self.moved_before, 18)
            self.residual_segment = integral_segment
        self.residual_pending = residual_due or (self.residual_pending and (not starting or self.load_pending))
        self.load_pending = load_steps or (self.load_pending and not starting)
        if residual_due or load_steps:
            self.fresh = False
        elif self.fresh_due:
            self.fresh = True
        self.integral_late = self._integral16
        if self.own_engine:
            self.engine.edge(**self.request)

    def _wait_edge(self, run, tracking, acquiring, fault):
        self.moved_before = self.moved
        if not run:
            self.residual_wait = 0
            return
        handover = self.handover
        if tracking and handover:
            self.residual_wait = RESIDUAL_CYCLES
        elif tracking and not fault and self.residual_wait:
            self.residual_wait -= 1
        elif not tracking and not acquiring:
            self.residual_wait = 0
        if tracking and not fault and handover:
            self.hop_up = self.handover_up
            self.moved = wrap(self._integral16 + self.move_by, 18)

    def _engine_edge(self, table, step_up, step_down, yield_engine):
        engine, job = self.engine, self.job
        pending = self.load_pending or self.residual_pending
        applying = self.running and engine.done
        self.fresh_due = applying and job == self.QUOTIENT and not pending
        dropped = self.running and job in (self.ROOM, self.QUOTIENT) and (pending or yield_engine)
        starting = not self.running and not yield_engine
        integral_segment = segment(self.integral_late >> 4)
        self.request = {}
        if dropped:
            self.request = dict(abort=True)
            self.running = False
        elif starting:
            self.running = True
            if self.load_pending:
                self.job = self.LOAD_UP
                self.request = dict(start=True, operand=table[integral_segment], argument=step_up)
            elif self.residual_pending:
                self.job = self.RESIDUAL
                self.request = dict(start=True, operand=table[self.residual_segment], argument=abs(self.residual))
            else:
                room = self._first_room()
                self.job = self.ROOM
                self.request = dict(start=True, operand=table[integral_segment], argument=room)
                self.walk_up = self.integral_late < 4096
                self.walk_segment, self.room, self.codes = integral_segment, room, 0
                self.left = self.frequency_up if self.walk_up else self.frequency_down
        elif applying:
            product = engine.product & ((1 << 34) - 1)
            if job == self.LOAD_UP:
                self.frequency_up = product & 0xFFFFFFFF
                self.job = self.LOAD_DOWN
                self.request = dict(start=True, operand=engine.held, argument=step_down)
            elif job == self.LOAD_DOWN:
                self.frequency_down = product & 0xFFFFFFFF
                self.running = False
            elif job == self.RESIDUAL:
                half = product >> 1
                if self.hop_up != (self.residual < 0):
                    self.frequency_up = min(self.frequency_up + half, 0xFFFFFFFF)
                    self.frequency_down = min(self.frequency_down + half, 0xFFFFFFFF)
                else:
                    self.frequency_up = max(self.frequency_up - half, 0)
                    self.frequency_down = max(self.frequency_down - half, 0)
                self.running = False
            elif job == self.ROOM:
                end = self.walk_segment == (3 if self.walk_up else 0)
                if end or self.left <= product & 0xFFFFFFFF:
                    self.job = self.QUOTIENT
                    self.overflow = self.left >> 16 >= engine.held & 0xFFFF
                    self.request = dict(start=True, divide=True, operand=engine.held, argument=self.left)
                else:
                    following = (self.walk_segment + (1 if self.walk_up else -1)) & 3
                    room = 2560 if following in (0, 3) else 1536
                    self.left = (self.left - product) & 0xFFFFFFFF
                    self.codes += self.room
                    self.walk_segment, self.room = following, room
                    self.request = dict(start=True, operand=table[following], argument=room)
            else:
                total = self.codes + engine.quotient
                self.delta = 0xFFFF if self.overflow or total > 0xFFFF else total
                self.delta_up, self.running = self.walk_up, False


class Logic:
    def __init__(self, ratio20=True):
        self.registers = dict(RESET)
        if not ratio20:
            self.registers[CTRL] &= ~RATIO20
        self.reciprocals = Reciprocals()

        # filter and lock detector
        self.fine = 256
        self.integral = 256 << 16
        self.proportional_gain = 0
        self.integral_gain = 0
        self.within_run = 0
        self.beyond_run = 0
        self.saturate_run = 0
        self.lock = False
        self.saturated_status = False
        self.phase_error_status = 0
        self.count_status = 32

        # sequencer
        self.state = IDLE
        self.timer = 0
        self.index = 0
        self.measuring = False
        self.tail = False
        self.gain_done = False
        self.step_done = False
        self.coarse = 64
        self.hold_code = MID_SCALE
        self.attempts = 0
        self.rail_run = 0
        self.surveying = False
        self.table_measured = False   # the gain table holds a measurement since the run began
        self.tdc_mode = 0
        self.counting = False
        self.flag_bits = 0
        self.band_count = 0
        self.band_search = BandSearch()
        self.period_calibration = PeriodCalibration()
        self.gain_calibration = GainCalibration()
        self.step_calibration = StepCalibration()
        self.survey = Survey()
        self.engine = Engine()
        self.tracker = Tracker(self.engine)

        # The first edge after reset evaluates the reset sample (zero error).
        self._edge((1 << 32) - 1, 0, 0, 0)

    # REGISTER ACCESS
    def write(self, address, value):
        if address in self.registers:
            width = WIDTHS.get(address, 16)
            self.registers[address] = value & ((1 << width) - 1)
            self.reciprocals.written(taps=address == TAPS_PER_PERIOD,
                                     gains=[address == FINE_GAIN0 + k for k in range(4)])

    def read(self, address):
        if address in self.registers:
            return self.registers[address]
        status = {
            STATUS: (self.state << 4) | (self.track << 3) | (self.at_rail << 2) | (self.saturated_status << 1)
            | int(self.lock),
            FLAGS: self.flag_bits,
            COARSE: self.coarse,
            FINE: self.fine,
            PHASE_ERROR: self.phase_error_status & 0xFFFF,
            INTEGRAL: self.integral >> 9,
            TDC_COUNT: self.count_status,
            BAND_COUNT: self.band_count,
        }
        return status.get(address, 0)

    def _control(self, mask):
        return bool(self.registers[CTRL] & mask)

    @property
    def ratio20(self):
        return self._control(RATIO20)

    @property
    def track(self):
        starting = self._control(PRESET_START) and self._control(TRACK_START)
        return self.state == TRACK or (self.state == IDLE and starting)

    @property
    def at_rail(self):
        return self.fine in (0, 511)

    @property
    def flags(self):
        return {name: bool(self.flag_bits >> k & 1) for k, name in enumerate(FLAG_NAMES)}

    @property
    def calibrating(self):
        """The calibrations' arithmetic is still under way on the engine: a table or its reciprocals can land
        after the lock flag rises."""
        return self.reciprocals.busy or self.step_calibration.busy or self.survey.busy

    @property
    def surveyed_up(self):
        return self.survey.surveyed_up

    @property
    def surveyed_down(self):
        return self.survey.surveyed_down

    @property
    def survey_failed(self):
        return self.survey.survey_failed

    # READ-ONLY HELPERS
    def gains(self):
        """Per segment (kp, ki) in fine codes per tap of the gear in use, as the hardware realises them."""
        proportional, integral = self._gear_words()
        return [(scaled(per_tap, proportional) / 65536, scaled(per_tap, integral) / 65536)
                for per_tap in self.reciprocals.code_per_tap]

    def fine_gains(self):
        """Per segment fine gain in taps per code per cycle."""
        return [self.registers[FINE_GAIN0 + s] / 65536 for s in range(4)]

    def step_estimates(self):
        """(up, down) band steps in fine codes."""
        return self.registers[STEP_UP] / 16, self.registers[STEP_DOWN] / 16

    def _gear_words(self):
        if self.track:
            return self.registers[TRACK_PROPORTIONAL], self.registers[TRACK_INTEGRAL]
        return self.registers[ACQUIRE_PROPORTIONAL], self.registers[ACQUIRE_INTEGRAL]

    def _restart(self, state, hold_code, flags):
        """A start again after a time-out, or a park after the last attempt."""
        if self.attempts == ATTEMPTS - 1:
            return PARK, MID_SCALE, flags | 1 << 5
        self.attempts += 1
        self.gain_done = self.step_done = False   # a restart calibrates again
        return START, hold_code, flags

    # ONE CKR EDGE
    def step(self, q, up, dn, ck4_count=0):
        if not isinstance(q, int):
            q = sum(int(bit) << k for k, bit in enumerate(q))
        self._edge(q, int(bool(up)), int(bool(dn)), ck4_count)
        return self

    def _edge(self, q, up, dn, ck4_count):
        registers = self.registers
        run = self._control(RUN)
        preset_start = self._control(PRESET_START)
        track_start = self._control(TRACK_START)
        tracker = self._control(TRACKER)
        ratio20 = self.ratio20
        step_up, step_down = registers[STEP_UP], registers[STEP_DOWN]
        taps = registers[TAPS_PER_PERIOD]
        table = [registers[FINE_GAIN0 + s] for s in range(4)]
        lock_threshold = registers[LOCK_THRESHOLDS] & 0xFF
        loss_threshold = registers[LOCK_THRESHOLDS] >> 8
        state, timer, index, coarse = self.state, self.timer, self.index, self.coarse

        # band counter, read only while stopped
        if self.counting:
            self.band_count = (self.band_count + ck4_count) & 0x3FF
        band_count = self.band_count

        # decode and normalise
        count, tap_error, saturated = decode(q, up, dn)
        phase_error = tap_error * self.reciprocals.period_reciprocal
        fine_segment = segment(self.fine)
        per_tap = self.reciprocals.code_per_tap[fine_segment]
        integral16 = self.integral >> 12
        integral_code = min((self.integral >> 16) + ((self.integral >> 15) & 1), 511)

        # lock detector
        rail_end = (self.fine == 0 and coarse == 127) or (self.fine == 511 and coarse == 0)
        bad_sample = saturated or rail_end
        magnitude = abs(phase_error)
        within = not bad_sample and (magnitude < lock_threshold << 8 or abs(tap_error) <= 1)
        beyond = magnitude > loss_threshold << 8
        within_next = 0 if not within else min(self.within_run + 1, LOCK_CYCLES)
        beyond_next = 0 if not beyond else min(self.beyond_run + 1, LOSS_CYCLES)
        saturate_next = 0 if not bad_sample else min(self.saturate_run + 1, SATURATE_CYCLES)
        settled = within_next >= SETTLE_CYCLES
        steady = within_next >= STEADY_CYCLES
        relocked = steady and (not self.surveying or timer >= 3)
        fault = beyond_next == LOSS_CYCLES or saturate_next == SATURATE_CYCLES

        # sequencer parts
        band_search = self.band_search
        band_search.evaluate(160 if ratio20 else 128, band_count, coarse, index)
        period = self.period_calibration
        period.evaluate(intervals(q) if state == PERIOD else (False, 0, False, 0), ratio20)
        gain = self.gain_calibration
        gain.evaluate(self.measuring, self.surveying, timer, index, self.hold_code, integral_code, tap_error, taps,
                      ratio20)
        steps = self.step_calibration
        steps.evaluate(timer, index, self.hold_code, integral_code, tap_error, per_tap, step_up)
        step_ready = not steps.busy
        survey = self.survey
        survey.evaluate(run and state == SURVEY, coarse, integral_code, integral16, step_up, step_down, table)
        survey_hold = survey.leave and steps.busy
        survey.activate(run and state == SURVEY and not survey_hold)
        tracking = self.tracker
        tracking.evaluate(run, state == TRACK, tracker, fault, self.integral, integral16, coarse)

        # engine grants, from the clients' registers before the edge
        reciprocals = self.reciprocals
        engine_free = not (reciprocals.running or steps.running or survey.running or tracking.running)
        reciprocal_grant = engine_free
        step_grant = engine_free and not reciprocals.busy
        survey_grant = engine_free and not reciprocals.busy and not steps.busy
        yield_engine = reciprocals.busy or steps.busy or survey.busy

        walk = gain.walk
        rail_hop = (state == ACQUIRE and run and not preset_start and not settled and self.rail_run == RAIL_CYCLES - 1 and
                    ((self.fine == 0 and coarse != 127) or (self.fine == 511 and coarse != 0)))
        handover = tracking.handover
        move_by = survey.move_by if state == SURVEY else tracking.move_by
        period_take = run and state == PERIOD and not self.tail and timer >= SNAPSHOT_FIRST
        acquired = run and state == ACQUIRE and settled
        gain_ends = (run and state == GAIN and not self.measuring and relocked and index == gain.pairs_last and
                     not gain.gain_fail)

        # control decode
        idle = state == IDLE
        track = self.track
        load = open_loop = start = update = hold = move = False
        load_code = open_code = self.hold_code
        taps_enable = gains_enable = segment_enable = steps_enable = False
        gains_result = period.gain_default if state == PERIOD else gain.gain_measured
        step_up_result, step_down_result = steps.step_up_measured, steps.step_down_measured
        step_check = run and state == STEP and not self.measuring and settled and step_ready and index == HOP_GROUPS
        if state == IDLE:
            if run and preset_start:
                start = update = True
                load_code = registers[FINE_PRESET]
            else:
                load = True
                load_code = self.hold_code if run else registers[FINE_PRESET]
        elif state in (START, BAND, PARK):
            load = True
        elif state == PERIOD:
            load = True
            taps_enable = period_take and period.intervals_done
            gains_enable = taps_enable and not self.table_measured
        elif state == ACQUIRE:
            if rail_hop:
                load, load_code = True, MID_SCALE
            else:
                update = run
        elif state == GAIN:
            if self.measuring:
                open_loop = True
                open_code = self.hold_code if timer == walk - 1 or timer >= 2 * walk else gain.jump_code
            elif relocked and index != gain.pairs_last:
                open_loop, open_code = True, gain.jump_code
            else:
                update = run
                gains_enable = run and relocked and not gain.gain_fail and not self.surveying
                segment_enable = run and relocked and not gain.gain_fail and self.surveying
        elif state == SURVEY:
            if survey_hold:
                update = run
            else:
                move = survey.moving
        elif state == STEP:
            if self.measuring:
                open_loop = True
            elif settled and step_ready and index != HOP_GROUPS:
                open_loop, open_code = True, steps.position_code
            else:
                update = run
                hold = index != 0 and timer < HOLD_CYCLES
                steps_enable = step_check
        elif state == TRACK:
            if run and handover:
                move = True
            else:
                update = run

        # filter
        base = load_code << 16 if start else self.integral
        if move:
            integral_sum = base + (move_by << 12)
            fine_sum = integral_sum + (1 << 15)
        else:
            integral_sum = base if hold else base + tap_error * self.integral_gain
            fine_sum = integral_sum + tap_error * self.proportional_gain + (1 << 15)
        integral_next = clamp(integral_sum, 0, INTEGRAL_MAX)
        fine_next = 0 if fine_sum < 0 else 511 if fine_sum >> 25 else (fine_sum >> 16) & 511

        proportional_word, integral_word = self._gear_words()
        proportional_gain = scaled(per_tap, proportional_word)
        integral_gain = scaled(per_tap, integral_word)

        # strobes of the sequencer parts, from the registers before the edge
        measuring = self.measuring
        surveying = self.surveying
        band_begin = run and state == START and timer == START_CYCLES - 1
        band_read = run and state == BAND and timer == WINDOW_READ
        period_clear = band_read and not band_search.again and not band_search.fail and not band_search.above
        gain_clear_totals = run and state == SURVEY and not survey.leave
        step_begin = (run and state == STEP and not measuring and settled and step_ready and index != HOP_GROUPS
                      and coarse not in (0, 127))
        survey_abort = run and state == GAIN and measuring and gain.read and saturated and surveying

        # sequencer registers
        state_before, measuring_before, coarse_before = state, measuring, coarse
        flags = self.flag_bits
        tail, hold_code = self.tail, self.hold_code
        counting, tdc_mode = self.counting, self.tdc_mode
        if not run:
            self.rail_run = 0
            state, timer, measuring, tail, hold_code, tdc_mode, counting = IDLE, 0, False, False, MID_SCALE, 0, False
            if idle:
                coarse, flags = registers[COARSE_PRESET], 0
        else:
            if rail_end and (update or move):
                flags |= 1 << 4
            if state == ACQUIRE and not rail_hop and self.fine in (0, 511):
                self.rail_run = min(self.rail_run + 1, RAIL_CYCLES - 1)
            else:
                self.rail_run = 0
            if state == IDLE:
                timer = 0
                if preset_start:
                    coarse = registers[COARSE_PRESET]
                    state = TRACK if track_start else ACQUIRE
                else:
                    coarse = 64
                    self.gain_done = self.step_done = self.table_measured = False
                    self.attempts = 0
                    state = START
            elif state == START:
                if timer == START_CYCLES - 1:
                    state, coarse, counting, timer, index = BAND, 64, True, 0, 0
                else:
                    timer += 1
            elif state == BAND:
                timer += 1
                if self.timer == WINDOW_CLOSE:
                    counting = False
                if self.timer == WINDOW_READ:
                    if band_search.again:
                        coarse, counting, timer, index = band_search.coarse_next, True, 0, index + 1
                    elif band_search.fail:
                        flags |= 1 << 0
                        state = PARK
                    elif band_search.above:
                        coarse, counting, timer, index = band_search.coarse_next, True, 0, BAND_LAST
                    else:
                        coarse = band_search.coarse_next
                        state, hold_code, tdc_mode, timer, tail = PERIOD, band_search.detune_code, 1, 0, False
            elif state == PERIOD:
                if tail:
                    timer += 1
                    if self.timer == 1:
                        state, timer = ACQUIRE, 0
                else:
                    timer += 1
                    if self.timer >= SNAPSHOT_FIRST:
                        if period.intervals_done:
                            tail, timer, tdc_mode, hold_code = True, 0, 0, MID_SCALE
                        elif self.timer == SNAPSHOT_LAST:
                            flags |= 1 << 1
                            state, tdc_mode, hold_code = PARK, 0, MID_SCALE
            elif state == ACQUIRE:
                if settled:
                    timer, index, measuring = 0, 0, False
                    if preset_start or (self.gain_done and self.step_done):
                        state, self.attempts = TRACK, 0
                    elif not self.gain_done:
                        state = GAIN
                    else:
                        state = STEP
                elif rail_hop:
                    coarse = coarse - 1 if self.fine == 511 else coarse + 1
                    timer = 0
                elif not preset_start and timer == ACQUIRE_CYCLES:
                    timer = 0
                    state, hold_code, flags = self._restart(state, hold_code, flags)
                else:
                    timer = (timer + 1) & 0x1FF
            elif state == GAIN:
                if measuring:
                    timer += 1
                    if gain.read and saturated and self.surveying:
                        self.surveying = False
                        state, measuring, timer = SURVEY, False, 0
                    elif gain.read and saturated:
                        flags |= 1 << 2
                        state, measuring, hold_code = PARK, False, MID_SCALE
                    elif self.timer == 2 * walk + 2:
                        measuring, timer, index = False, 0, index + 1
                elif relocked:
                    timer = 0
                    if index != gain.pairs_last:
                        measuring, hold_code = True, gain.centre
                    elif gain.gain_fail:
                        flags |= 1 << 2
                        state, hold_code = PARK, MID_SCALE
                    elif self.surveying:
                        self.surveying, state = False, SURVEY
                    else:
                        self.gain_done = self.table_measured = True
                        state, index = STEP, 0
                elif timer == RELOCK_CYCLES:
                    timer = 0
                    state, hold_code, flags = self._restart(state, hold_code, flags)
                else:
                    timer += 1
            elif state == STEP:
                if measuring:
                    timer += 1
                    t = self.timer
                    if steps.hop:
                        coarse = steps.hop_coarse
                    elif steps.read:
                        coarse = steps.base
                        if t == NULL_END and steps.null_large:
                            hold_code = steps.null_code
                        if saturated:
                            flags |= 1 << 3
                            state, measuring, hold_code = PARK, False, MID_SCALE
                        elif t == HOP_CYCLES:
                            measuring, timer, index = False, 0, index + 1
                elif settled and step_ready:
                    timer = 0
                    if index != HOP_GROUPS:
                        if coarse in (0, 127):
                            flags |= 1 << 3
                            state, hold_code = PARK, MID_SCALE
                        else:
                            measuring, hold_code = True, steps.dither_code
                    else:
                        self.step_done = True
                        state = SURVEY
                elif timer == RELOCK_CYCLES:
                    timer = 0
                    state, hold_code, flags = self._restart(state, hold_code, flags)
                else:
                    timer += 1
            elif state == TRACK:
                if fault:
                    state, timer = ACQUIRE, 0
                elif handover:
                    coarse = coarse + 1 if tracking.handover_up else coarse - 1
            elif state == SURVEY:
                if survey_hold:
                    pass
                elif survey.leave and steps.step_fail:
                    flags |= 1 << 3
                    state, hold_code = PARK, MID_SCALE
                elif survey.leave:
                    if survey.surveyed_up:
                        coarse -= 1
                    elif survey.surveyed_down:
                        coarse += 1
                    state, self.attempts = TRACK, 0
                else:
                    coarse = (coarse + (1 if survey.survey_up else -1)) & 0x7F
                    self.surveying, state, index, timer, measuring = True, GAIN, 0, 0, False
            elif state != PARK:
                state = IDLE

        # sequencer parts' registers
        band_search.edge(band_begin, band_read)
        period.edge(period_clear, period_take)
        gain.edge(acquired, gain_clear_totals, run and state_before == GAIN, measuring_before, saturated)
        steps.edge(acquired or (gain_ends and not surveying), run and state_before == STEP, measuring_before,
                   step_begin, coarse_before, step_check, step_grant, self.engine, per_tap, fine_segment, table,
                   taps, ratio20)
        survey.edge(run, step_check, gain_ends and not surveying, gain_ends and surveying, survey_abort,
                    fine_segment, integral_code, survey_grant, self.engine, table)
        tracking.edge(run, state_before == TRACK, state_before == ACQUIRE, fault, table,
                      (state_before == STEP and steps_enable) or (run and state_before == IDLE and preset_start),
                      step_up, step_down, yield_engine)
        written = [gains_enable or (segment_enable and fine_segment == k) or
                   (survey.table_write is not None and survey.table_write[0] == k) for k in range(4)]
        reciprocals.edge(taps, table, taps_enable, written, reciprocal_grant, self.engine)
        request = reciprocals.request or steps.request or survey.request or tracking.request
        self.engine.edge(**request)

        # filter registers
        if load:
            self.fine, self.integral = load_code, load_code << 16
        elif open_loop:
            self.fine = open_code
        elif update or move:
            self.fine, self.integral = fine_next, integral_next

        # lock detector registers
        if update or move:
            self.within_run, self.beyond_run, self.saturate_run = within_next, beyond_next, saturate_next
            if not self.lock and track and within_next == LOCK_CYCLES:
                self.lock = True
            elif self.lock and fault:
                self.lock = False
        else:
            self.within_run = self.beyond_run = self.saturate_run = 0
            self.lock = False

        self.proportional_gain, self.integral_gain = proportional_gain, integral_gain

        # measured values
        if taps_enable:
            registers[TAPS_PER_PERIOD] = period.taps_result
        if gains_enable:
            for s in range(4):
                registers[FINE_GAIN0 + s] = gains_result
        if segment_enable:
            registers[FINE_GAIN0 + fine_segment] = gains_result
        if survey.table_write is not None:
            table_segment, table_value = survey.table_write
            registers[FINE_GAIN0 + table_segment] = table_value
        if steps_enable:
            registers[STEP_UP], registers[STEP_DOWN] = step_up_result, step_down_result

        self.saturated_status = saturated and (update or move)
        self.phase_error_status = wrap((phase_error + 128) >> 8, 16)
        self.count_status = count
        if counting and not self.counting:
            self.band_count = 0
        self.state, self.timer, self.index, self.coarse = state, timer, index, coarse
        self.measuring, self.tail, self.hold_code = measuring, tail, hold_code
        self.counting, self.tdc_mode, self.flag_bits = counting, tdc_mode, flags
