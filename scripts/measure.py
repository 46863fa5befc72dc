#!/usr/bin/env python3
"""Figures of merit from the wrdata files of the saver-biquad benches.

Each figure is printed as "name = value"; a missing, garbled or short input
prints a message on stderr and exits non-zero with no figure at all.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_map  # noqa: E402

# Reference frequency for pass-band gain and phase
F_REF = 10e3
# Fewest rows accepted in any result file
MIN_ROWS = 10
# Harmonics counted in THD
HARMONICS = range(2, 10)
# Fewest samples per period for the 9th harmonic
MIN_SAMPLES_PER_PERIOD = 20
# Largest step spread accepted as uniform
STEP_SPREAD = 1e-3
# Largest misfit of the step to the period, relative
PERIOD_FIT = 1e-6
# End-of-record window that must lie inside the band
TAIL_WINDOW = 0.10
# Largest wander of the active reference, as a share of the band
ACTIVE_SPREAD = 0.1


class MeasureError(Exception):
    """A figure cannot be measured from the given results."""


# ---------------------------------------------------------------- reading

class Table:
    """Columns of one wrdata file, by vector name."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def vector(self, name, scale_name, complex_=False):
        """Scale and one vector, checked for scale and type."""
        if self.scale_name != scale_name:
            raise MeasureError(f"{self.path}: scale is '{self.scale_name}',"
                               f" expected '{scale_name}'")
        # ngspice lowercases every vector name
        key = name.lower()
        if key not in self.vectors:
            have = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no column '{name}'"
                               f" (columns: {have})")
        values = self.vectors[key]
        if complex_ and not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: '{name}' is real,"
                               " expected a complex AC vector")
        if not complex_ and np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: '{name}' is complex,"
                               " expected a real vector")
        return self.scale, values


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot read: {err}") from None

    # Trailing blank lines only; an inner one means a second plot.
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise MeasureError(f"{path}: no header line of vector names"
                           " (set wr_vecnames before wrdata)")

    # Group header names: one column real, two equal adjacent names complex.
    groups = []
    i = 1
    while i < len(names):
        name = names[i]
        width = 2 if i + 1 < len(names) and names[i + 1] == name else 1
        if i + width < len(names) and names[i + width] == name:
            raise MeasureError(f"{path}: column '{name}' repeated"
                               " more than twice")
        if any(g[0] == name for g in groups) or name == names[0]:
            raise MeasureError(f"{path}: column '{name}' appears twice")
        groups.append((name, i, width))
        i += width
    if not groups:
        raise MeasureError(f"{path}: header holds no vector besides"
                           f" the scale '{names[0]}'")

    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{lineno}: {len(fields)} fields,"
                               f" header has {len(names)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: unparsable line:"
                               f" {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{lineno}: non-finite value:"
                               f" {line.strip()!r}")
        rows.append(row)

    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows,"
                           f" at least {MIN_ROWS} needed")
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale '{names[0]}' is not strictly"
                           " increasing (more than one plot in the file?)")

    vectors = {}
    for name, col, width in groups:
        if width == 2:
            vectors[name] = data[:, col] + 1j * data[:, col + 1]
        else:
            vectors[name] = data[:, col]
    return Table(path, names[0], scale, vectors)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------- helpers

def _db(x):
    return 20.0 * np.log10(np.abs(x))


def _phase_deg(h):
    """Phase unwrapped from the lowest frequency, degrees."""
    return np.degrees(np.unwrap(np.angle(h)))


def _check_freq(f, what):
    if f[0] <= 0:
        raise MeasureError(f"{what}: frequency scale starts at {f[0]:g} Hz,"
                           " must be positive")


def _at_logf(f, y, fx):
    """y interpolated linearly in log f."""
    return float(np.interp(math.log10(fx), np.log10(f), y))


def _falls_through(x, y, level):
    """First x where y falls from >= level to < level, interpolated."""
    for i in range(1, len(y)):
        if y[i - 1] >= level > y[i]:
            return x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) \
                / (y[i] - y[i - 1])
    return None


def _from(f, y, fx):
    """Points of y from fx upward in log f, fx interpolated first."""
    keep = f > fx
    lf = np.concatenate(([math.log10(fx)], np.log10(f[keep])))
    yy = np.concatenate(([_at_logf(f, y, fx)], y[keep]))
    return lf, yy


def _check_range(f, fmin, fmax, what):
    if not fmin < fmax:
        raise MeasureError(f"fmin {fmin:g} must be below fmax {fmax:g}")
    if fmin < f[0] or fmax > f[-1]:
        raise MeasureError(f"{what}: range {fmin:g}..{fmax:g} Hz outside"
                           f" the sweep {f[0]:g}..{f[-1]:g} Hz")


def reference_gain(f, h):
    """|H| at F_REF, interpolated in log f and dB."""
    _check_freq(f, "ac")
    if not f[0] <= F_REF <= f[-1]:
        raise MeasureError(f"ac: sweep {f[0]:g}..{f[-1]:g} Hz does not"
                           f" hold {F_REF:g} Hz")
    mag = np.abs(h)
    if np.any(mag == 0):
        raise MeasureError("ac: |H| is zero at some frequency")
    return 10.0 ** (_at_logf(f, _db(h), F_REF) / 20.0)


# ---------------------------------------------------------------- figures

def measure_ac(f, h):
    """f0_mhz, q and gain_db of a low-pass transfer H(f)."""
    gain = reference_gain(f, h)
    gain_db = 20.0 * math.log10(gain)

    # Half-power point against the pass-band gain
    lf, mag_db = _from(f, _db(h), F_REF)
    lf0 = _falls_through(lf, mag_db, gain_db - 10.0 * math.log10(2.0))
    if lf0 is None:
        raise MeasureError("ac: |H| never falls 3 dB below its"
                           f" {F_REF:g} Hz value")

    # Take the DC phase as the reference: H(0) is real, so its phase is
    # the 10 kHz phase rounded to a multiple of 180 degrees. Using the raw
    # 10 kHz phase instead would bias q by about 0.5 % at f0 = 2 MHz.
    lp, phase = _from(f, _phase_deg(h), F_REF)
    phase_dc = 180.0 * round(phase[0] / 180.0)
    if abs(phase[0] - phase_dc) > 45.0:
        raise MeasureError(f"ac: phase at {F_REF:g} Hz is {phase[0]:.1f} deg,"
                           " not a low-pass pass band")
    lpole = _falls_through(lp, phase, phase_dc - 90.0)
    if lpole is None:
        raise MeasureError("ac: phase never falls 90 deg below its DC value")
    q = 10.0 ** (_at_logf(f, _db(h), 10.0 ** lpole) / 20.0) / gain

    return {"f0_mhz": 10.0 ** lf0 / 1e6, "q": q, "gain_db": gain_db}


def measure_thd(t, y, freq, cycles):
    """thd_db and amplitude_ua over the last whole periods of freq."""
    if freq <= 0 or cycles < 1:
        raise MeasureError("thd: freq must be positive, cycles at least 1")
    steps = np.diff(t)
    step = (t[-1] - t[0]) / (len(t) - 1)
    if np.max(np.abs(steps - step)) > STEP_SPREAD * step:
        raise MeasureError("thd: time step not uniform"
                           " (run linearize in the deck)")
    period = 1.0 / freq
    start = t[-1] - cycles * period
    # Printed time has 9 digits; allow that much short of a whole record.
    if start < t[0] - 1e-6 * step:
        raise MeasureError(f"thd: record {t[-1] - t[0]:g} s holds fewer than"
                           f" {cycles} periods of {freq:g} Hz")
    per_period = int(round(period / step))
    if per_period < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(f"thd: {per_period} samples per period,"
                           f" at least {MIN_SAMPLES_PER_PERIOD} needed")
    # Reject a step that does not divide the period: resampling would
    # add interpolation spurs of about 0.1 dB at -40 dB.
    if abs(period / step - per_period) > PERIOD_FIT * per_period:
        raise MeasureError(f"thd: step {step:g} s does not divide the"
                           f" period {period:g} s (set the linearize step)")

    # Grid falls on the samples; interp only absorbs printed rounding.
    n = cycles * per_period
    grid = start + np.arange(n) * (cycles * period / n)
    window = np.interp(grid, t, y)
    spectrum = np.abs(np.fft.rfft(window)) * 2.0 / n
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise MeasureError(f"thd: no signal at {freq:g} Hz")
    harmonics = spectrum[[k * cycles for k in HARMONICS]]
    thd = math.sqrt(float(np.sum(harmonics ** 2))) / fundamental
    if thd == 0:
        raise MeasureError("thd: harmonics are exactly zero")
    return {"thd_db": 20.0 * math.log10(thd),
            "amplitude_ua": fundamental * 1e6}


def measure_noise(f, density, f_ac, h, amplitude, fmin, fmax):
    """noise_na over fmin..fmax and dr_db for a sine of peak amplitude."""
    _check_freq(f, "noise")
    _check_range(f, fmin, fmax, "noise")
    if np.any(density < 0):
        raise MeasureError("noise: negative noise density")
    if amplitude <= 0:
        raise MeasureError("noise: amplitude must be positive")

    # Trapezoid on the PSD, end points interpolated linearly in f
    psd = density ** 2
    inner = (f > fmin) & (f < fmax)
    ff = np.concatenate(([fmin], f[inner], [fmax]))
    pp = np.concatenate(([np.interp(fmin, f, psd)], psd[inner],
                         [np.interp(fmax, f, psd)]))
    power = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(ff)))
    if power <= 0:
        raise MeasureError("noise: integrated noise is zero")
    rms = math.sqrt(power)

    gain = reference_gain(f_ac, h)
    signal = amplitude / math.sqrt(2.0) * gain
    return {"noise_na": rms * 1e9, "dr_db": 20.0 * math.log10(signal / rms)}


def _mean_over(t, y, t0, t1):
    """Time-weighted mean of y over t0..t1."""
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner],
                         [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def _after(t, y, t0):
    """Points of y from t0 on, t0 interpolated first."""
    keep = t > t0
    return (np.concatenate(([t0], t[keep])),
            np.concatenate(([np.interp(t0, t, y)], y[keep])))


def measure_settle(t, y, release, tolerance, active, ready=None, threshold=None):
    """t_wake_us after release, against the active operating point.

    active is the output of the filter held active with the same input: a
    reference copy, or the record's own samples before power-down. Its mean is
    the settled value, so an output that is still drifting when the record
    ends fails, however flat it looks there.
    """
    if not 0 < tolerance < 1:
        raise MeasureError("settle: tolerance must lie between 0 and 1")
    if release >= t[-1]:
        raise MeasureError(f"settle: record ends at {t[-1]:g} s, before"
                           f" the release at {release:g} s")
    if release < t[0]:
        raise MeasureError(f"settle: record starts at {t[0]:g} s, after"
                           f" the release at {release:g} s")
    active = np.asarray(active, dtype=float)
    if active.size < 3:
        raise MeasureError("settle: fewer than 3 points of the active reference")

    settled = float(np.mean(active))
    if settled == 0:
        raise MeasureError("settle: active value is zero, relative band"
                           " undefined")
    band = tolerance * abs(settled)
    if np.max(np.abs(active - settled)) > ACTIVE_SPREAD * band:
        raise MeasureError("settle: the active reference is not steady"
                           f" (moves more than {ACTIVE_SPREAD:.0%} of the band)")

    span = t[-1] - t[0]
    tail = t >= t[-1] - TAIL_WINDOW * span
    if np.any(np.abs(y[tail] - settled) > band):
        raise MeasureError("settle: output outside the band around the active"
                           f" value in the last {TAIL_WINDOW:.0%} of the record"
                           " (not settled)")

    tt, yy = _after(t, y, release)
    outside = np.flatnonzero(np.abs(yy - settled) > band)
    if outside.size == 0:
        raise MeasureError("settle: output never outside the band after"
                           " release (no power-down seen)")
    i = outside[-1]
    edge = settled + math.copysign(band, yy[i] - settled)
    t_exit = tt[i] + (edge - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i])
    t_wake = t_exit - release
    figures = {"t_wake_us": t_wake * 1e6}

    if ready is not None:
        rt, rr = _after(t, ready, release)
        t_ready = None
        for k in range(1, len(rr)):
            if rr[k - 1] < threshold <= rr[k]:
                t_ready = rt[k - 1] + (threshold - rr[k - 1]) \
                    * (rt[k] - rt[k - 1]) / (rr[k] - rr[k - 1]) - release
                break
        if t_ready is None:
            raise MeasureError(f"settle: ready never rises through"
                               f" {threshold:g} after release")
        figures["t_ready_us"] = t_ready * 1e6
        figures["ready_margin_us"] = (t_ready - t_wake) * 1e6
    return figures


def measure_zin(f, z, fmin, fmax):
    """Largest |Z| within fmin..fmax and its frequency."""
    _check_freq(f, "zin")
    _check_range(f, fmin, fmax, "zin")
    mag = np.abs(z)
    inner = (f > fmin) & (f < fmax)
    ff = np.concatenate(([fmin], f[inner], [fmax]))
    mm = np.concatenate(([_at_logf(f, mag, fmin)], mag[inner],
                         [_at_logf(f, mag, fmax)]))
    k = int(np.argmax(mm))
    return {"zin_max_ohm": float(mm[k]), "zin_max_freq_mhz": ff[k] / 1e6}


def measure_loop(f, gain):
    """Phase margin and crossover of a loop gain T(f)."""
    _check_freq(f, "loop")
    mag_db = _db(gain)
    if mag_db[0] < 0:
        raise MeasureError(f"loop: |T| = {abs(gain[0]):.3g} at the lowest"
                           " frequency, below 1")
    phase = _phase_deg(gain)
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"loop: phase {phase[0]:.1f} deg at the lowest"
                           " frequency; T must be positive there"
                           " (negate it in the deck)")
    lf = np.log10(f)
    lfc = _falls_through(lf, mag_db, 0.0)
    if lfc is None:
        raise MeasureError("loop: |T| never falls through 1")
    phase_c = float(np.interp(lfc, lf, phase))
    return {"pm_deg": 180.0 + phase_c, "fc_mhz": 10.0 ** lfc / 1e6}


# ---------------------------------------------------------------- command line

def read_contributors(path, prefix="onoise"):
    """{device: noise} from the per-device vectors of a .noise run.

    With prefix onoise, the densities of a one-point run; with onoise_total,
    the integrated figures of a swept run.
    """
    try:
        text = open(path).read()
    except OSError as err:
        raise MeasureError(f"{path}: {err.strerror}") from None
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition(" = ")
        name = name.strip()
        if not sep:
            raise MeasureError(f"{path}: unparsed line '{line.strip()[:60]}'")
        if prefix == "onoise" and name.startswith("onoise_total"):
            continue
        if name.startswith(prefix + "_"):
            # a resistor: PREFIX_NAME, with _thermal and _1overf parts
            device = name[len(prefix) + 1:]
            if device in ("spectrum", "total") or device.endswith(("_thermal", "_1overf")):
                continue
        elif name.startswith(prefix + "."):
            parts = name.split(".")[1:]
            # a part after the model instance names one noise source of that device
            if len(parts) >= 2 and parts[-2].startswith("msky130"):
                continue
            if parts[0] == "m" and parts[-1].startswith("msky130"):
                parts = parts[1:-1]
            device = ".".join(parts)
        else:
            continue
        if not _is_number(value.strip()):
            raise MeasureError(f"{path}: '{name}' has no number")
        found[device] = float(value)
    if not found:
        raise MeasureError(f"{path}: no device noise found")
    return found


def block_of(device, drawn=None):
    """The block a noise source belongs to: a core block, a filter part or a bench part.

    drawn maps the extracted core's or filter's device names to schematic paths
    (scripts/core_map.py): a core device is xdut.xcore.xN, a filter device xdut.xN.
    """
    parts = device.split(".")
    if parts[0] == "r" and len(parts) > 1:
        # ngspice names a resistor inside a subcircuit r.PATH
        parts = parts[1:]
    if parts[0] == "xdut" and len(parts) == 2 and parts[1][1:].isdigit() and parts[1][0] == "x":
        if drawn is None:
            raise MeasureError(f"'{device}' is a drawn device: give the filter's map")
        if parts[1] not in drawn:
            raise MeasureError(f"'{device}' is not in the filter's map")
        path = drawn[parts[1]].split(".")
        # core devices lie under xcore; the MIM units and dummies are the filter's own
        return path[1] if path[0] == "xcore" and len(path) > 2 else "filter"
    if parts[:2] == ["xdut", "xcore"] and len(parts) > 3:
        return parts[2]
    if parts[:2] == ["xdut", "xcore"] and len(parts) == 3:
        if drawn is None:
            raise MeasureError(f"'{device}' is a drawn device: give the core's map")
        if parts[2] not in drawn:
            raise MeasureError(f"'{device}' is not in the core's map")
        return drawn[parts[2]].split(".")[0]
    if parts[0] == "xdut":
        return "filter"
    return "bench"


def noise_budget(densities, total, drawn=None):
    """Each block's share: root sum of squares at each density point and integrated.

    densities is a list of (label, {device: density}); total is {device: rms}.
    Returns {block: [share at each point..., integrated share]}.
    """
    columns = [found for _, found in densities] + [total]
    names = set(total)
    for found in columns[:-1]:
        if set(found) != names:
            raise MeasureError("the noise runs list different devices")
    budget = {}
    for device in names:
        block = block_of(device, drawn)
        row = budget.setdefault(block, [0.0] * len(columns))
        for i, found in enumerate(columns):
            row[i] += found[device] ** 2
    return {block: [math.sqrt(x) for x in row] for block, row in budget.items()}


def budget_lines(densities, budget):
    """Text lines of the budget, largest integrated share first, and a figure for each block."""
    head = "noise budget " + "".join(f"{label:>10s}" for label, _ in densities) + "  10k-2M nA  block"
    lines = [head]
    figures = {}
    for block, row in sorted(budget.items(), key=lambda item: -item[1][-1]):
        cells = "".join(f"{value * 1e12:10.2f}" for value in row[:-1])
        lines.append(f"noise budget {cells}{row[-1] * 1e9:11.2f}  {block}")
        if block not in ("bench", "filter", "dummy"):
            figures[f"noise_{block}_na"] = row[-1] * 1e9
    return lines, figures


def list_contributors(found, top):
    """The largest contributors, largest first, as text lines without figures."""
    ranked = sorted(found.items(), key=lambda item: -item[1])[:top]
    return [f"noise contributor {value * 1e12:8.3f} pA/rtHz  {device}" for device, value in ranked]


def _parser():
    p = argparse.ArgumentParser(
        description="Figures of merit from saver-biquad wrdata files.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--suffix", default="", help="appended to every figure name")
    sub = p.add_subparsers(dest="kind", required=True)

    k = sub.add_parser("contributors", parents=[common], help="list the largest noise sources")
    k.add_argument("file")
    k.add_argument("--top", type=int, required=True)

    k = sub.add_parser("budget", parents=[common], help="noise shares of each block")
    k.add_argument("--density", action="append", required=True, metavar="LABEL=FILE",
                   help="one-point .noise listing (print all), pA/rtHz per device")
    k.add_argument("--total", required=True, metavar="FILE",
                   help="integrated .noise listing (print all), rms per device")
    k.add_argument("--map", metavar="FILE",
                   help="the drawn core's device names (scripts/core_map.py)")

    k = sub.add_parser("ac", parents=[common], help="f0, Q and gain of H(f)")
    k.add_argument("file")
    k.add_argument("--vector", required=True)

    k = sub.add_parser("thd", parents=[common], help="THD of a linearized transient")
    k.add_argument("file")
    k.add_argument("--vector", required=True)
    k.add_argument("--freq", type=float, required=True)
    k.add_argument("--cycles", type=int, required=True)

    k = sub.add_parser("noise", parents=[common], help="integrated noise and dynamic range")
    k.add_argument("file")
    k.add_argument("ac_file")
    k.add_argument("--vector", required=True)
    k.add_argument("--ac-vector", required=True)
    k.add_argument("--amplitude", type=float, required=True)
    k.add_argument("--fmin", type=float, required=True)
    k.add_argument("--fmax", type=float, required=True)

    k = sub.add_parser("settle", parents=[common], help="wake-up time after release")
    k.add_argument("file")
    k.add_argument("--vector", required=True)
    k.add_argument("--release", type=float, required=True)
    k.add_argument("--tolerance", type=float, required=True)
    k.add_argument("--active",
                   help="column of a reference filter's output, held active at the same input")
    k.add_argument("--active-until", type=float,
                   help="the output's own samples up to this time, before power-down, as the active value")
    k.add_argument("--ready")
    k.add_argument("--threshold", type=float)

    k = sub.add_parser("zin", parents=[common], help="peak input impedance")
    k.add_argument("file")
    k.add_argument("--vector", required=True)
    k.add_argument("--fmin", type=float, required=True)
    k.add_argument("--fmax", type=float, required=True)

    k = sub.add_parser("loop", parents=[common], help="phase margin of a loop gain")
    k.add_argument("file")
    k.add_argument("--vector", required=True)
    return p


def run(args):
    """Figures for parsed arguments."""
    table = read_wrdata(args.file)
    if args.kind == "ac":
        return measure_ac(*table.vector(args.vector, "frequency", True))
    if args.kind == "thd":
        t, y = table.vector(args.vector, "time")
        return measure_thd(t, y, args.freq, args.cycles)
    if args.kind == "noise":
        f, density = table.vector(args.vector, "frequency")
        f_ac, h = read_wrdata(args.ac_file).vector(args.ac_vector,
                                                   "frequency", True)
        return measure_noise(f, density, f_ac, h, args.amplitude,
                             args.fmin, args.fmax)
    if args.kind == "settle":
        t, y = table.vector(args.vector, "time")
        if args.active is not None:
            active = table.vector(args.active, "time")[1]
        else:
            if args.active_until >= args.release:
                raise MeasureError("settle: --active-until must come before"
                                   " the release")
            active = y[t <= args.active_until]
        ready = None
        if args.ready is not None:
            ready = table.vector(args.ready, "time")[1]
        return measure_settle(t, y, args.release, args.tolerance, active,
                              ready, args.threshold)
    if args.kind == "zin":
        f, z = table.vector(args.vector, "frequency", True)
        return measure_zin(f, z, args.fmin, args.fmax)
    if args.kind == "loop":
        return measure_loop(*table.vector(args.vector, "frequency", True))
    raise MeasureError(f"unknown kind '{args.kind}'")


def main(argv=None):
    parser = _parser()
    args = parser.parse_args(argv)
    if args.kind == "contributors":
        try:
            lines = list_contributors(read_contributors(args.file), args.top)
        except MeasureError as err:
            print(f"measure: {args.kind}: {err}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    if args.kind == "budget":
        try:
            densities = []
            for item in args.density:
                label, sep, path = item.partition("=")
                if not sep or not label or not path:
                    raise MeasureError(f"--density '{item}' is not LABEL=FILE")
                densities.append((label, read_contributors(path)))
            drawn = None
            if args.map:
                try:
                    drawn = core_map.read_map(args.map)
                except (core_map.MapError, OSError) as err:
                    raise MeasureError(str(err)) from err
            budget = noise_budget(densities, read_contributors(args.total, "onoise_total"), drawn)
            lines, figures = budget_lines(densities, budget)
        except MeasureError as err:
            print(f"measure: {args.kind}: {err}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        for name, value in figures.items():
            print(f"{name}{args.suffix} = {value:.8g}")
        return 0
    if args.kind == "settle" and (args.active is None) == (args.active_until is None):
        parser.error("settle: give one of --active and --active-until")
    if args.kind == "settle" and (args.ready is None) != (args.threshold is None):
        parser.error("settle: --ready and --threshold go together")
    try:
        figures = run(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as err:
        print(f"measure: {args.kind}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}{args.suffix} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
