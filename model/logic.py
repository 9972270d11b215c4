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
ACQUIRE = 4
TRACK = 7

STATE_NAMES = {IDLE: "idle", ACQUIRE: "acquire", TRACK: "track"}
FLAG_NAMES = ("band", "period", "fine_gain", "step", "rail")

# RESET VALUES
RESET = {
    CTRL: RATIO20 | TRACKER,
    COARSE_PRESET: 64,
    FINE_PRESET: 256,
    TAPS_PER_PERIOD: 640,
    FINE_GAIN0: 5120, FINE_GAIN0 + 1: 5120, FINE_GAIN0 + 2: 5120, FINE_GAIN0 + 3: 5120,
    STEP_UP: 3200,
    STEP_DOWN: 3200,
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
    The gain reciprocals need 26 steps after the fine-gain writes, so those are written first."""
    writes = [(FINE_GAIN0 + s, value) for s, value in enumerate(presets.get("fine_gain", []))]
    writes += [(address, presets[name]) for name, address in PRESET_NAMES.items() if name in presets]
    control = PRESET_START | (RATIO20 if ratio20 else 0) | (TRACKER if tracker else 0) | \
        (TRACK_START if track_start else 0)
    writes.append((CTRL, control))
    writes += [(CTRL, control)] * (30 - len(writes))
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


class Reciprocal:
    """Serial divider: 2^log2 / max(value, minimum), DIVIDEND_LOG2 + 2 edges after a change."""

    def __init__(self, log2, minimum, reset):
        self.log2 = log2
        self.minimum = minimum
        self.divisor = reset
        self.busy = False
        self.index = 0
        self.value = (1 << log2) // reset

    def edge(self, value):
        target = max(value, self.minimum)
        if not self.busy:
            if target != self.divisor:
                self.divisor, self.index, self.busy = target, self.log2, True
        elif self.index == 0:
            self.busy = False
            self.value = (1 << self.log2) // self.divisor
        else:
            self.index -= 1


class Logic:
    def __init__(self, ratio20=True):
        self.registers = dict(RESET)
        if not ratio20:
            self.registers[CTRL] &= ~RATIO20
        self.period_inverse = Reciprocal(20, 256, 640)
        self.gain_inverse = [Reciprocal(24, 1024, 5120) for _ in range(4)]

        self.state = IDLE
        self.coarse = 64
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
        self.band_count = 0
        self.flag_bits = 0
        self.tdc_mode = 0
        self.counting = False

        # The first edge after reset evaluates the reset sample (zero error).
        self._edge((1 << 32) - 1, 0, 0, 0)

    # REGISTER ACCESS
    def write(self, address, value):
        if address in self.registers:
            width = WIDTHS.get(address, 16)
            self.registers[address] = value & ((1 << width) - 1)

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

    # READ-ONLY HELPERS
    def gains(self):
        """Per segment (kp, ki) in fine codes per tap of the gear in use, as the hardware realises them."""
        proportional, integral = self._gear_words()
        return [(scaled(inverse.value, proportional) / 65536, scaled(inverse.value, integral) / 65536)
                for inverse in self.gain_inverse]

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

    # ONE CKR EDGE
    def step(self, q, up, dn, ck4_count=0):
        if not isinstance(q, int):
            q = sum(int(bit) << k for k, bit in enumerate(q))
        self._edge(q, int(bool(up)), int(bool(dn)), ck4_count)
        return self

    def _edge(self, q, up, dn, ck4_count):
        registers = self.registers
        run = self._control(RUN)
        lock_threshold = registers[LOCK_THRESHOLDS] & 0xFF
        loss_threshold = registers[LOCK_THRESHOLDS] >> 8

        # decode and normalise
        count, tap_error, saturated = decode(q, up, dn)
        phase_error = tap_error * self.period_inverse.value

        # sequence
        idle = self.state == IDLE
        start = idle and run
        update = run and (start or self.state in (ACQUIRE, TRACK))
        load = idle and not run
        load_code = registers[FINE_PRESET]

        # lock detector
        rail_end = (self.fine == 0 and self.coarse == 127) or (self.fine == 511 and self.coarse == 0)
        bad_sample = saturated or rail_end
        magnitude = abs(phase_error)
        within = not bad_sample and magnitude < lock_threshold << 8
        beyond = magnitude > loss_threshold << 8
        within_next = 0 if not within else min(self.within_run + 1, LOCK_CYCLES)
        beyond_next = 0 if not beyond else min(self.beyond_run + 1, LOSS_CYCLES)
        saturate_next = 0 if not bad_sample else min(self.saturate_run + 1, SATURATE_CYCLES)
        settled = update and within_next >= SETTLE_CYCLES
        fault = update and (beyond_next == LOSS_CYCLES or saturate_next == SATURATE_CYCLES)

        # filter
        base = load_code << 16 if start else self.integral
        integral_sum = base + tap_error * self.integral_gain
        fine_sum = integral_sum + tap_error * self.proportional_gain + (1 << 15)
        integral_next = clamp(integral_sum, 0, INTEGRAL_MAX)
        fine_next = 0 if fine_sum < 0 else 511 if fine_sum >> 25 else (fine_sum >> 16) & 511

        proportional_word, integral_word = self._gear_words()
        per_tap = self.gain_inverse[segment(self.fine)].value
        proportional_gain = scaled(per_tap, proportional_word)
        integral_gain = scaled(per_tap, integral_word)

        # registered updates
        if not run:
            state = IDLE
        elif self.state == IDLE:
            state = TRACK if self._control(PRESET_START) and self._control(TRACK_START) else ACQUIRE
        elif self.state == ACQUIRE:
            state = TRACK if settled else ACQUIRE
        elif self.state == TRACK:
            state = ACQUIRE if fault else TRACK
        else:
            state = IDLE

        if load or start:
            self.coarse = registers[COARSE_PRESET]
        if load:
            self.fine, self.integral = load_code, load_code << 16
        elif update:
            self.fine, self.integral = fine_next, integral_next

        if update:
            self.within_run, self.beyond_run, self.saturate_run = within_next, beyond_next, saturate_next
            if not self.lock and self.track and within_next == LOCK_CYCLES:
                self.lock = True
            elif self.lock and fault:
                self.lock = False
        else:
            self.within_run = self.beyond_run = self.saturate_run = 0
            self.lock = False

        self.proportional_gain, self.integral_gain = proportional_gain, integral_gain
        self.period_inverse.edge(registers[TAPS_PER_PERIOD])
        for s, inverse in enumerate(self.gain_inverse):
            inverse.edge(registers[FINE_GAIN0 + s])

        self.saturated_status = saturated and update
        self.phase_error_status = wrap((phase_error + 128) >> 8, 16)
        self.count_status = count
        self.state = state
