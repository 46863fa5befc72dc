"""Tests of scripts/measure.py against known answers.

Files named ngspice_*.txt in tests/cases are ngspice 45 wrdata output of
ideal test circuits; the other case files are broken on purpose.  Most
signals are generated here and written in the same format.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

# One BLAS thread here and in every command-line run
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "measure.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(SCRIPT.parent))
import measure  # noqa: E402

# ngspice constants for thermal noise
BOLTZMANN = 1.38064852e-23
TEMP = 300.15


# ---------------------------------------------------------------- helpers

def write_wrdata(path, scale_name, scale, **vectors):
    """Write vectors as ngspice wrdata does with wr_singlescale, wr_vecnames."""
    names = [scale_name]
    cols = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            cols += [values.real, values.imag]
        else:
            names.append(name)
            cols.append(values.astype(float))
    lines = ["".join(" %-15s" % n for n in names)]
    for row in zip(*cols):
        lines.append("".join("% .8e " % v for v in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def cli(*args):
    """Run the command line; return exit code, stdout, stderr."""
    proc = subprocess.run([sys.executable, str(SCRIPT)] + [str(a) for a in args],
                          capture_output=True, text=True, timeout=60)
    return proc.returncode, proc.stdout, proc.stderr


def cli_ok(*args):
    """Figures of a run that must pass."""
    code, out, err = cli(*args)
    assert code == 0, err
    figures = {}
    for line in out.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, line
        figures[name] = float(value)
    return figures


def cli_fails(*args):
    """Stderr of a run that must fail with no figures."""
    code, out, err = cli(*args)
    assert code != 0
    assert out == ""
    assert err.strip()
    return err


def log_grid(fstart, fstop, per_decade):
    n = int(round(per_decade * math.log10(fstop / fstart))) + 1
    return np.logspace(math.log10(fstart), math.log10(fstop), n)


def bisect(fn, lo, hi, iterations=200):
    """Root of fn between lo and hi, in log space."""
    flo = fn(lo)
    for _ in range(iterations):
        mid = math.sqrt(lo * hi)
        if (fn(mid) > 0) == (flo > 0):
            lo, flo = mid, fn(mid)
        else:
            hi = mid
    return math.sqrt(lo * hi)


def biquad(f, f0=2e6, q=1 / math.sqrt(2), k=1.0):
    s = 2j * math.pi * np.asarray(f)
    w0 = 2 * math.pi * f0
    return k * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def poles(f, a0, *fp):
    t = a0 * np.ones(np.shape(f), dtype=complex)
    for p in fp:
        t = t / (1 + 1j * np.asarray(f) / p)
    return t


# ---------------------------------------------------------------- reader

def test_reader_complex_and_real_columns():
    table = measure.read_wrdata(CASES / "ngspice_ac.txt")
    assert table.scale_name == "frequency"
    assert list(table.vectors) == ["h", "zin"]
    assert np.iscomplexobj(table.vectors["h"])
    assert table.scale[0] == 1e3
    assert table.vectors["h"][0] == pytest.approx(9.99999750e-01 - 7.07106781e-04j)


def test_reader_noise_header_without_trailing_space():
    table = measure.read_wrdata(CASES / "ngspice_noise.txt")
    assert list(table.vectors) == ["onoise_spectrum"]
    assert not np.iscomplexobj(table.vectors["onoise_spectrum"])


def test_reader_name_case_folded():
    table = measure.read_wrdata(CASES / "ngspice_thd.txt")
    t, y = table.vector("I(Vs)", "time")
    assert len(t) == len(y) == 201


@pytest.mark.parametrize("name, message", [
    ("ac_garbled.txt", "fields"),
    ("tran_garbled.txt", "unparsable"),
    ("noise_garbled.txt", "fields"),
    ("noise_nan.txt", "non-finite"),
    ("ac_no_header.txt", "no header"),
    ("ac_two_scales.txt", "appears twice"),
    ("ac_short.txt", "rows"),
    ("absent.txt", "cannot read"),
])
def test_reader_rejects(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(CASES / name)


def test_reader_rejects_inner_blank_line(tmp_path):
    path = write_wrdata(tmp_path / "a.txt", "time", np.arange(12.0),
                        **{"v(out)": np.ones(12)})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:6] + [""] + lines[6:]) + "\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_wrdata(path)


def test_reader_rejects_falling_scale(tmp_path):
    t = np.concatenate((np.arange(8.0), np.arange(8.0)))
    path = write_wrdata(tmp_path / "a.txt", "time", t, **{"v(out)": t})
    with pytest.raises(measure.MeasureError, match="increasing"):
        measure.read_wrdata(path)


def test_vector_type_and_scale_checked():
    table = measure.read_wrdata(CASES / "ngspice_ac.txt")
    with pytest.raises(measure.MeasureError, match="scale"):
        table.vector("h", "time", True)
    with pytest.raises(measure.MeasureError, match="complex"):
        table.vector("h", "frequency")
    noise = measure.read_wrdata(CASES / "ngspice_noise.txt")
    with pytest.raises(measure.MeasureError, match="real"):
        noise.vector("onoise_spectrum", "frequency", True)


# ---------------------------------------------------------------- ac

def exact_ac(f0, q, k):
    def mag(f):
        return abs(biquad(f, f0, q, k))
    ref = mag(1e4)
    # Beyond the peak, or from 10 kHz when there is none
    f_peak = f0 * math.sqrt(max(1 - 1 / (2 * q * q), 0)) if q > 0.7072 else 1e4
    f3 = bisect(lambda f: mag(f) - ref / math.sqrt(2), max(f_peak, 1e4), 100 * f0)
    return f3, q * abs(k) / ref, 20 * math.log10(ref)


def test_ac_butterworth_cli(tmp_path):
    f = log_grid(1e3, 20e6, 100)
    path = write_wrdata(tmp_path / "ac.txt", "frequency", f,
                        h=biquad(f, 2e6, 0.7071))
    fig = cli_ok("ac", path, "--vector", "h")
    assert fig["f0_mhz"] == pytest.approx(2.000, rel=1e-3)
    assert fig["q"] == pytest.approx(0.7071, rel=1e-3)
    assert fig["gain_db"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("f0, q, k", [
    (2e6, 0.5, 1.0),
    (2e6, 1.0, 1.0),
    (2e6, 2.0, 1.0),
    (1e6, 0.7071, 0.5),
    (2e6, 0.7071, -3.0),
])
def test_ac_known_answers(f0, q, k):
    f = log_grid(1e3, 20e6, 100)
    fig = measure.measure_ac(f, biquad(f, f0, q, k))
    f3, q_meas, gain_db = exact_ac(f0, q, k)
    assert fig["f0_mhz"] == pytest.approx(f3 / 1e6, rel=1e-3)
    assert fig["q"] == pytest.approx(q_meas, rel=1e-3)
    assert fig["gain_db"] == pytest.approx(gain_db, abs=1e-3)


def test_ac_ngspice_lc():
    fig = cli_ok("ac", CASES / "ngspice_ac.txt", "--vector", "h")
    assert fig["f0_mhz"] == pytest.approx(2.000, rel=1e-3)
    assert fig["q"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert fig["gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_ac_fails_without_corner():
    f = log_grid(1e3, 1e6, 100)
    with pytest.raises(measure.MeasureError, match="3 dB"):
        measure.measure_ac(f, biquad(f))


def test_ac_fails_on_non_lowpass():
    f = log_grid(1e3, 20e6, 100)
    with pytest.raises(measure.MeasureError, match="pass band"):
        measure.measure_ac(f, 1e6 / (2j * math.pi * f))


def test_ac_fails_without_reference():
    f = log_grid(20e3, 20e6, 100)
    with pytest.raises(measure.MeasureError, match="does not"):
        measure.measure_ac(f, biquad(f))


# ---------------------------------------------------------------- thd

def tran(freq=100e3, periods=12, per_period=100):
    step = 1 / freq / per_period
    return np.arange(periods * per_period + 1) * step


def tone(t, freq, amp, *harmonics, offset=0.0):
    """Sine plus (order, relative amplitude, phase) harmonics."""
    w = 2 * math.pi * freq
    y = amp * np.sin(w * t + 0.3) + offset
    for order, rel, phase in harmonics:
        y = y + rel * amp * np.sin(order * w * t + phase)
    return y


@pytest.mark.parametrize("harmonics, offset, expect", [
    ([(3, 0.01, 1.0)], 0.0, -40.0),
    ([(2, 0.006, 0.2), (3, 0.008, 2.0)], 0.0, -40.0),
    ([(2, 0.003, 0.2), (3, 0.004, 2.0)], 0.0, 20 * math.log10(0.005)),
    ([(3, 0.01, 1.0)], 5e-6, -40.0),
    ([(9, 0.02, 0.0)], -3e-6, 20 * math.log10(0.02)),
    ([(2, 0.1, 0.0)], 0.0, -20.0),
])
def test_thd_known_answers(harmonics, offset, expect):
    t = tran()
    fig = measure.measure_thd(t, tone(t, 100e3, 1e-6, *harmonics, offset=offset),
                              100e3, 10)
    assert fig["thd_db"] == pytest.approx(expect, abs=0.01)
    assert fig["amplitude_ua"] == pytest.approx(1.0, rel=1e-4)


def test_thd_ignores_tenth_harmonic():
    t = tran(per_period=100)
    y = tone(t, 100e3, 2e-6, (3, 0.01, 0.0), (10, 0.1, 0.0))
    fig = measure.measure_thd(t, y, 100e3, 10)
    assert fig["thd_db"] == pytest.approx(-40.0, abs=0.01)
    assert fig["amplitude_ua"] == pytest.approx(2.0, rel=1e-4)


def test_thd_uses_last_periods(tmp_path):
    # Start-up distortion in the first 4 periods only
    t = tran(periods=14)
    y = tone(t, 100e3, 1e-6, (3, 0.01, 1.0))
    y = np.where(t < 4e-5, y + 3e-7 * np.sin(2 * math.pi * 200e3 * t), y)
    path = write_wrdata(tmp_path / "tran.txt", "time", t, **{"i(vout)": y})
    fig = cli_ok("thd", path, "--vector", "i(vout)", "--freq", 100e3,
                 "--cycles", 10)
    assert fig["thd_db"] == pytest.approx(-40.0, abs=0.01)
    assert fig["amplitude_ua"] == pytest.approx(1.0, rel=1e-4)
    # The distorted periods are counted when asked for
    fig = measure.measure_thd(t, y, 100e3, 14)
    assert fig["thd_db"] > -35


def test_thd_ngspice_source():
    fig = cli_ok("thd", CASES / "ngspice_thd.txt", "--vector", "i(vs)",
                 "--freq", 1e6, "--cycles", 3)
    assert fig["thd_db"] == pytest.approx(-40.0, abs=0.01)
    assert fig["amplitude_ua"] == pytest.approx(1.0, rel=1e-3)


def test_thd_fails_on_short_record():
    t = tran(periods=9)
    y = tone(t, 100e3, 1e-6, (3, 0.01, 0.0))
    assert measure.measure_thd(t, y, 100e3, 9)["thd_db"] == pytest.approx(-40, abs=0.01)
    with pytest.raises(measure.MeasureError, match="fewer than 10 periods"):
        measure.measure_thd(t, y, 100e3, 10)


def test_thd_fails_on_uneven_step():
    t = tran()
    t = t + 0.2 * (t[1] - t[0]) * np.sin(np.arange(len(t)))
    with pytest.raises(measure.MeasureError, match="not uniform"):
        measure.measure_thd(t, tone(t, 100e3, 1e-6), 100e3, 10)


def test_thd_fails_on_step_not_dividing_period():
    t = np.arange(1300) * (1e-5 / 97.3)
    with pytest.raises(measure.MeasureError, match="divide"):
        measure.measure_thd(t, tone(t, 100e3, 1e-6), 100e3, 10)


def test_thd_fails_on_coarse_step():
    t = tran(per_period=10)
    with pytest.raises(measure.MeasureError, match="samples per period"):
        measure.measure_thd(t, tone(t, 100e3, 1e-6), 100e3, 10)


# ---------------------------------------------------------------- noise

def ac_file(tmp_path, k=1.0):
    f = log_grid(1e3, 20e6, 100)
    return write_wrdata(tmp_path / "ac.txt", "frequency", f, h=biquad(f, k=k))


def test_noise_white_cli(tmp_path):
    f = log_grid(1.3e3, 17e6, 20)
    noise = write_wrdata(tmp_path / "noise.txt", "frequency", f,
                         onoise_spectrum=np.full(len(f), 1e-12))
    fig = cli_ok("noise", noise, "--vector", "onoise_spectrum",
                 ac_file(tmp_path, k=0.5), "--ac-vector", "h",
                 "--amplitude", 5e-6, "--fmin", 10e3, "--fmax", 2e6)
    rms = 1e-12 * math.sqrt(2e6 - 10e3)
    assert fig["noise_na"] == pytest.approx(1.4107, rel=1e-4)
    assert fig["noise_na"] == pytest.approx(rms * 1e9, rel=1e-6)
    gain = abs(biquad(1e4, k=0.5))
    assert fig["dr_db"] == pytest.approx(
        20 * math.log10(5e-6 / math.sqrt(2) * gain / rms), abs=1e-3)


def test_noise_integrates_power_not_density():
    # PSD linear in f: trapezoid and linear end points are exact
    f = log_grid(1.3e3, 17e6, 20)
    a = 1e-30
    f_ac = log_grid(1e3, 20e6, 100)
    fig = measure.measure_noise(f, np.sqrt(a * f), f_ac, biquad(f_ac),
                                5e-6, 10e3, 2e6)
    rms = math.sqrt(a / 2 * (2e6 ** 2 - 10e3 ** 2))
    assert fig["noise_na"] == pytest.approx(rms * 1e9, rel=1e-6)


def test_noise_band_edges():
    # Density only inside 10 kHz..2 MHz counts
    f = log_grid(1e3, 20e6, 200)
    density = np.where(f < 10e3, 1e-9, np.where(f > 2e6, 1e-9, 1e-12))
    f_ac = log_grid(1e3, 20e6, 100)
    fig = measure.measure_noise(f, density, f_ac, biquad(f_ac), 5e-6, 12e3, 1.9e6)
    assert fig["noise_na"] == pytest.approx(1e-12 * math.sqrt(1.9e6 - 12e3) * 1e9,
                                            rel=1e-6)


def test_noise_ngspice_resistor():
    fig = cli_ok("noise", CASES / "ngspice_noise.txt", "--vector",
                 "onoise_spectrum", CASES / "ngspice_ac.txt", "--ac-vector",
                 "h", "--amplitude", 5e-6, "--fmin", 10e3, "--fmax", 2e6)
    rms = math.sqrt(4 * BOLTZMANN * TEMP * 100e-6 * (2e6 - 10e3))
    assert fig["noise_na"] == pytest.approx(rms * 1e9, rel=1e-4)
    assert fig["dr_db"] == pytest.approx(
        20 * math.log10(5e-6 / math.sqrt(2) / rms), abs=1e-3)


def test_noise_fails_outside_sweep():
    f = log_grid(1e3, 1e6, 20)
    f_ac = log_grid(1e3, 20e6, 100)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.measure_noise(f, np.full(len(f), 1e-12), f_ac, biquad(f_ac),
                              5e-6, 10e3, 2e6)


# ---------------------------------------------------------------- settle

RELEASE = 2e-6
# The output is active until here, then powered down until RELEASE
ACTIVE_END = 0.5e-6


def record(step=5e-9, stop=40e-6):
    return np.arange(int(round(stop / step)) + 1) * step


def wake(t, fn):
    """1 while active, 0 in power-down, fn(time after release) after."""
    x = t - RELEASE
    before = np.where(t < ACTIVE_END, 1.0, 0.0)
    return np.where(x > 0, fn(np.maximum(x, 0)), before)


def own(t, y):
    """The record's own active samples."""
    return y[t <= 0.4e-6]


def last_exit(fn, band, stop):
    """Exact last time |fn - 1| > band, by dense scan and bisection."""
    x = np.linspace(0, stop, 2_000_001)
    out = np.flatnonzero(np.abs(fn(x) - 1) > band)
    lo, hi = x[out[-1]], x[out[-1] + 1]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if abs(fn(np.array([mid]))[0] - 1) > band:
            lo = mid
        else:
            hi = mid
    return lo


@pytest.mark.parametrize("scale, fn, expect", [
    (1e-6, lambda x: 1 - np.exp(-x / 1e-6), 1e-6 * math.log(100)),
    (-1e-6, lambda x: 1 - np.exp(-x / 1e-6), 1e-6 * math.log(100)),
    (1e-6, lambda x: np.where(x < 0.5e-6, 0, 1 - np.exp(-(x - 0.5e-6) / 1e-6)),
     0.5e-6 + 1e-6 * math.log(100)),
    (2e-6, lambda x: 1 + 4 * np.exp(-x / 0.5e-6), 0.5e-6 * math.log(400)),
])
def test_settle_known_answers(scale, fn, expect):
    t = record()
    y = scale * wake(t, fn)
    fig = measure.measure_settle(t, y, RELEASE, 0.01, own(t, y))
    assert fig["t_wake_us"] == pytest.approx(expect * 1e6, rel=1e-3)


def test_settle_ringing():
    def fn(x):
        return 1 - np.exp(-x / 1e-6) * np.cos(2 * math.pi * 2e6 * x)
    t = record()
    y = 3e-6 * wake(t, fn)
    fig = measure.measure_settle(t, y, RELEASE, 0.01, own(t, y))
    expect = last_exit(fn, 0.01, 10e-6)
    assert fig["t_wake_us"] == pytest.approx(expect * 1e6, rel=1e-3)


def bumps(first, second):
    """Fast rise, then half-sine bumps at 3..4 us and 10..11 us."""
    def fn(x):
        y = 1 - np.exp(-x / 0.1e-6)
        for start, height in ((1e-6, first), (8e-6, second)):
            inside = (x > start) & (x < start + 1e-6)
            y = y + np.where(inside, height * np.sin(math.pi * (x - start) / 1e-6), 0)
        return y
    return fn


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_settle_takes_last_exit(first, second, tmp_path):
    t = record()
    y = 1e-6 * wake(t, bumps(first, second))
    path = write_wrdata(tmp_path / "settle.txt", "time", t, **{"i(vout)": y})
    fig = cli_ok("settle", path, "--vector", "i(vout)", "--release", RELEASE,
                 "--tolerance", 0.01, "--active-until", 0.4e-6)
    expect = 8e-6 + 1e-6 - 1e-6 / math.pi * math.asin(0.01 / second)
    assert fig["t_wake_us"] == pytest.approx(expect * 1e6, rel=1e-3)


@pytest.mark.parametrize("ready_at, sign", [(3e-6, -1), (9e-6, 1)])
def test_settle_ready_margin(ready_at, sign, tmp_path):
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - np.exp(-x / 1e-6))
    # Ready ramps 0 to 1.8 V over 100 ns
    ready = np.clip((t - ready_at) / 100e-9, 0, 1) * 1.8
    path = write_wrdata(tmp_path / "settle.txt", "time", t,
                        **{"i(vout)": y, "v(ready)": ready})
    fig = cli_ok("settle", path, "--vector", "i(vout)", "--release", RELEASE,
                 "--tolerance", 0.01, "--active-until", 0.4e-6,
                 "--ready", "v(ready)", "--threshold", 0.9)
    t_wake = 1e-6 * math.log(100)
    t_ready = ready_at + 50e-9 - RELEASE
    assert fig["t_wake_us"] == pytest.approx(t_wake * 1e6, rel=1e-3)
    assert fig["t_ready_us"] == pytest.approx(t_ready * 1e6, rel=1e-4)
    assert fig["ready_margin_us"] == pytest.approx((t_ready - t_wake) * 1e6,
                                                   rel=1e-3)
    assert math.copysign(1, fig["ready_margin_us"]) == sign


def test_settle_ready_first_rise_after_release():
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - np.exp(-x / 1e-6))
    # Pulse before release, low at release, rise at 6 us, glitch at 20 us
    ready = np.where((t > 0.5e-6) & (t < 1.5e-6), 1.8, 0.0)
    ready = ready + np.clip((t - 6e-6) / 100e-9, 0, 1) * 1.8
    ready = np.where((t > 20e-6) & (t < 20.1e-6), 0.0, ready)
    fig = measure.measure_settle(t, y, RELEASE, 0.01, own(t, y), ready, 0.9)
    assert fig["t_ready_us"] == pytest.approx(4.05, rel=1e-4)


def test_settle_ready_time_known_answer():
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - np.exp(-x / 1e-6))
    # High until 0.5 us after release, low, then a 100 ns rise at 5 us
    ready = np.where(t < RELEASE + 0.5e-6, 1.8, 0.0)
    ready = ready + np.clip((t - 5e-6) / 100e-9, 0, 1) * 1.8
    fig = measure.measure_settle(t, y, RELEASE, 0.01, own(t, y), ready, 0.45)
    # The rising edge, a quarter of the way up; the falling one would give 0.5 us
    assert fig["t_ready_us"] == pytest.approx(3.025, rel=1e-4)


def test_settle_ready_always_high_fails():
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - np.exp(-x / 1e-6))
    with pytest.raises(measure.MeasureError, match="ready never rises"):
        measure.measure_settle(t, y, RELEASE, 0.01, own(t, y),
                               np.full(len(t), 1.8), 0.9)


def test_settle_ready_column_missing(tmp_path):
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - np.exp(-x / 1e-6))
    path = write_wrdata(tmp_path / "settle.txt", "time", t, **{"i(vout)": y})
    err = cli_fails("settle", path, "--vector", "i(vout)", "--release", RELEASE,
                    "--tolerance", 0.01, "--active-until", 0.4e-6,
                    "--ready", "v(ready)", "--threshold", 0.9)
    assert "no column 'v(ready)'" in err


def test_settle_ngspice_rc():
    # Written by tests/cases/ngspice_settle.sp: active at 1 V, down from 0.5 us, released
    # at 1 us from e^-0.5 of the way, time constant 1 us, ready through 0.9 V at 3.05 us
    fig = cli_ok("settle", CASES / "ngspice_settle.txt", "--vector", "v(out)",
                 "--release", 1e-6, "--tolerance", 0.01, "--active", "v(ref)",
                 "--ready", "v(rdy)", "--threshold", 0.9)
    t_wake = 0.0005 + math.log((1 - math.exp(-0.5)) / 0.01)
    assert fig["t_wake_us"] == pytest.approx(t_wake, rel=1e-3)
    assert fig["t_ready_us"] == pytest.approx(2.05, rel=1e-4)
    assert fig["ready_margin_us"] == pytest.approx(2.05 - t_wake, rel=1e-3)


def test_settle_ngspice_own_active_samples():
    fig = cli_ok("settle", CASES / "ngspice_settle.txt", "--vector", "v(out)",
                 "--release", 1e-6, "--tolerance", 0.01, "--active-until", 0.45e-6)
    t_wake = 0.0005 + math.log((1 - math.exp(-0.5)) / 0.01)
    assert fig["t_wake_us"] == pytest.approx(t_wake, rel=1e-3)


def test_settle_fails_when_not_settled():
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - np.exp(-x / 10e-6))
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.measure_settle(t, y, RELEASE, 0.01, own(t, y))


def test_settle_fails_on_slow_decay_that_looks_flat():
    # A fast rise to 97%, then a 200 us creep: flat at the record's end, 2.5% short of
    # the active value. Judged against the end of the record it would read 0.35 us.
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - 0.03 * np.exp(-x / 200e-6) - 0.97 * np.exp(-x / 0.1e-6))
    tail = y[t > 36e-6]
    assert np.ptp(tail) < 0.001 * 1e-6
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.measure_settle(t, y, RELEASE, 0.01, own(t, y))


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_settle_fails_off_the_active_value(offset):
    # Settles cleanly, but 2% away from the active value either way
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 + offset - offset * np.exp(-x / 1e-6) - np.exp(-x / 1e-6))
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.measure_settle(t, y, RELEASE, 0.01, own(t, y))


@pytest.mark.parametrize("active, expect", [(1.0, 1e-6 * math.log(100)),
                                            (1.005, 1e-6 * math.log(1 / (0.01005 - 0.005)))])
def test_settle_band_around_active_value(active, expect):
    # The band is centred on the active value, not on the end of the record
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - np.exp(-x / 1e-6))
    fig = measure.measure_settle(t, y, RELEASE, 0.01, np.full(100, active * 1e-6))
    assert fig["t_wake_us"] == pytest.approx(expect * 1e6, rel=2e-3)


def test_settle_fails_when_active_reference_wanders():
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - np.exp(-x / 1e-6))
    active = 1e-6 * (1 + 0.005 * np.sin(np.linspace(0, 6, 100)))
    with pytest.raises(measure.MeasureError, match="not steady"):
        measure.measure_settle(t, y, RELEASE, 0.01, active)


def test_settle_fails_when_active_reference_is_zero():
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - np.exp(-x / 1e-6))
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.measure_settle(t, y, RELEASE, 0.01, np.zeros(100))


def test_settle_active_column_missing():
    err = cli_fails("settle", CASES / "ngspice_settle.txt", "--vector", "v(out)",
                    "--release", 1e-6, "--tolerance", 0.01, "--active", "v(refx)")
    assert "no column 'v(refx)'" in err


@pytest.mark.parametrize("options", [
    [],
    ["--active", "v(ref)", "--active-until", 0.45e-6],
    ["--active-until", 2e-6],
])
def test_settle_active_options_misused(options):
    cli_fails("settle", CASES / "ngspice_settle.txt", "--vector", "v(out)",
              "--release", 1e-6, "--tolerance", 0.01, *options)


def test_settle_fails_when_record_ends_before_release():
    t = record(stop=1.5e-6)
    with pytest.raises(measure.MeasureError, match="before"):
        measure.measure_settle(t, np.ones(len(t)), RELEASE, 0.01, np.ones(10))


def test_settle_fails_without_power_down():
    t = record()
    with pytest.raises(measure.MeasureError, match="never outside"):
        measure.measure_settle(t, np.full(len(t), 1e-6), RELEASE, 0.01,
                               np.full(10, 1e-6))


def test_settle_fails_when_ready_never_rises(tmp_path):
    t = record()
    y = 1e-6 * wake(t, lambda x: 1 - np.exp(-x / 1e-6))
    path = write_wrdata(tmp_path / "settle.txt", "time", t,
                        **{"i(vout)": y, "v(ready)": np.full(len(t), 0.2)})
    err = cli_fails("settle", path, "--vector", "i(vout)", "--release", RELEASE,
                    "--tolerance", 0.01, "--active-until", 0.4e-6,
                    "--ready", "v(ready)", "--threshold", 0.9)
    assert "ready never rises" in err


# ---------------------------------------------------------------- zin

def tank(f, r, f0, q=5.0):
    """Parallel RLC impedance, peak r at f0."""
    x = np.asarray(f) / f0
    return r / (1 + 1j * q * (x - 1 / x))


@pytest.mark.parametrize("z, f_expect", [
    (lambda f: 300 / (1 + 1j * f / 100e3), 12e3),       # falling: at fmin
    (lambda f: 50 * (1 + 1j * f / 100e3), 3.7e6),       # rising: at fmax
    (lambda f: tank(f, 400, 6e6) + 20, 3.7e6),          # peak beyond fmax
])
def test_zin_end_points(z, f_expect):
    f = log_grid(1e3, 20e6, 50)
    fig = measure.measure_zin(f, z(f), 12e3, 3.7e6)
    assert fig["zin_max_freq_mhz"] == pytest.approx(f_expect / 1e6, rel=1e-9)
    assert fig["zin_max_ohm"] == pytest.approx(abs(z(f_expect)), rel=2e-3)


@pytest.mark.parametrize("r1, r2", [(500.0, 1000.0), (1000.0, 500.0)])
def test_zin_picks_largest_peak(r1, r2, tmp_path):
    f = log_grid(1e3, 20e6, 400)
    z = tank(f, r1, 100e3, q=20) + tank(f, r2, 1e6, q=20)
    path = write_wrdata(tmp_path / "zin.txt", "frequency", f, zin=z)
    fig = cli_ok("zin", path, "--vector", "zin", "--fmin", 10e3, "--fmax", 4e6)
    # Largest sample in range; the grid misses the true peak by < 1 %
    band = (f >= 10e3) & (f <= 4e6)
    k = np.argmax(np.abs(z[band]))
    assert fig["zin_max_ohm"] == pytest.approx(abs(z[band][k]), rel=1e-6)
    assert fig["zin_max_freq_mhz"] == pytest.approx(f[band][k] / 1e6, rel=1e-6)
    f_peak = 100e3 if r1 > r2 else 1e6
    assert fig["zin_max_ohm"] == pytest.approx(max(r1, r2), rel=0.01)
    assert fig["zin_max_freq_mhz"] == pytest.approx(f_peak / 1e6, rel=0.01)


def test_zin_ngspice_tank():
    fig = cli_ok("zin", CASES / "ngspice_ac.txt", "--vector", "zin",
                 "--fmin", 10e3, "--fmax", 4e6)
    f = measure.read_wrdata(CASES / "ngspice_ac.txt").scale
    # Parallel R, C and L of the test circuit
    r, c, ind = 8.8857658763, 6.3325739776e-9, 1e-6
    w = 2 * math.pi * f[(f >= 10e3) & (f <= 4e6)]
    z = np.abs(1 / (1 / r + 1j * w * c + 1 / (1j * w * ind)))
    assert fig["zin_max_ohm"] == pytest.approx(z.max(), rel=1e-6)
    assert fig["zin_max_freq_mhz"] == pytest.approx(w[z.argmax()] / 2e6 / math.pi,
                                                    rel=1e-6)


def test_zin_fails_outside_sweep():
    f = log_grid(20e3, 20e6, 50)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.measure_zin(f, tank(f, 100, 1e6), 10e3, 4e6)


# ---------------------------------------------------------------- loop

def exact_loop(a0, *fp):
    def mag(f):
        return abs(poles(f, a0, *fp))
    fc = bisect(lambda f: mag(f) - 1, 1.0, 1e10)
    pm = 180 - sum(math.degrees(math.atan(fc / p)) for p in fp)
    return fc, pm


P2 = 1e3 * math.sqrt(1000 ** 2 / 2 - 1)


@pytest.mark.parametrize("a0, fp", [
    (1000, (1e3, P2)),
    (1000, (1e3, P2, 2e6)),
    (1000, (1e3, 10e3, 20e3)),
    (300, (1e3, 3e6)),
])
def test_loop_known_answers(a0, fp, tmp_path):
    f = log_grid(10, 1e9, 100)
    path = write_wrdata(tmp_path / "loop.txt", "frequency", f, t=poles(f, a0, *fp))
    fig = cli_ok("loop", path, "--vector", "t")
    fc, pm = exact_loop(a0, *fp)
    assert fig["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-3)
    assert fig["pm_deg"] == pytest.approx(pm, abs=0.1)


def test_loop_two_pole_margin_near_45():
    f = log_grid(10, 1e9, 100)
    fig = measure.measure_loop(f, poles(f, 1000, 1e3, P2))
    assert fig["fc_mhz"] == pytest.approx(P2 / 1e6, rel=1e-3)
    assert 45.0 < fig["pm_deg"] < 45.2


def test_loop_negative_margin_not_wrapped():
    f = log_grid(10, 1e9, 100)
    fig = measure.measure_loop(f, poles(f, 1000, 1e3, 10e3, 20e3))
    _, pm = exact_loop(1000, 1e3, 10e3, 20e3)
    assert pm < -30
    assert fig["pm_deg"] == pytest.approx(pm, abs=0.1)


def test_loop_fails_below_one():
    f = log_grid(10, 1e9, 100)
    with pytest.raises(measure.MeasureError, match="below 1"):
        measure.measure_loop(f, poles(f, 0.5, 1e3))


def test_loop_fails_without_crossover():
    f = log_grid(10, 100e3, 100)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.measure_loop(f, poles(f, 1000, 1e3))


def test_loop_fails_on_positive_feedback_sign():
    f = log_grid(10, 1e9, 100)
    with pytest.raises(measure.MeasureError, match="negate"):
        measure.measure_loop(f, -poles(f, 1000, 1e3, P2))


# ---------------------------------------------------------------- command line failures

NOISE_OPTS = ["--ac-vector", "h", "--amplitude", 5e-6, "--fmin", 10e3,
              "--fmax", 2e6]

# kind: (command with FILE placeholder, garbled file, missing-column file)
FAILING = {
    "ac": (["ac", "FILE", "--vector", "h"],
           "ac_garbled.txt", "ac_missing_column.txt"),
    "thd": (["thd", "FILE", "--vector", "i(vout)", "--freq", 1e6, "--cycles", 1],
            "tran_garbled.txt", "tran_missing_column.txt"),
    "noise": (["noise", "FILE", "--vector", "onoise_spectrum",
               CASES / "ngspice_ac.txt"] + NOISE_OPTS,
              "noise_garbled.txt", "noise_missing_column.txt"),
    "settle": (["settle", "FILE", "--vector", "i(vout)", "--release", 2e-8,
                "--tolerance", 0.01, "--active-until", 1e-8],
               "tran_garbled.txt", "tran_missing_column.txt"),
    "zin": (["zin", "FILE", "--vector", "h", "--fmin", 10e3, "--fmax", 4e6],
            "ac_garbled.txt", "ac_missing_column.txt"),
    "loop": (["loop", "FILE", "--vector", "h"],
             "ac_garbled.txt", "ac_missing_column.txt"),
}


def with_file(command, path):
    return [path if a == "FILE" else a for a in command]


@pytest.mark.parametrize("kind", sorted(FAILING))
def test_cli_missing_file(kind, tmp_path):
    command, _, _ = FAILING[kind]
    err = cli_fails(*with_file(command, tmp_path / "absent.txt"))
    assert "cannot read" in err


@pytest.mark.parametrize("kind", sorted(FAILING))
def test_cli_missing_column(kind):
    command, _, missing = FAILING[kind]
    err = cli_fails(*with_file(command, CASES / missing))
    assert "no column" in err


@pytest.mark.parametrize("kind", sorted(FAILING))
def test_cli_garbled(kind):
    command, garbled, _ = FAILING[kind]
    err = cli_fails(*with_file(command, CASES / garbled))
    assert garbled in err


@pytest.mark.parametrize("command", [
    ["noise", CASES / "ngspice_noise.txt", "--vector", "onoise_spectrum",
     CASES / "ac_garbled.txt"] + NOISE_OPTS,
    ["noise", CASES / "noise_nan.txt", "--vector", "onoise_spectrum",
     CASES / "ngspice_ac.txt"] + NOISE_OPTS,
    ["ac", CASES / "ac_short.txt", "--vector", "h"],
    ["ac", CASES / "ac_no_header.txt", "--vector", "h"],
    ["loop", CASES / "ac_two_scales.txt", "--vector", "v(n)"],
    ["thd", CASES / "ngspice_thd.txt", "--vector", "i(vs)", "--freq", 1e6,
     "--cycles", 5],
    ["settle", CASES / "ngspice_settle.txt", "--vector", "v(out)",
     "--release", 13e-6, "--tolerance", 0.01, "--active", "v(ref)"],
    ["settle", CASES / "ngspice_settle.txt", "--vector", "v(out)",
     "--release", 1e-6, "--tolerance", 0.01, "--active", "v(ref)", "--ready", "v(rdy)"],
    ["zin", CASES / "ngspice_noise.txt", "--vector", "onoise_spectrum",
     "--fmin", 10e3, "--fmax", 4e6],
    ["loop", CASES / "ngspice_ac.txt", "--vector", "zin"],
    ["thd", CASES / "ngspice_ac.txt", "--vector", "h", "--freq", 1e6,
     "--cycles", 1],
])
def test_cli_other_failures(command):
    cli_fails(*command)


# ---------------------------------------------------------------- contributors

CONTRIBUTORS = """\
frequency = 1.0000000000e+06
inoise_spectrum = 2.69e-11
onoise.m.xdut.xcore.xfol.xmb.msky130_fd_pr__nfet_01v8 = 7.0e-12
onoise.m.xdut.xcore.xfol.xmb.msky130_fd_pr__nfet_01v8.1overf = 6.0e-12
onoise.m.xdut.xcore.xfol.xmb.msky130_fd_pr__nfet_01v8.id = 3.0e-12
onoise.m.xdut.xcore.xgm1.xmd1.msky130_fd_pr__nfet_01v8 = 2.0e-12
onoise_rs = 3.0e-12
onoise_rs_thermal = 3.0e-12
onoise_rs_1overf = 0.0e+00
onoise_spectrum = 9.0e-12
"""


def test_contributors_rank_devices(tmp_path):
    path = tmp_path / "contributors.txt"
    path.write_text(CONTRIBUTORS)
    found = measure.read_contributors(path)
    assert found == {"xdut.xcore.xfol.xmb": 7.0e-12, "xdut.xcore.xgm1.xmd1": 2.0e-12, "rs": 3.0e-12}
    lines = measure.list_contributors(found, 2)
    assert len(lines) == 2
    assert lines[0].endswith("xdut.xcore.xfol.xmb") and "7.000 pA/rtHz" in lines[0]
    assert lines[1].endswith("rs")


def test_contributors_order_does_not_matter(tmp_path):
    path = tmp_path / "contributors.txt"
    reordered = CONTRIBUTORS.split("\n")
    reordered = [reordered[0], *reordered[6:9], reordered[5], *reordered[2:5], reordered[1], reordered[9]]
    path.write_text("\n".join(reordered) + "\n")
    lines = measure.list_contributors(measure.read_contributors(path), 1)
    assert lines[0].endswith("xdut.xcore.xfol.xmb")


def test_contributors_print_no_figure(tmp_path):
    path = tmp_path / "contributors.txt"
    path.write_text(CONTRIBUTORS)
    code, out, _ = cli("contributors", path, "--top", 3)
    assert code == 0
    assert len(out.strip().split("\n")) == 3
    assert " = " not in out


@pytest.mark.parametrize("text", ["", "frequency = 1e6\n", "onoise_rs 3e-12\n", "onoise_rs = abc\n"])
def test_contributors_garbled_fails(tmp_path, text):
    path = tmp_path / "contributors.txt"
    path.write_text(text)
    code, out, err = cli("contributors", path, "--top", 3)
    assert code != 0 and out == "" and err


def test_contributors_missing_file_fails(tmp_path):
    code, out, err = cli("contributors", tmp_path / "none.txt", "--top", 3)
    assert code != 0 and out == ""


def test_suffix_names_every_figure():
    code, out, _ = cli("ac", CASES / "ngspice_ac.txt", "--vector", "h", "--suffix", "_1mhz")
    assert code == 0
    names = [line.split(" = ")[0] for line in out.strip().split("\n")]
    assert names == ["f0_mhz_1mhz", "q_1mhz", "gain_db_1mhz"]


# ---------------------------------------------------------------- noise budget

BUDGET_POINT = """\
frequency = 1.0000000000e+04
onoise.m.xdut.xcore.xfol.xmb.msky130_fd_pr__nfet_01v8 = 3.0e-12
onoise.m.xdut.xcore.xfol.xmb.msky130_fd_pr__nfet_01v8.1overf = 2.0e-12
onoise.m.xdut.xcore.xfol.xma.msky130_fd_pr__nfet_01v8 = 4.0e-12
onoise.m.xdut.xcore.xgm1.xmd1.msky130_fd_pr__nfet_01v8 = 12.0e-12
onoise_rs = 1.0e-12
onoise_rs_thermal = 1.0e-12
onoise_r.xllp.rb = 0.0
onoise_spectrum = 13.0e-12
"""

BUDGET_TOTAL = """\
inoise_total = 1.0e-06
onoise_total = 9.0e-9
onoise_total.m.xdut.xcore.xfol.xmb.msky130_fd_pr__nfet_01v8 = 6.0e-9
onoise_total.m.xdut.xcore.xfol.xmb.msky130_fd_pr__nfet_01v8.1overf = 5.0e-9
onoise_total.m.xdut.xcore.xfol.xma.msky130_fd_pr__nfet_01v8 = 8.0e-9
onoise_total.m.xdut.xcore.xgm1.xmd1.msky130_fd_pr__nfet_01v8 = 1.0e-9
onoise_total_rs = 2.0e-9
onoise_total_rs_thermal = 2.0e-9
onoise_total_r.xllp.rb = 0.0
"""


def budget_files(tmp_path, point=BUDGET_POINT, total=BUDGET_TOTAL):
    (tmp_path / "p.txt").write_text(point)
    (tmp_path / "t.txt").write_text(total)
    return ["--density", f"10k={tmp_path / 'p.txt'}", "--total", str(tmp_path / "t.txt")]


def figures_of(out):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in out.strip().split("\n")) if _}


def test_budget_adds_squares_by_block(tmp_path):
    code, out, _ = cli("budget", *budget_files(tmp_path))
    assert code == 0
    figures = figures_of(out)
    # xfol: sqrt(6^2 + 8^2) = 10 nA; gm1 1 nA; the source and load are bench parts
    assert figures == pytest.approx({"noise_xfol_na": 10.0, "noise_xgm1_na": 1.0})
    rows = [line for line in out.split("\n") if line.startswith("noise budget ") and "block" not in line]
    assert rows[0].split()[-1] == "xfol" and rows[0].split()[2] == "5.00"
    assert rows[1].split()[-1] == "bench" and rows[1].split()[-1 - 1] == "2.00"
    assert rows[2].split()[-1] == "xgm1" and rows[2].split()[2] == "12.00"


def test_budget_total_ranks_blocks_not_the_point(tmp_path):
    # gm1 is the largest at 10 kHz but the smallest integrated: the order follows the integral
    _, out, _ = cli("budget", *budget_files(tmp_path))
    blocks = [line.split()[-1] for line in out.split("\n") if line.startswith("noise budget ")][1:]
    assert blocks == ["xfol", "bench", "xgm1"]


def test_block_of_names():
    assert measure.block_of("xdut.xcore.xgm2.xmt") == "xgm2"
    assert measure.block_of("r.xdut.xcore.xbias.rx") == "xbias"
    assert measure.block_of("xdut.cw1") == "filter"
    assert measure.block_of("rs") == "bench"
    assert measure.block_of("r.xllp.rb") == "bench"


def test_budget_device_lists_must_agree(tmp_path):
    point = BUDGET_POINT.replace("xgm1.xmd1", "xgm1.xmd9")
    code, out, err = cli("budget", *budget_files(tmp_path, point=point))
    assert code != 0 and out == "" and "different devices" in err


@pytest.mark.parametrize("total", ["", "onoise_total = 9e-9\n", "onoise_total_rs 2e-9\n",
                                   BUDGET_TOTAL.replace("8.0e-9", "eight")])
def test_budget_garbled_total_fails(tmp_path, total):
    code, out, err = cli("budget", *budget_files(tmp_path, total=total))
    assert code != 0 and out == "" and err


def test_budget_missing_file_fails(tmp_path):
    args = budget_files(tmp_path)
    (tmp_path / "p.txt").unlink()
    code, out, err = cli("budget", *args)
    assert code != 0 and out == ""


def test_budget_density_needs_a_label(tmp_path):
    args = budget_files(tmp_path)
    args[1] = str(tmp_path / "p.txt")
    code, out, err = cli("budget", *args)
    assert code != 0 and out == "" and "LABEL=FILE" in err
