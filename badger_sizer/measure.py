import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# the ac and noise benches of the specification table measure on these
BAND_HZ = (87.5e6, 108e6)
NOTCH_TOLERANCE = 0.06      # either side of the design notch, the frequency tolerance after trim
CARRIER_HZ = 98e6
IMAGE_HZ = 68.2e6


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Notch:
    freq_hz: object     # the window minimum, the first or last sample inside the window when on_edge
    gain_db: object
    depth_db: object    # gain at the carrier minus gain at the notch, 0 on an edge
    on_edge: object


# Every function takes samples whose last axis is frequency. Leading axes are a batch of sweeps,
# measured together, and give arrays back; a single sweep gives numbers.

def _samples(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim == 0 or values.ndim == 0 or freq.shape[-1] != values.shape[-1]:
        raise MeasureError(f"{what}: {freq.shape[-1] if freq.ndim else 1} frequencies against "
                           f"{values.shape[-1] if values.ndim else 1} values")
    try:
        shape = np.broadcast_shapes(freq.shape, values.shape)
    except ValueError as error:
        raise MeasureError(f"{what}: sweeps of shapes {freq.shape} and {values.shape}") from error
    if shape[-1] < 2:
        raise MeasureError(f"{what}: fewer than two samples")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: a sample is not a finite number")
    if np.any(np.diff(freq, axis=-1) <= 0):
        raise MeasureError(f"{what}: frequencies do not rise")
    return np.broadcast_to(freq, shape), np.broadcast_to(values, shape)


def _covers(freq, low, high, what):
    if np.any(freq[..., 0] > low) or np.any(freq[..., -1] < high):
        raise MeasureError(f"{what}: the sweep {np.max(freq[..., 0]) / 1e6:g} to {np.min(freq[..., -1]) / 1e6:g} "
                           f"MHz does not cover {low / 1e6:g} to {high / 1e6:g} MHz")


def _number(value):
    return float(value) if np.ndim(value) == 0 else value


def _interpolate(freq, values, at_hz):
    """Linear interpolation of every sweep at one frequency inside it."""
    above = np.minimum(np.sum(freq < at_hz, axis=-1, keepdims=True), freq.shape[-1] - 1)
    below = np.maximum(above - 1, 0)
    f0, f1 = np.take_along_axis(freq, below, -1), np.take_along_axis(freq, above, -1)
    v0, v1 = np.take_along_axis(values, below, -1), np.take_along_axis(values, above, -1)
    weight = np.where(f1 > f0, (at_hz - f0) / np.where(f1 > f0, f1 - f0, 1), 0.0)
    return (v0 + weight * (v1 - v0))[..., 0]


def gain_at(freq, gain_db, at_hz):
    """Gain at one frequency, interpolated linearly between samples as ngspice's meas find at= does."""
    freq, gain_db = _samples(freq, gain_db, "gain")
    _covers(freq, at_hz, at_hz, "gain")
    return _number(_interpolate(freq, gain_db, at_hz))


def notch_window(notch_hz, tolerance=NOTCH_TOLERANCE):
    """The window of the notch rows about a design notch, one or one per sweep."""
    notch_hz = np.asarray(notch_hz, dtype=float)
    if np.any(~np.isfinite(notch_hz)) or np.any(notch_hz <= 0):
        raise MeasureError(f"notch window: a design notch of {notch_hz} Hz")
    return _number(notch_hz * (1 - tolerance)), _number(notch_hz * (1 + tolerance))


def notch(freq, gain_db, window, carrier=CARRIER_HZ):
    """The gain minimum inside the window. A minimum on either edge of the window is no notch.

    The window's ends may be numbers or one per sweep of a batch.
    """
    freq, gain_db = _samples(freq, gain_db, "notch")
    low, high = (np.asarray(edge, dtype=float)[..., None] for edge in window)
    if np.any(low >= high):
        raise MeasureError("notch: the window's low end is not below its high end")
    _covers(freq, min(np.min(low), carrier), max(np.max(high), carrier), "notch")
    inside = (freq >= low) & (freq <= high)
    counts = inside.sum(axis=-1)
    if np.any(counts < 3):
        raise MeasureError(f"notch: only {counts.min()} samples inside {np.min(low) / 1e6:g} to "
                           f"{np.max(high) / 1e6:g} MHz")
    lowest = np.argmin(np.where(inside, gain_db, np.inf), axis=-1)
    first = np.argmax(inside, axis=-1)
    last = inside.shape[-1] - 1 - np.argmax(inside[..., ::-1], axis=-1)
    on_edge = (lowest == first) | (lowest == last)
    at = np.take_along_axis(freq, lowest[..., None], -1)[..., 0]
    minimum = np.take_along_axis(gain_db, lowest[..., None], -1)[..., 0]
    reference = _interpolate(freq, gain_db, carrier)
    depth = np.where(on_edge, 0.0, reference - minimum)
    if np.ndim(depth) == 0:
        return Notch(float(at), float(minimum), float(depth), bool(on_edge))
    return Notch(at, minimum, depth, on_edge)


def flatness(freq, gain_db, band=BAND_HZ):
    """Gain maximum minus gain minimum over the band, the band edges interpolated."""
    freq, gain_db = _samples(freq, gain_db, "flatness")
    low, high = band
    _covers(freq, low, high, "flatness")
    inside = (freq > low) & (freq < high)
    edges = np.stack([_interpolate(freq, gain_db, low), _interpolate(freq, gain_db, high)], axis=-1)
    highest = np.maximum(np.where(inside, gain_db, -np.inf).max(axis=-1), edges.max(axis=-1))
    lowest = np.minimum(np.where(inside, gain_db, np.inf).min(axis=-1), edges.min(axis=-1))
    return _number(highest - lowest)


def image_rejection(freq, gain_db, carrier=CARRIER_HZ, image=IMAGE_HZ):
    return _number(np.asarray(gain_at(freq, gain_db, carrier)) - np.asarray(gain_at(freq, gain_db, image)))


def band_rms(freq, density, band=BAND_HZ):
    """Root-mean-square average of a noise density over the band, trapezoidal in its square."""
    freq, density = _samples(freq, density, "band average")
    if np.any(density < 0):
        raise MeasureError("band average: a negative noise density")
    low, high = band
    _covers(freq, low, high, "band average")
    power = density ** 2
    clipped = np.clip(freq, low, high)
    # samples outside the band collapse onto its edges, where they add nothing
    edges = np.stack([_interpolate(freq, power, low), _interpolate(freq, power, high)], axis=-1)
    power = np.where(freq < low, edges[..., :1], np.where(freq > high, edges[..., 1:], power))
    points = np.concatenate([np.full(freq.shape[:-1] + (1,), low), clipped, np.full(freq.shape[:-1] + (1,), high)], -1)
    power = np.concatenate([edges[..., :1], power, edges[..., 1:]], -1)
    return _number(np.sqrt(np.trapezoid(power, points, axis=-1) / (high - low)))


def lag_deg(freq, current, drive, at_hz, sign=1):
    """How far a transconductor's output current lags its ideal phase at one frequency, degrees.

    current is the output current into an AC short and drive the input voltage, both complex; sign is -1
    for a transconductor whose outputs are crossed. A lead reads negative.
    """
    freq = np.asarray(freq, dtype=float)
    current, drive = np.asarray(current, dtype=complex), np.asarray(drive, dtype=complex)
    if freq.ndim != 1 or current.shape != freq.shape or drive.shape != freq.shape:
        raise MeasureError(f"lag: {freq.size} frequencies against {current.size} currents and {drive.size} drives")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = sign * current / drive
    _samples(freq, np.abs(ratio), "lag")
    _covers(freq, at_hz, at_hz, "lag")
    at = _interpolate(freq, ratio.real, at_hz) + 1j * _interpolate(freq, ratio.imag, at_hz)
    phase = math.degrees(math.atan2(at.imag, at.real))
    if abs(phase) > 45:
        raise MeasureError(f"lag: the output current is {phase:.1f} degrees from its ideal phase at "
                           f"{at_hz / 1e6:g} MHz; the sign or the short is wrong")
    return -phase


def effective_zero_q(conductance, capacitance, notch_hz, lags_deg):
    """Zero Q from the loss of node X against the lag of gm1 and gm3: 1/Qz = G/(wz C) - (lag1 + lag3).

    Negative for a zero in the right half-plane.
    """
    values = [conductance, capacitance, notch_hz, *lags_deg]
    if not all(np.isfinite(value) for value in values):
        raise MeasureError(f"effective zero Q: a figure is not a finite number ({values})")
    if capacitance <= 0 or notch_hz <= 0:
        raise MeasureError(f"effective zero Q: node capacitance {capacitance:g} F at {notch_hz:g} Hz")
    inverse = conductance / (2 * math.pi * notch_hz * capacitance) - sum(math.radians(lag) for lag in lags_deg)
    return math.inf if inverse == 0 else 1 / inverse


def db(value):
    return 20 * np.log10(np.abs(value))


def smallest(results):
    """The (value, where) pair of least value. Ties go to the lower where, whatever the order of the list."""
    results = [tuple(pair) for pair in results]
    if not results:
        raise MeasureError("smallest: no results to pick from")
    return min(results)


def phase_margin(freq, loop, start_deg=0.0):
    """180 degrees plus the phase of the loop gain where its magnitude crosses unity, the least over every crossing.

    The loop gain is T = -v(return)/v(injected). At the start of the sweep its phase must lie within 90 degrees of
    start_deg: 0 for a loop that is still flat there, -90 for one that integrates. The phase is unwrapped from
    there, and the magnitude and phase are interpolated linearly in log f between the samples around a crossing.
    """
    loop = np.asarray(loop, dtype=complex)
    freq, magnitude = _samples(freq, np.abs(loop), "phase margin")
    if freq.ndim != 1:
        raise MeasureError(f"phase margin: one sweep at a time, not sweeps of shape {freq.shape}")

    # loop sign and a crossing inside the sweep
    first = math.degrees(np.angle(loop[0]))
    offset = (first - start_deg + 180) % 360 - 180
    if abs(offset) > 90:
        raise MeasureError(f"phase margin: T has a phase of {first:.1f} degrees at {freq[0]:g} Hz, more than 90 "
                           f"degrees from {start_deg:g}. The loop is inverted or not broken at a negative-feedback "
                           "point.")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase += start_deg + offset - phase[0]
    if not magnitude[0] > 1 or magnitude[-1] > 1:
        raise MeasureError(f"phase margin: |T| of {magnitude[0]:.3g} at {freq[0]:g} Hz and {magnitude[-1]:.3g} at "
                           f"{freq[-1]:g} Hz does not fall through unity inside the sweep")

    # every crossing
    level = np.log10(magnitude)
    before = np.flatnonzero((level[:-1] > 0) != (level[1:] > 0))
    weight = level[before] / (level[before] - level[before + 1])
    crossing = freq[before] * (freq[before + 1] / freq[before]) ** weight
    margin = 180 + phase[before] + weight * (phase[before + 1] - phase[before])
    return smallest(zip(margin.tolist(), crossing.tolist()))


def _volts(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if np.isfinite(value) else None


def read_operating_point(path):
    """Devices of the op bench's file, one NAME VDS VDSAT line each, as {name: (vds, vdsat)} in volts."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"operating point {path}: {error.strerror}") from error

    devices, first_line = {}, {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"operating point {path}, line {number}"
        values = [_volts(field) for field in fields[1:]]
        if len(fields) != 3 or None in values:
            raise MeasureError(f"{where}: expected NAME VDS VDSAT in volts, read {line.strip()!r}")
        name, (vds, vdsat) = fields[0], values
        if vdsat < 0:
            raise MeasureError(f"{where}: {name} has a negative VDSAT of {vdsat:g} V")
        if name in devices:
            raise MeasureError(f"{where}: {name} is given again, first on line {first_line[name]}")
        devices[name], first_line[name] = (vds, vdsat), number

    if not devices:
        raise MeasureError(f"operating point {path}: no devices")
    return devices


def saturation_margin(operating_point, devices):
    """Least VDS - VDSAT over the devices meant to be in saturation, and the device."""
    devices = list(devices)
    if not devices:
        raise MeasureError("saturation margin: no devices listed")
    missing = [name for name in devices if name not in operating_point]
    if missing:
        raise MeasureError(f"saturation margin: {', '.join(missing)} not in the operating point")
    return smallest([(operating_point[name][0] - operating_point[name][1], name) for name in devices])


def check_saturation(operating_point, devices, limit_v=0.050):
    margin, device = saturation_margin(operating_point, devices)
    if margin < limit_v:
        raise MeasureError(f"saturation: {device} is {margin * 1e3:.1f} mV above its VDSAT, under the "
                           f"{limit_v * 1e3:g} mV limit")
    return margin, device
