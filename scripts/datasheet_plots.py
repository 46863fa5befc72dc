#!/usr/bin/env python3
"""The plots of doc/datasheet.md, from a signoff run's folders and the model's records.

Reads every input first and draws nothing unless all of them are sound: a missing or
garbled file, or a bench's figures that the run's values.csv does not name, stops it
with a message and a non-zero exit.
"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

os.environ.setdefault("MPLBACKEND", "Agg")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_table  # noqa: E402
import measure  # noqa: E402
import record_table  # noqa: E402

AC_CORNERS = ("tt", "ss_cold", "ff_hot")
# Lower end of the noise integral, as in the dr row
NOISE_FMIN = 10e3
# pd high from tpd to tpd + tpdlen of benches/wake.sp
WAKE_PD_S = (1e-6, 6e-6)
# Largest PNG accepted in the documents
MAX_PNG_BYTES = 300_000
DPI = 100
PLOTS = ("response", "noise", "wake", "tuning", "thd")
# Limits drawn on the model plots: the q and thd rows
Q_LIMITS = (0.64, 0.78)
THD_LIMIT_DB = -40


class PlotError(Exception):
    """A plot cannot be drawn from the given inputs."""


# ---------------------------------------------------------------- inputs

def read_table(path):
    if not Path(path).is_file():
        raise PlotError(f"{path}: no such file")
    try:
        return measure.read_wrdata(path)
    except measure.MeasureError as err:
        raise PlotError(str(err)) from None


def magnitude_db(path, vector="h"):
    """Frequency and |H| in dB of an AC wrdata file, complex or magnitude column."""
    table = read_table(path)
    if table.scale_name != "frequency":
        raise PlotError(f"{path}: scale is '{table.scale_name}', expected 'frequency'")
    if vector not in table.vectors:
        raise PlotError(f"{path}: no column '{vector}' (columns: {', '.join(table.vectors)})")
    h = np.abs(table.vectors[vector])
    if np.any(h <= 0):
        raise PlotError(f"{path}: |{vector}| is zero or negative")
    if table.scale[0] <= 0:
        raise PlotError(f"{path}: frequency starts at {table.scale[0]:g} Hz")
    return table.scale, 20.0 * np.log10(h)


def running_noise(f, density, fmin):
    """Frequencies from fmin and the rms noise integrated from fmin up to each (trapezoid on the PSD)."""
    if not f[0] <= fmin < f[-1]:
        raise PlotError(f"noise: {fmin:g} Hz outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    if np.any(density < 0):
        raise PlotError("noise: negative density")
    psd = density ** 2
    keep = f > fmin
    ff = np.concatenate(([fmin], f[keep]))
    pp = np.concatenate(([np.interp(fmin, f, psd)], psd[keep]))
    power = np.concatenate(([0.0], np.cumsum(0.5 * (pp[1:] + pp[:-1]) * np.diff(ff))))
    return ff, np.sqrt(power)


def noise_density(path, vector="onoise_spectrum"):
    table = read_table(path)
    try:
        f, density = table.vector(vector, "frequency")
    except measure.MeasureError as err:
        raise PlotError(str(err)) from None
    return f, density


def wake_wave(path):
    """Time, ilp and v(ready) of the wake bench."""
    table = read_table(path)
    try:
        t, ilp = table.vector("ilp", "time")
        ready = table.vector("v(ready)", "time")[1]
    except measure.MeasureError as err:
        raise PlotError(str(err)) from None
    return t, ilp, ready


def read_record(path, columns):
    """{column: array} of a model record CSV with exactly these columns in its header."""
    try:
        with open(path, newline="") as fh:
            reader = csv.reader(fh)
            header = next(reader, None)
            if header is None or [h.strip() for h in header] != list(columns):
                raise PlotError(f"{path}: header is not {','.join(columns)}")
            rows = []
            for n, line in enumerate(reader, start=2):
                if not line or not "".join(line).strip():
                    continue
                if len(line) != len(columns):
                    raise PlotError(f"{path}:{n}: {len(line)} fields, header has {len(columns)}")
                try:
                    row = [float(x) for x in line]
                except ValueError:
                    raise PlotError(f"{path}:{n}: unparsable line {','.join(line)!r}") from None
                if not all(math.isfinite(x) for x in row):
                    raise PlotError(f"{path}:{n}: non-finite value")
                rows.append(row)
    except OSError as err:
        raise PlotError(f"{path}: {err.strerror}") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data lines, at least 2 needed")
    data = np.array(rows)
    return {c: data[:, i] for i, c in enumerate(columns)}


def bench_view(values, rows, bench, where):
    """The view of a bench's run at one corner, from the netlist marks in values.csv."""
    figures = {r["name"] for r in rows if r["figure"].split(".")[0] == bench}
    marks = {m for name, w, _, _, m in values if name in figures and w == where}
    if not marks:
        raise PlotError(f"values.csv has no figure of bench '{bench}' at {where},"
                        " so the view of its run is unknown")
    try:
        views = sorted({datasheet_table.view_of(bench, m) for m in marks})
    except datasheet_table.TableError as err:
        raise PlotError(str(err)) from None
    return "; ".join(views)


def read_values(spec):
    path = Path(spec) / "values.csv"
    try:
        return record_table.read_values(path)
    except record_table.RecordError as err:
        raise PlotError(str(err)) from None


# ---------------------------------------------------------------- drawing

def draw_all(data, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    out.mkdir(parents=True, exist_ok=True)
    written = []

    if "response" in data:
        curves, caption = data["response"]
        fig, ax = plt.subplots(figsize=(6.4, 4.0))
        for corner, (f, db) in curves.items():
            ax.semilogx(f, db, label=corner)
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("|ilp / iin| (dB)")
        ax.grid(True, which="both", lw=0.3)
        ax.legend()
        ax.set_title(f"Low-pass response at nominal tuning\n{caption}")
        written.append(_finish(plt, fig, out / "response.png"))

    if "noise" in data:
        f, density, ff, rms, caption = data["noise"]
        fig, ax = plt.subplots(figsize=(6.4, 4.0))
        ax.loglog(f, density * 1e12, color="C0")
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("output noise density (pA/rtHz)", color="C0")
        ax.grid(True, which="both", lw=0.3)
        ax2 = ax.twinx()
        ax2.semilogx(ff, rms * 1e9, color="C1")
        ax2.set_ylabel(f"rms from {NOISE_FMIN / 1e3:g} kHz (nA)", color="C1")
        ax2.set_ylim(bottom=0)
        ax.set_title(f"Output noise on ilp and its running integral\n{caption}")
        written.append(_finish(plt, fig, out / "noise.png"))

    if "wake" in data:
        t, ilp, ready, caption = data["wake"]
        fig, (ax, axr) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4),
                                      gridspec_kw={"height_ratios": [3, 1]})
        ax.plot(t * 1e6, ilp * 1e6)
        ax.axvspan(WAKE_PD_S[0] * 1e6, WAKE_PD_S[1] * 1e6, color="0.9", label="pd high")
        ax.legend(loc="upper right")
        ax.set_ylabel("ilp (uA)")
        ax.grid(True, lw=0.3)
        axr.plot(t * 1e6, ready, color="C2")
        axr.set_ylabel("ready (V)")
        axr.set_xlabel("time (us)")
        axr.grid(True, lw=0.3)
        ax.set_title(f"Wake from power-down, 2 uA DC input\n{caption}")
        written.append(_finish(plt, fig, out / "wake.png"))

    if "tuning" in data:
        rec, caption = data["tuning"]
        fig, ax = plt.subplots(figsize=(6.4, 4.0))
        ax.plot(rec["ibias_ua"], rec["f0_mhz"], "o-", color="C0")
        ax.set_xlabel("ibias1 = ibias2 (uA)")
        ax.set_ylabel("f0 (MHz)", color="C0")
        ax.grid(True, lw=0.3)
        ax2 = ax.twinx()
        ax2.plot(rec["ibias_ua"], rec["q"], "s--", color="C1")
        ax2.set_ylabel("Q", color="C1")
        ax2.axhspan(*Q_LIMITS, color="C1", alpha=0.08)
        ax2.set_ylim(min(0.6, rec["q"].min() - 0.02), max(0.82, rec["q"].max() + 0.02))
        ax.set_title(f"f0 and Q against the tuning currents\n{caption}")
        written.append(_finish(plt, fig, out / "tuning.png"))

    if "thd" in data:
        rec, caption = data["thd"]
        fig, ax = plt.subplots(figsize=(6.4, 4.0))
        ax.plot(rec["amplitude_ua"], rec["thd_db"], "o-")
        ax.set_xlabel("input amplitude (uA peak)")
        ax.set_ylabel("THD (dB)")
        ax.axhline(THD_LIMIT_DB, color="0.5", ls="--", lw=0.8)
        ax.grid(True, lw=0.3)
        ax.set_title(f"THD at 200 kHz against input amplitude\n{caption}")
        written.append(_finish(plt, fig, out / "thd.png"))
    return written


def _finish(plt, fig, path):
    fig.tight_layout()
    # Generator named, no version stamp, so a rebuild from the same run is byte-identical
    fig.savefig(path, dpi=DPI, metadata={"Software": "scripts/datasheet_plots.py"})
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > MAX_PNG_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")
    return path


# ---------------------------------------------------------------- command line

def gather(args, only):
    """Every input of the chosen plots, read and checked; nothing drawn yet."""
    rows = None
    data = {}
    spec = Path(args.spec) if args.spec else None
    if {"response", "noise", "wake"} & only:
        try:
            rows = datasheet_table.read_rows(args.config)
        except datasheet_table.TableError as err:
            raise PlotError(str(err)) from None
    if {"response", "noise"} & only and spec is None:
        raise PlotError("--spec is needed for the response and noise plots")

    if "response" in only:
        values = read_values(spec)
        curves, views = {}, set()
        for corner in AC_CORNERS:
            curves[corner] = magnitude_db(spec / "ac" / corner / "ac.txt")
            views.add(bench_view(values, rows, "ac", corner))
        data["response"] = (curves, f"{args.run}, {'; '.join(sorted(views))},"
                                    f" {', '.join(AC_CORNERS)}")

    if "noise" in only:
        values = read_values(spec)
        f, density = noise_density(spec / "noise" / "tt" / "noise.txt")
        ff, rms = running_noise(f, density, NOISE_FMIN)
        view = bench_view(values, rows, "noise", "tt")
        data["noise"] = (f, density, ff, rms, f"{args.run}, {view}, tt")

    if "wake" in only:
        wspec = Path(args.wake_spec) if args.wake_spec else spec
        if wspec is None:
            raise PlotError("--spec or --wake-spec is needed for the wake plot")
        t, ilp, ready = wake_wave(wspec / "wake" / "tt" / "wake.txt")
        view = bench_view(read_values(wspec), rows, "wake", "tt")
        data["wake"] = (t, ilp, ready, f"{args.wake_run or args.run}, {view}, tt")

    if "tuning" in only:
        if not args.tuning:
            raise PlotError("the tuning plot needs --tuning, the model's record of f0 and Q")
        rec = read_record(args.tuning, ("scale", "ibias_ua", "f0_mhz", "q"))
        data["tuning"] = (rec, f"model, {Path(args.tuning).name}")

    if "thd" in only:
        if not args.thd:
            raise PlotError("the THD plot needs --thd, the model's record of THD")
        rec = read_record(args.thd, ("amplitude_ua", "thd_db"))
        data["thd"] = (rec, f"model, {Path(args.thd).name}")
    return data


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--config", default="signoff/saver_biquad.toml", help="signoff configuration")
    p.add_argument("--spec", help="spec folder of the run: BENCH/CORNER/ and values.csv")
    p.add_argument("--run", default="signoff run", help="words naming that run in the titles")
    p.add_argument("--wake-spec", help="spec folder of another run for the wake plot")
    p.add_argument("--wake-run", help="words naming that run")
    p.add_argument("--tuning", help="model record: scale,ibias_ua,f0_mhz,q")
    p.add_argument("--thd", help="model record: amplitude_ua,thd_db")
    p.add_argument("--only", help=f"comma-separated plots out of {','.join(PLOTS)}; default all")
    p.add_argument("--out", required=True, help="folder of the PNGs")
    args = p.parse_args(argv)
    only = set(PLOTS)
    if args.only:
        only = set(args.only.split(","))
        if not only <= set(PLOTS):
            p.error(f"--only: unknown plot {', '.join(sorted(only - set(PLOTS)))}")
    try:
        data = gather(args, only)
        for path in draw_all(data, Path(args.out)):
            print(f"datasheet_plots: wrote {path}")
    except PlotError as err:
        print(f"datasheet_plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
