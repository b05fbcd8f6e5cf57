"""Measurements shared by the testbench read-outs and the model."""

import math
import os
import re

import numpy as np


class ReadoutError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise ReadoutError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ReadoutError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError as error:
                raise ReadoutError(f"{path}:{number}: {error}") from None
    if not header or len(rows) < 2:
        raise ReadoutError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ReadoutError(f"{path}: non-finite values")
    return {name: data[:, k] for k, name in enumerate(header)}


def read_log_value(path, name):
    """Last value printed as 'name = value' in an ngspice log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    value = None
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                value = float(match.group(1))
    if value is None:
        raise ReadoutError(f"{path}: no '{name} = ' line")
    return value


def tone_amplitude(time, signal, frequency, start):
    """Peak amplitude of one frequency over the whole periods after start.

    The record must be uniformly sampled. The window is the largest whole
    number of periods that ends at the last sample.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if frequency <= 0:
        raise ReadoutError("tone frequency must be positive")
    steps = np.diff(time)
    if len(steps) < 2 or np.any(steps <= 0):
        raise ReadoutError("time must increase")
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ReadoutError("record is not uniformly sampled")
    periods = math.floor((time[-1] - start) * frequency + 1e-6)
    if periods < 1:
        raise ReadoutError("record holds no whole period after the window start")
    samples = (periods / frequency) / step
    count = int(round(samples))
    if abs(samples - count) > 1e-3:
        raise ReadoutError("window is not a whole number of samples")
    window_time = time[-count:]
    window = signal[-count:]
    phase = np.exp(-2j * math.pi * frequency * window_time)
    return float(2.0 * abs(np.sum(window * phase)) / count)


def peak_deviation(signal, count):
    """Largest excursion from the mean over the last count samples."""
    window = np.asarray(signal[-count:], dtype=float)
    return float(np.max(np.abs(window - window.mean())))


def middlebrook(load_voltage, probe_current, injected=2.0):
    """Loop gain from a voltage run and a current run of a double injection.

    load_voltage is the load-side voltage of the voltage run, probe_current
    the current into the driving side in the current run; both are summed
    over the two halves, each injected with unit amplitude.
    """
    vb = np.asarray(load_voltage, dtype=complex)
    ia = np.asarray(probe_current, dtype=complex)
    if np.any(vb == 0) or np.any(ia == injected):
        raise ReadoutError("degenerate injection data")
    tv = (injected - vb) / vb
    ti = ia / (injected - ia)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freqs, loop):
    """Phase margin at the highest unity-gain crossing, in degrees.

    The loop gain is positive real at low frequency for negative feedback,
    so the margin is 180 deg plus its phase at the crossing. Raises when
    the gain never crosses unity going down.
    """
    freqs = np.asarray(freqs, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    above = magnitude >= 1.0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) == 0:
        raise ReadoutError("loop gain never crosses unity")
    k = crossings[-1]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    m0, m1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    fraction = m0 / (m0 - m1)
    at_crossing = phase[k] + fraction * (phase[k + 1] - phase[k])
    margin = 180.0 + at_crossing
    return float((margin + 180.0) % 360.0 - 180.0)


def crossover(freqs, loop):
    """Frequency of the highest unity-gain crossing going down, the one that phase_margin reads."""
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.abs(np.asarray(loop, dtype=complex))
    above = magnitude >= 1.0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) == 0:
        raise ReadoutError("loop gain never crosses unity")
    k = crossings[-1]
    m0, m1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    fraction = m0 / (m0 - m1)
    return float(math.exp(math.log(freqs[k]) + fraction * math.log(freqs[k + 1] / freqs[k])))


def gain_bandwidth(freqs, gain, tolerance=0.1, floor=2.0):
    """Gain-bandwidth product of an amplifier's response, from its -20 dB/dec region.

    Takes the median of |A| f over the points whose local slope is within
    tolerance of -1 decade per decade while |A| is above floor. Raises when
    no point qualifies.
    """
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if len(freqs) < 3 or np.any(magnitude <= 0):
        raise ReadoutError("no amplifier gain to read")
    slope = np.gradient(np.log(magnitude), np.log(freqs))
    region = (np.abs(slope + 1.0) <= tolerance) & (magnitude >= floor)
    if not np.any(region):
        raise ReadoutError("amplifier gain has no -20 dB/dec region")
    return float(np.median(magnitude[region] * freqs[region]))


def settle_time(time, deviations, limits, ramp_end):
    """Time after ramp_end until every deviation stays within its limit.

    Returns the whole run after the ramp when the last sample is still out.
    """
    time = np.asarray(time, dtype=float)
    if len(deviations) != len(limits) or not deviations:
        raise ReadoutError(f"{len(deviations)} deviations against {len(limits)} limits")
    if time[-1] <= ramp_end:
        raise ReadoutError("run ends before the ramp does")
    inside = np.ones(len(time), dtype=bool)
    for deviation, limit in zip(deviations, limits):
        deviation = np.asarray(deviation, dtype=float)
        if deviation.shape != time.shape:
            raise ReadoutError(f"deviation of {len(deviation)} samples against {len(time)} times")
        inside &= np.abs(deviation) <= limit
    after = time >= ramp_end
    if not inside[-1]:
        return float(time[-1] - ramp_end)
    outside = np.nonzero(after & ~inside)[0]
    if len(outside) == 0:
        return 0.0
    return float(time[outside[-1] + 1] - ramp_end)
