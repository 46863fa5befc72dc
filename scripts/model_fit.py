"""Parameters of the real-number model from the block sweeps, and its impulse response.

Used by scripts/model_bench.py and scripts/model_records.py.
"""

import math
from pathlib import Path

import numpy as np

# Low-frequency point for the first estimate of f0
F_LOW = 100e3
# Largest excess phase that one section stands for, degrees
MAX_PHASE = 45.0
# A phase-lead section is a zero with its pole this many times higher
PHASE_LEAD_RATIO = 10.0
# The impulse response must have fallen this far in the last tenth of the record
DECAY = 1e-6
# Paths of the model and the block vector of each
PATHS = (("1p", "g1p"), ("1n", "g1n"), ("2p", "g2p"), ("2n", "g2n"), ("f", "a_f"))


class FitError(Exception):
    """The block data do not give a model."""


def _at(f, v, fx):
    """Complex v at fx, interpolated in log f, real and imaginary parts apart."""
    if not f[0] <= fx <= f[-1]:
        raise FitError(f"{fx:g} Hz outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    lf = np.log10(f)
    return complex(np.interp(math.log10(fx), lf, np.real(v)),
                   np.interp(math.log10(fx), lf, np.imag(v)))


def section(g, f0, low):
    """Signed gain, zero and pole (Hz, 0 for none) for a path worth g at f0 and low below.

    A lag is one pole; a phase-lead section is a zero with its pole PHASE_LEAD_RATIO times
    higher. The gain is low, the path's magnitude at low frequency, with the sign of g; the
    section sets only the phase at f0.
    """
    if g.real == 0:
        raise FitError("path with no in-phase part")
    sign = 1.0 if g.real > 0 else -1.0
    phase = math.degrees(math.atan2(g.imag * sign, g.real * sign))
    if abs(phase) > MAX_PHASE:
        raise FitError(f"excess phase {phase:.1f} deg, more than {MAX_PHASE:g}")
    if not low > 0:
        raise FitError("low-frequency magnitude not positive")
    if phase < 0:
        fp = f0 / math.tan(math.radians(-phase))
        return sign * low, 0.0, fp
    if phase == 0:
        return sign * low, 0.0, 0.0
    # atan(x) - atan(x / r) rises from 0 up to x = sqrt(r)
    target = math.radians(phase)
    lo, hi = 0.0, math.sqrt(PHASE_LEAD_RATIO)
    if math.atan(hi) - math.atan(hi / PHASE_LEAD_RATIO) < target:
        raise FitError(f"phase lead of {phase:.1f} deg beyond one phase-lead section")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if math.atan(mid) - math.atan(mid / PHASE_LEAD_RATIO) < target:
            lo = mid
        else:
            hi = mid
    x = 0.5 * (lo + hi)
    fz = f0 / x
    return sign * low, fz, PHASE_LEAD_RATIO * fz


def fit(blocks, c1_units, c2_units, plate):
    """Model parameters from the block sweeps.

    blocks holds the frequency scale "f" and complex vectors g1p, g1n (gm1's outputs for
    1 V on z1), g2p, g2n (gm2's for 1 V on z2), y1, y2 (admittance of the core's z1 and
    z2 ports), ycu (one MIM unit) and a_f (zc2 over the current into f).
    """
    f = np.asarray(blocks["f"])
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise FitError("frequency scale not positive and increasing")
    for name in ("g1p", "g1n", "g2p", "g2n", "y1", "y2", "ycu", "a_f"):
        if name not in blocks:
            raise FitError(f"no block vector {name}")
        if len(blocks[name]) != f.size:
            raise FitError(f"{name} has {len(blocks[name])} points, the scale {f.size}")

    def cap(y, fx):
        # capacitance interpolated, not the admittance, which rises with f
        return _at(f, np.imag(y) / (2 * math.pi * f), fx).real

    low = {name: abs(_at(f, blocks[name], F_LOW)) for _, name in PATHS}
    c_unit = cap(blocks["ycu"], F_LOW)
    if c_unit <= 0:
        raise FitError(f"MIM unit capacitance {c_unit:g} F, not positive")
    c1 = c1_units * (c_unit + plate) + cap(blocks["y1"], F_LOW)
    c2 = c2_units * (c_unit + plate) + cap(blocks["y2"], F_LOW)
    if c1 <= 0 or c2 <= 0:
        raise FitError("node capacitance not positive")
    f0 = math.sqrt(low["a_f"] * low["g1n"] * low["g2n"] / (c1 * c2)) / (2 * math.pi)
    if not f0 > 0:
        raise FitError("no transconductance")

    # Port capacitances at f0, where they count. Each path keeps its gain at F_LOW and
    # takes a section for its phase at f0: a section fitted to the magnitude at f0 put the
    # third cut's f0 3.4% and its pass-band gain 0.23 dB off, since the lags there barely
    # lower the magnitude.
    c1 = c1_units * (cap(blocks["ycu"], f0) + plate) + cap(blocks["y1"], f0)
    c2 = c2_units * (cap(blocks["ycu"], f0) + plate) + cap(blocks["y2"], f0)
    par = {"c1": c1, "c2": c2, "c_unit": cap(blocks["ycu"], f0), "f0_blocks": f0}
    for path, name in PATHS:
        gain, fz, fp = section(_at(f, blocks[name], f0), f0, low[name])
        par["a_f" if path == "f" else name] = gain
        par[f"fz_{path}"] = fz
        par[f"fp_{path}"] = fp
    return par


def noise_fit(s_lo, s_hi, f_lo, f_hi):
    """White density and 1/f corner of S^2 = w^2 (1 + fc / f) through two densities."""
    if not (0 < f_lo < f_hi):
        raise FitError("noise points must be 0 < f_lo < f_hi")
    if not (s_lo > 0 and s_hi > 0):
        raise FitError("noise densities must be positive")
    w2fc = (s_lo ** 2 - s_hi ** 2) / (1.0 / f_lo - 1.0 / f_hi)
    w2 = s_hi ** 2 - w2fc / f_hi
    if w2fc < 0 or w2 <= 0:
        raise FitError(f"densities {s_lo:g} at {f_lo:g} Hz and {s_hi:g} at {f_hi:g} Hz"
                       " are not white with a 1/f part")
    return {"noise_w": math.sqrt(w2), "noise_fc": w2fc / w2}


def write_par(path, par, source):
    """The model's parameter file; keys the model does not read stay in comments."""
    order = ["c1", "c2", "g1p", "g1n", "g2p", "g2n", "a_f",
             "fz_1p", "fp_1p", "fz_1n", "fp_1n", "fz_2p", "fp_2p", "fz_2n", "fp_2n",
             "fz_f", "fp_f", "i_nom", "gm_exp", "idd", "noise_w", "noise_fc",
             "thd_db", "thd_amp", "t_bias", "seed"]
    lines = [f"# saver_biquad model parameters: {source}"]
    for key in ("c_unit", "f0_blocks"):
        if key in par:
            lines.append(f"# {key} {par[key]:.9g}")
    for key in order:
        if key in par:
            lines.append(f"{key} {par[key]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_par(path):
    """{name: value} of a parameter file."""
    par = {}
    for lineno, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            par[words[0]] = float(words[1])
        except ValueError:
            raise FitError(f"{path}:{lineno}: unparsed line {line!r}") from None
    return par


def read_record(path):
    """Step, input and ilp of a model bench record (model/tb_saver_biquad.sv)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise FitError(f"{path}: {err.strerror}") from None
    if not lines or not lines[0].startswith("# step "):
        raise FitError(f"{path}: no '# step' header")
    try:
        step = float(lines[0].split()[2])
    except (IndexError, ValueError):
        raise FitError(f"{path}: unparsed header {lines[0]!r}") from None
    if not step > 0:
        raise FitError(f"{path}: step {step:g} not positive")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            row = [float(w) for w in words]
        except ValueError:
            raise FitError(f"{path}:{lineno}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise FitError(f"{path}:{lineno}: non-finite value")
        rows.append(row)
    if len(rows) < 10:
        raise FitError(f"{path}: {len(rows)} rows, at least 10 needed")
    data = np.array(rows)
    return step, data[:, 0], data[:, 1]


def impulse_response(u, y, step, f):
    """H(f) of a record whose input is one non-zero sample."""
    hits = np.flatnonzero(u)
    if hits.size != 1:
        raise FitError(f"input has {hits.size} non-zero samples, an impulse has one")
    k = int(hits[0])
    yy = y[k:]
    peak = np.max(np.abs(yy))
    if peak == 0:
        raise FitError("no response to the impulse")
    tail = yy[int(0.9 * yy.size):]
    if np.max(np.abs(tail)) > DECAY * peak:
        raise FitError("impulse response has not decayed by the end of the record")
    if np.max(f) >= 0.5 / step:
        raise FitError(f"{np.max(f):g} Hz at or above the Nyquist frequency")
    m = np.arange(yy.size)
    h = np.array([np.sum(yy * np.exp(-2j * math.pi * fx * m * step)) for fx in f])
    return h / u[k]


def write_ac(path, f, h):
    """H(f) as a wrdata file with wr_singlescale and wr_vecnames."""
    lines = [" frequency h h"]
    lines += [f" {fx:.12e} {hx.real:.12e} {hx.imag:.12e}" for fx, hx in zip(f, h)]
    Path(path).write_text("\n".join(lines) + "\n")
