import bisect
import json
from pathlib import Path

import numpy as np
from numba import njit

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
COARSE_CODES = 128
FINE_CODES = 512
TAPS = 64
RATIOS = (16, 20)
FDIV_HIGH_CYCLES = 8      # div45 holds fdiv high for two ck4 cycles at either ratio


class TablesError(ValueError):
    pass


class PlantError(ValueError):
    pass


def _waveform(name, pair):
    """(time, fraction) of a normalised step response, checked, with its lag integral."""
    try:
        time, fraction = (np.asarray(part, float) for part in pair)
    except (TypeError, ValueError):
        raise TablesError(f"{name} is not a (time, fraction) pair") from None
    if time.ndim != 1 or time.shape != fraction.shape or time.size < 2:
        raise TablesError(f"{name}: time and fraction must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(fraction))):
        raise TablesError(f"{name} holds a value that is not finite")
    if time[0] != 0 or np.any(np.diff(time) <= 0):
        raise TablesError(f"{name}: time must start at 0 and rise")
    if abs(fraction[0]) > 0.05 or abs(fraction[-1] - 1) > 0.05:
        raise TablesError(f"{name} runs from {fraction[0]:.3f} to {fraction[-1]:.3f}, not from 0 to 1")
    lag = np.concatenate([[0.0], np.cumsum(0.5 * (2 - fraction[1:] - fraction[:-1]) * np.diff(time))])
    return time, fraction, lag


class Tables:
    """One corner's oscillator, DAC and TDC data as the model uses them.

    frequency holds ckv in Hz for every coarse and fine code at each of the temperatures."""

    def __init__(self, corner, temperatures, frequency, tap_s, ckr_delay_s, fine_settling, coarse_settling,
                 span_taps=TAPS, zero_s=0.0, sign_taps=0.0, ckv_duty=0.5, ckr_disturbance=None, taps=None,
                 source=None):
        self.corner = str(corner)
        self.temperatures = np.asarray(temperatures, float)
        self.band = np.asarray(frequency, float)
        self.tap_s = float(tap_s)
        self.ckr_delay_s = float(ckr_delay_s)
        self.span_taps = int(span_taps)
        self.zero_s = float(zero_s)
        self.sign_taps = float(sign_taps)
        self.ckv_duty = float(ckv_duty)
        self.source = source or {}
        self.taps = np.full(self.temperatures.shape, self.tap_s) if taps is None else np.asarray(taps, float)

        count = self.temperatures.size
        if self.temperatures.ndim != 1 or count < 1 or np.any(np.diff(self.temperatures) <= 0):
            raise TablesError("temperatures must be a rising list")
        self._temperature_list = [float(value) for value in self.temperatures]
        if self.band.shape != (count, COARSE_CODES, FINE_CODES):
            raise TablesError(f"frequency has shape {self.band.shape}, wanted {(count, COARSE_CODES, FINE_CODES)}")
        if not np.all(np.isfinite(self.band)) or np.any(self.band <= 0):
            raise TablesError("frequency holds a value that is not finite and positive")
        if np.any(self.band[:, :, 0] <= self.band[:, :, -1]):
            raise TablesError("a band does not fall from fine code 0 to 511")
        if self.taps.shape != self.temperatures.shape:
            raise TablesError("taps must hold one tap for each temperature")
        if not np.all((self.taps >= 5e-12) & (self.taps <= 100e-12)) or not 5e-12 <= self.tap_s <= 100e-12:
            raise TablesError(f"tap {self.tap_s * 1e12:.1f} ps or a tap over temperature is not a TDC tap")
        if self.span_taps != TAPS:
            raise TablesError(f"the line has {self.span_taps} taps, the logic reads {TAPS}")
        if not TAPS / 2 * self.taps.max() < self.ckr_delay_s < PERIOD / 2:
            raise TablesError(f"ckr delay {self.ckr_delay_s * 1e9:.2f} ns does not clear half the line")
        if not 0.2 < self.ckv_duty < 0.8 or not np.isfinite(self.zero_s + self.sign_taps):
            raise TablesError("ckv duty, zero or sign offset out of range")
        if abs(self.zero_s) > PERIOD / 4 or abs(self.sign_taps) > TAPS / 2:
            raise TablesError("zero or sign offset out of range")

        self.fine_settling = _waveform("fine_settling", fine_settling)[:2]
        self.coarse_settling = _waveform("coarse_settling", coarse_settling)[:2]
        if ckr_disturbance is None:
            ckr_disturbance = (np.array([0.0, PERIOD]), np.zeros(2))
        time, deviation = (np.asarray(part, float) for part in ckr_disturbance)
        if time.ndim != 1 or time.shape != deviation.shape or time.size < 2 or np.any(np.diff(time) <= 0):
            raise TablesError("ckr_disturbance must be rising times and equal deviations")
        if time[0] != 0 or abs(time[-1] - PERIOD) > 1e-12:
            raise TablesError("ckr_disturbance must cover one reference period from the fref edge")
        if not np.all(np.isfinite(deviation)) or np.max(np.abs(deviation)) > 0.05:
            raise TablesError("ckr_disturbance holds a deviation that is not finite or beyond 5 %")
        self.ckr_disturbance = (time, deviation)

    # LOOK-UPS
    def frequency(self, coarse, fine, temperature):
        """ckv in Hz, linear in temperature between the tables' temperatures."""
        coarse = np.asarray(coarse)
        fine = np.asarray(fine)
        if np.any((coarse < 0) | (coarse >= COARSE_CODES)) or np.any((fine < 0) | (fine >= FINE_CODES)):
            raise PlantError(f"code outside the DACs (coarse {coarse}, fine {fine})")
        low, weight = self._temperature_index(temperature)
        value = self.band[low][coarse, fine]
        if weight:
            value = (1 - weight) * value + weight * self.band[low + 1][coarse, fine]
        return value

    def tap_at(self, temperature):
        low, weight = self._temperature_index(temperature)
        if not weight:
            return float(self.taps[low])
        return float((1 - weight) * self.taps[low] + weight * self.taps[low + 1])

    def _temperature_index(self, temperature):
        # Plain floats and bisect, because the ramps call this twice a reference cycle.
        temperatures = self._temperature_list
        temperature = float(temperature)
        if not temperatures[0] - 1e-9 <= temperature <= temperatures[-1] + 1e-9:
            raise PlantError(f"{temperature} C lies outside the tables' {temperatures[0]} to {temperatures[-1]} C")
        if len(temperatures) == 1:
            return 0, 0.0
        low = min(max(bisect.bisect_left(temperatures, temperature) - 1, 0), len(temperatures) - 2)
        weight = (temperature - temperatures[low]) / (temperatures[low + 1] - temperatures[low])
        return low, min(max(weight, 0.0), 1.0)

    def fine_gain(self, coarse, fine, temperature, ratio, span=8):
        """Local fine gain g in taps a code a reference cycle, from the slope over fine +- span."""
        low, high = max(fine - span, 0), min(fine + span, FINE_CODES - 1)
        f_low, f_high, f_mid = (self.frequency(coarse, code, temperature) for code in (low, high, fine))
        return ratio * (f_low - f_high) / (high - low) / f_mid ** 2 / self.tap_at(temperature)

    def shifted(self, factor):
        """The same corner with every frequency times factor."""
        return Tables(self.corner, self.temperatures, self.band * factor, self.tap_s, self.ckr_delay_s,
                      self.fine_settling, self.coarse_settling, self.span_taps, self.zero_s, self.sign_taps,
                      self.ckv_duty, self.ckr_disturbance, self.taps, self.source)

    # FILES
    def save(self, path):
        np.savez_compressed(path, corner=self.corner, temperatures=self.temperatures, frequency=self.band,
                            scalars=np.array([self.tap_s, self.ckr_delay_s, self.span_taps, self.zero_s,
                                              self.sign_taps, self.ckv_duty]),
                            fine_time=self.fine_settling[0], fine_fraction=self.fine_settling[1],
                            coarse_time=self.coarse_settling[0], coarse_fraction=self.coarse_settling[1],
                            disturbance_time=self.ckr_disturbance[0], disturbance=self.ckr_disturbance[1],
                            taps=self.taps, source=json.dumps(self.source))

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TablesError(f"no tables at {path}")
        try:
            data = np.load(path, allow_pickle=False)
            tap, ckr, span, zero, sign, duty = data["scalars"]
            return cls(str(data["corner"]), data["temperatures"], data["frequency"], tap, ckr,
                       (data["fine_time"], data["fine_fraction"]), (data["coarse_time"], data["coarse_fraction"]),
                       int(span), zero, sign, duty, (data["disturbance_time"], data["disturbance"]),
                       data["taps"], json.loads(str(data["source"])))
        except (KeyError, ValueError, OSError) as error:
            if isinstance(error, TablesError):
                raise
            raise TablesError(f"{path}: {error}") from None

    # SYNTHETIC CORNER
    @classmethod
    def synthetic(cls, target_hz=1.0e9, shift=1.0, step_share=0.4, gain_ratio=1.0, tap_s=26e-12, span_taps=TAPS,
                  fine_range=0.045, target_offset=0.3, temperature_coefficient=-1.8e-3, ckr_delay_s=3.2e-9,
                  fine_tau_s=0.3e-9, coarse_tau_s=1.6e-9, corner="synthetic"):
        """Tables from a closed-form law, for tests and the logic bench.

        Band 64 at fine code 256 and 27 C lies at target_hz * shift * (1 + target_offset * band step), and
        each band is a step_share of the fine range above the one below. The period rises with the fine code
        so that the local fine gain in taps falls by exactly gain_ratio from code 64 to code 448."""
        if not (0 < step_share and 0 < fine_range < 0.5 and gain_ratio > 0 and shift > 0):
            raise TablesError("synthetic knobs out of range")
        step = step_share * fine_range
        codes = np.arange(FINE_CODES, dtype=float)
        decay = np.log(gain_ratio) / 384
        if decay:
            law = (1 - np.exp(-decay * codes)) / (1 - np.exp(-decay * (FINE_CODES - 1)))
        else:
            law = codes / (FINE_CODES - 1)
        fine_factor = 1 / (1 + fine_range * (law - 0.5))
        mid_factor = fine_factor[256]
        bands = np.exp(step * (np.arange(COARSE_CODES) - 64))
        centre = target_hz * shift * (1 + target_offset * step) / mid_factor
        temperatures = np.array([-40.0, 27.0, 125.0])
        frequency = np.array([centre * (1 + temperature_coefficient * (t - 27)) * np.outer(bands, fine_factor)
                              for t in temperatures])
        time = np.linspace(0, 12e-9, 241)
        return cls(corner, temperatures, frequency, tap_s, ckr_delay_s,
                   (time, 1 - np.exp(-time / fine_tau_s)), (time, 1 - np.exp(-time / coarse_tau_s)),
                   span_taps=span_taps, source={"synthetic": dict(target_hz=target_hz, shift=shift,
                                                                  step_share=step_share, gain_ratio=gain_ratio)})


# PHASE WITHIN A PERIOD
@njit(cache=False)
def _lag(time, table_time, table_lag):
    if time >= table_time[-1]:
        return table_lag[-1]
    return np.interp(time, table_time, table_lag)


@njit(cache=False)
def _periodic(time, table_time, table_value):
    """Integral of a waveform that repeats every table period, from the table's start."""
    period = table_time[-1]
    turns = np.floor(time / period)
    return turns * table_value[-1] + np.interp(time - turns * period, table_time, table_value)


@njit(cache=False)
def _phase(offsets, phase, frequency, changes, coarse_time, coarse_lag, fine_time, fine_lag, disturbance_time,
           disturbance_phase, disturbance_start, disturbed):
    """ckv phase in cycles at offsets (s) after the period's ckr edge.

    Each code change, made changes[j, 0] before that edge, still lags its final frequency by its coarse and
    fine steps (changes[j, 1:]) times the lag integral of the settling waveform."""
    result = np.empty(offsets.size)
    for k in range(offsets.size):
        value = phase + frequency * offsets[k]
        for j in range(changes.shape[0]):
            age = changes[j, 0]
            later = age + offsets[k]
            value -= changes[j, 1] * (_lag(later, coarse_time, coarse_lag) - _lag(age, coarse_time, coarse_lag))
            value -= changes[j, 2] * (_lag(later, fine_time, fine_lag) - _lag(age, fine_time, fine_lag))
        if disturbed:
            value += frequency * (_periodic(disturbance_start + offsets[k], disturbance_time, disturbance_phase)
                                  - _periodic(disturbance_start, disturbance_time, disturbance_phase))
        result[k] = value
    return result


class Plant:
    """The analog loop seen by the logic, advanced from one ckr edge to the next."""

    def __init__(self, tables, ratio, temperature=27.0, phase_s=0.0, seed=0, jitter_s=0.0):
        if not isinstance(tables, Tables):
            raise PlantError("tables must be a Tables")
        if ratio not in RATIOS:
            raise PlantError(f"ratio {ratio} is neither 16 nor 20")
        if not np.isfinite(phase_s) or jitter_s < 0:
            raise PlantError("phase_s must be finite and jitter_s not negative")
        self.tables = tables
        self.ratio = int(ratio)
        self.temperature = temperature
        self.fref_offset = PERIOD - tables.ckr_delay_s
        self.scale = 1.0
        self.jitter_s = float(jitter_s)
        self.random = np.random.default_rng(seed)
        self.start_s = float(phase_s)

        coarse_time, coarse_fraction = tables.coarse_settling
        fine_time, fine_fraction = tables.fine_settling
        self._coarse = (coarse_time, _waveform("coarse", tables.coarse_settling)[2])
        self._fine = (fine_time, _waveform("fine", tables.fine_settling)[2])
        self._memory = max(coarse_time[-1], fine_time[-1])
        time, deviation = tables.ckr_disturbance
        lag = np.concatenate([[0.0], np.cumsum(0.5 * (deviation[1:] + deviation[:-1]) * np.diff(time))])
        self._disturbance = (time, lag, tables.ckr_delay_s, bool(np.any(deviation)))

        self.codes = None
        self.phase = 0.0           # ckv cycles at the current ckr edge, kept below the ratio
        self.changes = []          # [age at this edge, coarse step Hz, fine step Hz]
        self.cycles = 0
        self.phase_error_s = 0.0
        self.frequency_hz = 0.0
        self._last = None

    @property
    def temperature(self):
        return self._temperature

    @temperature.setter
    def temperature(self, value):
        self._index = self.tables._temperature_index(float(value))
        self._temperature = float(value)
        tables = self.tables
        tap = tables.tap_at(self._temperature)
        if tap != getattr(self, "tap_s", None):
            self.tap_s = tap
            fref = PERIOD - tables.ckr_delay_s
            samples = fref - tables.zero_s + (TAPS / 2 - 0.5 - np.arange(TAPS)) * tap
            marks = [fref - PERIOD / 2, fref - tables.zero_s - tables.sign_taps * tap, fref - tables.zero_s, PERIOD]
            self.points = np.concatenate([samples, marks])

    def _settled(self, coarse, fine):
        low, weight = self._index
        band = self.tables.band
        value = band[low, coarse, fine]
        if weight:
            value += weight * (band[low + 1, coarse, fine] - value)
        return float(value) * self.scale

    def jump(self, seconds):
        """Move the oscillator so that fdiv comes seconds earlier."""
        self.phase += seconds * self._settled(*self.codes) if self.codes else 0.0
        if self.codes is None:
            self.start_s += seconds

    def cycle(self, coarse, fine, tdc_mode, noise_s=0.0):
        coarse, fine, tdc_mode = int(coarse), int(fine), int(tdc_mode)
        if not (0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES and tdc_mode in (0, 1)):
            raise PlantError(f"codes out of range: coarse {coarse}, fine {fine}, mode {tdc_mode}")
        final = self._settled(coarse, fine)

        # CODE CHANGE AT CKR
        if self.codes is None:
            edge = self.fref_offset - self.tables.zero_s - self.start_s
            self.phase = (-final * edge) % self.ratio
        elif (coarse, fine) != self.codes:
            old_coarse, old_fine = self.codes
            middle = self._settled(old_coarse, fine)
            self.changes.append([0.0, final - middle, middle - self._settled(old_coarse, old_fine)])
        self.codes = (coarse, fine)
        if noise_s:
            self.phase += noise_s * final
        if self.jitter_s:
            self.phase += self.random.normal(0.0, self.jitter_s) * final

        # PHASE OVER THE PERIOD
        changes = np.array(self.changes, float).reshape(-1, 3)
        arguments = (self.phase, final, changes, *self._coarse, *self._fine, *self._disturbance)
        phase = _phase(self.points, *arguments)
        self._last = arguments
        samples, start, boundary, zero, end = phase[:TAPS], phase[TAPS], phase[TAPS + 1], phase[TAPS + 2], phase[-1]

        # TDC
        if tdc_mode == 0:
            q = (np.mod(samples, self.ratio) < FDIV_HIGH_CYCLES).astype(np.uint8)
        else:
            q = (np.mod(samples, 1.0) < self.tables.ckv_duty).astype(np.uint8)
        dn = int(np.floor(boundary / self.ratio) > np.floor(start / self.ratio))
        nearest = np.round(zero / self.ratio) * self.ratio
        self.phase_error_s = float((zero - nearest) / final)
        self.frequency_hz = final
        ck4 = int(np.floor(end / 4) - np.floor(self.phase / 4))

        # NEXT EDGE
        self.phase = float(np.mod(end, self.ratio))
        self.changes = [[age + PERIOD, c, f] for age, c, f in self.changes if age + PERIOD < self._memory]
        self.cycles += 1
        word = int.from_bytes(np.packbits(q, bitorder="little").tobytes(), "little")
        return dict(q=q, q_word=word, up=1 - dn, dn=dn, ck4_edges=ck4, error_s=self.phase_error_s,
                     frequency_hz=final)

    def phase_within(self, times_s):
        """ckv phase in cycles at times from the fref edge of the last period, counted from its ckr edge."""
        if self._last is None:
            raise PlantError("no period simulated yet")
        offsets = np.asarray(times_s, float) + self.fref_offset
        if np.any(offsets < 0) or np.any(offsets > PERIOD):
            raise PlantError("times must lie within the period, between its two ckr edges")
        return _phase(np.atleast_1d(offsets), *self._last)
