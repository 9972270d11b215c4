"""Generates the reset gains of rtl/baftune_registers.sv: `python3 -m model.gains` prints them.

The filter turns the tap error into fine codes through the local fine gain g (taps per code per cycle), so these
are the normalised loop gains kp*g and ki*g, designed on the sampled loop with its one cycle of latency.
"""

import numpy as np
import control
from scipy import optimize

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ

TRACK_BANDWIDTH_HZ = 1.5e6
ACQUIRE_BANDWIDTH_HZ = 3.0e6
DAMPING = 1.25          # keeps 1.2 with a fine gain estimated 5 % high

MANTISSA_BITS = 8
SHIFT_MAX = 31


def open_loop(kp, ki):
    """Filter, one cycle of latency and the oscillator's phase as an accumulator."""
    z = control.tf([1, 0], [1], PERIOD)
    pi_filter = kp + ki * z / (z - 1)
    return pi_filter / (z * (z - 1))


def response(kp, ki, points=4000):
    """Closed-loop jitter transfer magnitude in dB on a log grid up to just below Nyquist."""
    closed = control.feedback(open_loop(kp, ki), 1)
    frequency = np.logspace(4, np.log10(0.499 * REFERENCE_HZ), points)
    magnitude = np.abs(closed(np.exp(2j * np.pi * frequency * PERIOD)))
    return frequency, 20 * np.log10(magnitude), closed


def figures(kp, ki):
    """-3 dB bandwidth (Hz), peaking (dB), damping and pole radius of the sampled loop."""
    frequency, magnitude, closed = response(kp, ki)
    below = np.flatnonzero(magnitude < -3)
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed loop has no -3 dB point on the grid")
    k = below[0]
    bandwidth = np.exp(np.interp(-3, [magnitude[k], magnitude[k - 1]],
                                 [np.log(frequency[k]), np.log(frequency[k - 1])]))
    radius = float(np.max(np.abs(control.poles(closed))))
    return dict(bandwidth=float(bandwidth), peaking=float(max(magnitude.max(), 0.0)),
                damping=kp / (2 * np.sqrt(ki)), radius=radius)


def design(bandwidth, damping=DAMPING):
    """Normalised (kp, ki) that give the bandwidth at the damping kp / (2 sqrt(ki))."""
    def miss(kp):
        return figures(kp, (kp / (2 * damping)) ** 2)["bandwidth"] - bandwidth
    kp = optimize.brentq(miss, 0.01, 1.0, xtol=1e-7)
    return kp, (kp / (2 * damping)) ** 2


def quantise(value):
    """Mantissa and shift, value = mantissa * 2**-shift, mantissa in the top half of its range."""
    shift = int(np.floor(MANTISSA_BITS - np.log2(value)))
    mantissa = int(round(value * 2.0 ** shift))
    if mantissa == 1 << MANTISSA_BITS:
        mantissa, shift = mantissa >> 1, shift - 1
    if not (0 <= shift <= SHIFT_MAX):
        raise ValueError(f"gain {value} out of range")
    return mantissa, shift


def register(mantissa, shift):
    """Register word: [7:0] mantissa, [12:8] shift."""
    return (shift << 8) | mantissa


def realised(word):
    return (word & 0xFF) * 2.0 ** -((word >> 8) & 0x1F)


def gear_words():
    """Register words of both gears: dict name -> word."""
    words = {}
    for gear, bandwidth in (("track", TRACK_BANDWIDTH_HZ), ("acquire", ACQUIRE_BANDWIDTH_HZ)):
        kp, ki = design(bandwidth)
        words[f"{gear}_proportional"] = register(*quantise(kp))
        words[f"{gear}_integral"] = register(*quantise(ki))
    return words


def main():
    words = gear_words()
    for gear in ("track", "acquire"):
        kp = realised(words[f"{gear}_proportional"])
        ki = realised(words[f"{gear}_integral"])
        result = figures(kp, ki)
        print(f"{gear}_proportional = 0x{words[f'{gear}_proportional']:04X}")
        print(f"{gear}_integral = 0x{words[f'{gear}_integral']:04X}")
        print(f"{gear}_kp = {kp:.6f}")
        print(f"{gear}_ki = {ki:.7f}")
        print(f"{gear}_bandwidth_mhz = {result['bandwidth'] / 1e6:.4f}")
        print(f"{gear}_peaking_db = {result['peaking']:.3f}")
        print(f"{gear}_damping = {result['damping']:.3f}")
        for error in (0.95, 1.05):
            spread = figures(kp * error, ki * error)
            print(f"{gear}_bandwidth_mhz_gain_{error:.2f} = {spread['bandwidth'] / 1e6:.4f}")


if __name__ == "__main__":
    main()
