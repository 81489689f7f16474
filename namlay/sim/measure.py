"""Filter figures from sampled responses, shared by the study and the signoff benches."""

import math
from dataclasses import dataclass

import numpy as np

from namlay.errors import NamlayError

FLOOR = 1e-12
FLOOR_DB = 20 * math.log10(FLOOR)
EDGE_DB = 3.0
BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0

# Above this many degrees between neighbouring samples the unwrapped phase can no longer be
# trusted, because a step past 180 degrees unwraps the wrong way.
PHASE_STEP_LIMIT = math.pi / 2


@dataclass(frozen=True)
class Passband:
    """Frequencies in Hz, levels in dB of S21.

    A split passband has more than one peak within 3 dB of the highest one. Its gain is then the
    dip between the outermost two and its edges lie outside them. spur_db is None when no local
    peak lies outside the band. A dead output (no sample 3 dB above the -240 dB floor) gives
    gain_db = peak_db at the floor and None for every frequency. Peaks and the dip are sample
    values, not fitted, so the sweep step sets their accuracy.
    """
    f0_hz: float | None
    gain_db: float
    bw_hz: float | None
    low_edge_hz: float | None
    high_edge_hz: float | None
    peak_db: float
    peak_hz: float | None
    ripple_db: float
    spur_db: float | None
    split: bool

    @property
    def dead(self):
        return self.f0_hz is None


# input checks

def _array(values, name, allow_complex=False):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise NamlayError(f"{name} is not an array of numbers ({error})") from None
    kinds = "iufc" if allow_complex else "iuf"
    if array.dtype.kind not in kinds:
        raise NamlayError(f"{name} holds {array.dtype} values, not numbers")
    if array.ndim != 1:
        raise NamlayError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < 3:
        raise NamlayError(f"{name} has {array.size} points, at least 3 are needed")
    if not np.all(np.isfinite(array)):
        raise NamlayError(f"{name} has {np.count_nonzero(~np.isfinite(array))} non-finite values")
    return array


def _axis(values, name):
    axis = _array(values, name).astype(float)
    steps = np.diff(axis)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0))
        raise NamlayError(f"{name} must rise strictly, but point {where + 1} ({axis[where + 1]:g}) "
                          f"does not lie above point {where} ({axis[where]:g})")
    return axis


def _pair(axis_values, axis_name, response_values, response_name, allow_complex=True):
    axis = _axis(axis_values, axis_name)
    response = _array(response_values, response_name, allow_complex)
    if response.size != axis.size:
        raise NamlayError(f"{response_name} has {response.size} points but {axis_name} has {axis.size}")
    return axis, response


def finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NamlayError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise NamlayError(f"{name} must be finite, got {value!r}")
    return number


def _s21_db(freq_hz, s21):
    freq, response = _pair(freq_hz, "frequency", s21, "S21")
    if freq[0] <= 0:
        raise NamlayError(f"frequency must be positive, starts at {freq[0]:g} Hz")
    if response.dtype.kind != "c" and np.any(response < 0):
        raise NamlayError("S21 magnitude has negative values; pass a linear magnitude or complex S21, not dB")
    magnitude = np.abs(response).astype(float)
    return freq, 20 * np.log10(np.maximum(magnitude, FLOOR))


# passband

def _local_peaks(db):
    """Indices of interior local maxima, a flat top counted once at its middle."""
    change = np.flatnonzero(np.diff(db)) + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [db.size]))
    levels = db[starts]
    inner = np.arange(1, starts.size - 1)
    tops = inner[(levels[inner] > levels[inner - 1]) & (levels[inner] > levels[inner + 1])]
    return (starts[tops] + ends[tops] - 1) // 2


def _crossing(freq, db, start, level, step):
    """Walk from start in the direction of step to the first sample at or below level."""
    index = start
    while 0 <= index < db.size and db[index] > level:
        index += step
    if not 0 <= index < db.size:
        side = "below" if step < 0 else "above"
        raise NamlayError(f"the {side} -3 dB edge lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz: "
                          f"S21 never falls to {level:.2f} dB on that side of {freq[start]:g} Hz, "
                          "so no bandwidth can be measured")
    inside = index - step
    if db[index] == level:
        return float(freq[index])
    share = (db[inside] - level) / (db[inside] - db[index])
    return float(freq[inside] + share * (freq[index] - freq[inside]))


def passband(freq_hz, s21):
    """Passband figures of S21 (2 V(OUT)/V(source)), given as complex values or linear magnitudes."""
    freq, db = _s21_db(freq_hz, s21)

    main = int(np.argmax(db))
    peak_db = float(db[main])
    if peak_db < FLOOR_DB + EDGE_DB:
        return Passband(None, peak_db, None, None, None, peak_db, None, 0.0, None, False)

    level = peak_db - EDGE_DB
    peaks = _local_peaks(db)
    tall = [int(index) for index in peaks if db[index] >= level]
    lowest = min(tall + [main])
    highest = max(tall + [main])
    split = highest > lowest

    low_edge = _crossing(freq, db, lowest, level, -1)
    high_edge = _crossing(freq, db, highest, level, +1)
    f0 = (low_edge + high_edge) / 2

    # dip between the outermost peaks
    dip_db = float(np.min(db[lowest:highest + 1]))
    gain_db = dip_db if split else float(np.interp(f0, freq, db))

    outside = [db[index] for index in peaks if not low_edge <= freq[index] <= high_edge]
    spur_db = float(max(outside)) - peak_db if outside else None

    return Passband(f0_hz=f0, gain_db=gain_db, bw_hz=high_edge - low_edge, low_edge_hz=low_edge,
                    high_edge_hz=high_edge, peak_db=peak_db, peak_hz=float(freq[main]),
                    ripple_db=peak_db - dip_db, spur_db=spur_db, split=split)


# group delay

def group_delay_s(freq_hz, s21, at_hz):
    """Group delay -d(phase)/d(omega) of complex S21 at at_hz, interpolated between samples."""
    freq, response = _pair(freq_hz, "frequency", s21, "S21")
    if response.dtype.kind != "c":
        raise NamlayError("group delay needs complex S21; a magnitude carries no phase")
    at = finite_number(at_hz, "at_hz")
    if not freq[0] <= at <= freq[-1]:
        raise NamlayError(f"at_hz {at:g} lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    index = int(np.clip(np.searchsorted(freq, at), 1, freq.size - 1))
    near = slice(max(index - 2, 0), min(index + 2, freq.size))
    if np.any(response[near] == 0):
        raise NamlayError(f"S21 is zero near {at:g} Hz, so its phase is undefined there")

    phase = np.unwrap(np.angle(response))
    steps = np.abs(np.diff(phase[near]))
    if np.any(steps > PHASE_STEP_LIMIT):
        raise NamlayError(f"the phase of S21 moves {math.degrees(steps.max()):.0f} degrees between samples "
                          f"near {at:g} Hz; sample the sweep more finely")

    delay = -np.gradient(phase, 2 * np.pi * freq)
    return float(np.interp(at, freq, delay))


# noise figure

def noise_figure_db(inoise_v_per_rthz, source_ohm=1000.0):
    """Noise figure from ngspice's inoise_spectrum (V/sqrt(Hz), referred to the input source).

    The source resistor in the bench must be noiseless (noisy=0). Its thermal noise is added here
    at 290 K, so the figure does not depend on the simulation temperature of the source, while
    the rest of the circuit is noisy at the temperature it was simulated at.
    """
    try:
        density = np.asarray(inoise_v_per_rthz)
    except (TypeError, ValueError) as error:
        raise NamlayError(f"input noise is not a number or array ({error})") from None
    if density.dtype.kind not in "iuf":
        raise NamlayError(f"input noise holds {density.dtype} values, not real numbers")
    if density.size == 0:
        raise NamlayError("input noise is empty")
    if not np.all(np.isfinite(density)):
        raise NamlayError("input noise has non-finite values")
    if np.any(density < 0):
        raise NamlayError("input noise density is negative; pass inoise_spectrum in V/sqrt(Hz)")
    resistance = finite_number(source_ohm, "source_ohm")
    if resistance <= 0:
        raise NamlayError(f"source_ohm must be positive, got {source_ohm!r}")

    source_v2 = 4 * BOLTZMANN * REFERENCE_K * resistance
    figure = 10 * np.log10(1 + density.astype(float) ** 2 / source_v2)
    return float(figure) if figure.ndim == 0 else figure


# ring-down after a kick

def _window_peak(time, deviation, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise NamlayError(f"the window {start * 1e9:g} to {stop * 1e9:g} ns holds fewer than 3 samples")
    ends = np.interp([start, stop], time, deviation)
    return float(max(np.max(deviation[inside]), np.max(ends)))


def ring_ratio(time_s, v, kick_s, baseline_v, window_s=10e-9, span_s=100e-9):
    """Peak |v - baseline| over the last window of the span divided by that over the first.

    Time is counted from kick_s, the start of the kick, so the windows are [0, window_s] and
    [span_s - window_s, span_s] after it. baseline_v must come from an operating-point run of the
    same circuit, because the mean of a ringing or drifting waveform is not its resting level.
    """
    time, wave = _pair(time_s, "time", v, "waveform", allow_complex=False)
    kick = finite_number(kick_s, "kick_s")
    baseline = finite_number(baseline_v, "baseline_v")
    window = finite_number(window_s, "window_s")
    span = finite_number(span_s, "span_s")
    if not 0 < window < span:
        raise NamlayError(f"window_s ({window:g}) must be positive and shorter than span_s ({span:g})")
    if kick < time[0]:
        raise NamlayError(f"the kick at {kick:g} s starts before the waveform at {time[0]:g} s")

    # A bench that stops exactly at the end of the span can land a few fs short in floating point.
    end = kick + span
    if time[-1] < end - 1e-6 * window:
        raise NamlayError(f"the waveform ends at {time[-1] * 1e9:g} ns, before the last window "
                          f"ends at {end * 1e9:g} ns")

    deviation = np.abs(wave.astype(float) - baseline)
    first = _window_peak(time, deviation, kick, kick + window)
    last = _window_peak(time, deviation, end - window, min(end, time[-1]))
    if first == 0:
        raise NamlayError("the waveform does not move from the baseline in the first window after the kick")
    return last / first


# large signal

def fundamental(time_s, v, freq_hz, start_s, cycles):
    """Peak amplitude of the component at freq_hz over a whole number of cycles from start_s.

    The waveform is resampled on an even grid of 64 points a cycle before the sums, so the
    simulator's own time steps may be uneven.
    """
    time, wave = _pair(time_s, "time", v, "waveform", allow_complex=False)
    freq = finite_number(freq_hz, "freq_hz")
    start = finite_number(start_s, "start_s")
    if freq <= 0:
        raise NamlayError(f"freq_hz must be positive, got {freq_hz!r}")
    if int(cycles) != cycles or cycles < 1:
        raise NamlayError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise NamlayError(f"the window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the waveform "
                          f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
    count = int(cycles) * 64
    grid = start + np.arange(count) / (64 * freq)
    samples = np.interp(grid, time, wave.astype(float))
    phase = 2 * np.pi * freq * (grid - start)
    return float(2 * abs(np.sum(samples * np.exp(-1j * phase))) / count)


def compression_point(amplitudes, gains_db, drop_db=1.0):
    """Input amplitude at which the gain has fallen drop_db below that of the smallest amplitude,
    interpolated on a log scale of amplitude between the two samples around it."""
    amplitude = _axis(amplitudes, "amplitudes")
    gain = _array(gains_db, "gains_db").astype(float)
    if gain.size != amplitude.size:
        raise NamlayError(f"gains_db has {gain.size} points but amplitudes has {amplitude.size}")
    if amplitude[0] <= 0:
        raise NamlayError(f"amplitudes must be positive, the first is {amplitude[0]:g}")
    drop = finite_number(drop_db, "drop_db")
    if drop <= 0:
        raise NamlayError(f"drop_db must be positive, got {drop_db!r}")

    level = gain[0] - drop
    below = np.flatnonzero(gain <= level)
    if below.size == 0:
        raise NamlayError(f"the gain falls by only {gain[0] - gain.min():.2f} dB up to {amplitude[-1]:g}, "
                          f"less than the {drop:g} dB asked for; extend the amplitudes")
    index = int(below[0])
    share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    logs = np.log(amplitude)
    return float(np.exp(logs[index - 1] + share * (logs[index] - logs[index - 1])))


# settling

def settle_time(time_s, v, start_s, final, tolerance=0.01):
    """Time from start_s until v stays within tolerance times |final| of final.

    The edge is interpolated between the last sample outside the band and the next one. A
    waveform that ends outside the band has not settled, which is an error.
    """
    time, wave = _pair(time_s, "time", v, "waveform", allow_complex=False)
    start = finite_number(start_s, "start_s")
    target = finite_number(final, "final")
    share = finite_number(tolerance, "tolerance")
    if not 0 < share < 1:
        raise NamlayError(f"tolerance must lie between 0 and 1, got {tolerance!r}")
    if target == 0:
        raise NamlayError("final is 0, so a band relative to it is empty")
    if not time[0] <= start < time[-1]:
        raise NamlayError(f"start_s {start:g} lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")

    band = share * abs(target)
    error = np.abs(wave.astype(float) - target)
    after = time >= start
    outside = np.flatnonzero(after & (error > band))
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == time.size - 1:
        raise NamlayError(f"the waveform ends {error[-1]:.4g} from its final value {target:.4g}, "
                          f"outside the {share:.0%} band, so it has not settled")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    edge = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(edge - start, 0.0))


# input impedance of an inductor

def _impedance(freq_hz, z):
    freq, response = _pair(freq_hz, "frequency", z, "Zin")
    if response.dtype.kind != "c":
        raise NamlayError("Zin must be complex; a magnitude carries no phase")
    if freq[0] <= 0:
        raise NamlayError(f"frequency must be positive, starts at {freq[0]:g} Hz")
    return freq, response


def _falls(freq, z):
    """Frequencies where Im(Z) turns from inductive to capacitive, interpolated in log frequency."""
    im = z.imag
    found = []
    for index in np.flatnonzero((im[:-1] > 0) & (im[1:] <= 0)):
        share = im[index] / (im[index] - im[index + 1])
        logs = np.log(freq[index:index + 2])
        found.append(float(np.exp(logs[0] + share * (logs[1] - logs[0]))))
    return found


def self_resonance_hz(freq_hz, z):
    """The first frequency at which Zin turns from inductive to capacitive.

    A rise from capacitive to inductive (a slow capacitive term at the bottom of the sweep) is
    passed over."""
    freq, response = _impedance(freq_hz, z)
    falls = _falls(freq, response)
    if not falls:
        inductive = response.imag > 0
        state = ("inductive throughout" if np.all(inductive) else "never inductive" if not np.any(inductive)
                 else "still inductive at the end")
        raise NamlayError(f"Zin has no self-resonance in {freq[0]:g} to {freq[-1]:g} Hz ({state})")
    return falls[0]


def highest_inductive_hz(freq_hz, z):
    """The highest frequency at which Zin is inductive, the last fall to capacitive."""
    freq, response = _impedance(freq_hz, z)
    if response.imag[-1] > 0:
        raise NamlayError(f"Zin is still inductive at the end of the sweep ({freq[-1]:g} Hz)")
    falls = _falls(freq, response)
    if not falls:
        raise NamlayError(f"Zin is never inductive in {freq[0]:g} to {freq[-1]:g} Hz")
    return falls[-1]


def _at(freq, values, at_hz):
    at = finite_number(at_hz, "at_hz")
    if not freq[0] <= at <= freq[-1]:
        raise NamlayError(f"at_hz {at:g} lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log(at), np.log(freq), values))


def inductance_h(freq_hz, z, at_hz):
    """Im(Z) / omega at at_hz, negative where Z is capacitive."""
    freq, response = _impedance(freq_hz, z)
    return _at(freq, response.imag / (2 * np.pi * freq), at_hz)


def quality(freq_hz, z, at_hz):
    """Im(Z) / Re(Z) at at_hz."""
    freq, response = _impedance(freq_hz, z)
    real = _at(freq, response.real, at_hz)
    if real == 0:
        raise NamlayError(f"Re(Zin) is zero at {at_hz:g} Hz, so Q is unbounded")
    return _at(freq, response.imag, at_hz) / real


def peak_quality(freq_hz, z):
    """The largest sampled Im(Z) / Re(Z) up to the self-resonance, and its frequency."""
    freq, response = _impedance(freq_hz, z)
    below = freq <= self_resonance_hz(freq, response)
    if np.any(response.real[below] <= 0):
        where = freq[below][int(np.argmax(response.real[below] <= 0))]
        raise NamlayError(f"Re(Zin) is not positive at {where:g} Hz, below the self-resonance, "
                          "so the peak Q is unbounded")
    ratio = response.imag[below] / response.real[below]
    index = int(np.argmax(ratio))
    return float(ratio[index]), float(freq[below][index])

