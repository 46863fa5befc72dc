#!/usr/bin/env python3
"""Records of the real-number model, too long for CI: THD, output spectrum, tuning, speed.

Each takes the parameter file of a `signoff sim ... model --corner tt` run and writes a
Markdown record with the command that made it.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# one BLAS thread
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_fit  # noqa: E402
import model_bench  # noqa: E402

SOURCES = [ROOT / "model/tb_saver_biquad.sv", ROOT / "model/saver_biquad.sv",
           ROOT / "rtl/saver_seq.sv"]
THD_FREQ = 200e3
THD_AMPS_UA = (1, 2, 5, 10, 15, 20)
TUNE_SCALES = (0.42, 0.6, 1.0, 1.6, 2.38)
SPECTRUM_T = 2e-3
SPECTRUM_SEG = 2 ** 16
SPECTRUM_POINTS = (10e3, 30e3, 100e3, 300e3, 1e6, 2e6, 4e6)
SPEED_T = 100e-6


class RecordError(Exception):
    pass


def build(work, noise):
    vvp = work / f"tb_{int(noise)}.vvp"
    if not vvp.exists():
        proc = subprocess.run(["iverilog", "-g2012", f"-Ptb_saver_biquad.NOISE_EN={int(noise)}",
                               "-o", str(vvp), *map(str, SOURCES)],
                              capture_output=True, text=True)
        if proc.returncode != 0:
            raise RecordError(f"iverilog: {proc.stdout}{proc.stderr}")
    return vvp


def run_model(work, par, noise, name, args):
    """Run the model bench; returns the record's step, input and ilp, and the run time."""
    vvp = build(work, noise)
    out = work / f"{name}.txt"
    start = time.perf_counter()
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+saver_par={par}", f"+out={out}", *args],
                          capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    text = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"ERROR|FATAL", text):
        raise RecordError(f"vvp {name}: {text.strip()[-400:]}")
    try:
        step, u, y = model_fit.read_record(out)
    except model_fit.FitError as err:
        raise RecordError(str(err)) from None
    return step, u, y, elapsed


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines)


def thd(work, par):
    rows = []
    for amp in THD_AMPS_UA:
        step, u, y, _ = run_model(work, par, False, f"thd_{amp}",
                                  ["+wave=sine", f"+amp={amp * 1e-6}", f"+freq={THD_FREQ}",
                                   "+t_rec=20e-6"])
        t = np.arange(y.size) * step
        got = measure.measure_thd(t, y, THD_FREQ, 2)
        rows.append([f"{amp}", f"{got['amplitude_ua']:.3f}", f"{got['thd_db']:.1f}"])
    p = model_fit.read_par(par)
    thd_db = p.get("thd_db", -43.4)
    thd_amp = p.get("thd_amp", 5e-6)
    a3 = 4 * 10 ** (thd_db / 20) / thd_amp ** 2
    text = ("THD of ilp against the input amplitude at 200 kHz, over the last two periods of a "
            "20 us sine, noise off. The model's only distortion is the cubic term at the input, "
            f"set by {thd_db:g} dB at {thd_amp * 1e6:g} uA; it folds over at "
            f"1/sqrt(3 a3) = {1e6 / math.sqrt(3 * a3):.1f} uA, so the rows above 10 uA show "
            "the model's limit, not the circuit's.\n\n"
            + table(["input peak (uA)", "ilp fundamental (uA)", "THD (dB)"], rows))
    return text


def spectrum(work, par):
    step, u, y, elapsed = run_model(work, par, True, "spectrum",
                                    ["+wave=none", f"+t_rec={SPECTRUM_T}"])
    fs = 1.0 / step
    seg = SPECTRUM_SEG
    win = np.hanning(seg)
    starts = range(0, y.size - seg + 1, seg // 2)
    psd = np.zeros(seg // 2 + 1)
    for k in starts:
        x = y[k:k + seg] - np.mean(y[k:k + seg])
        psd += np.abs(np.fft.rfft(x * win)) ** 2
    psd *= 2.0 / (fs * np.sum(win ** 2) * len(starts))
    f = np.fft.rfftfreq(seg, step)
    p = model_fit.read_par(par)
    w, fc = p["noise_w"], p["noise_fc"]
    # the ideal shape: input-referred density through the model's own H(f)
    _, ui, yi, _ = run_model(work, par, False, "spectrum_h",
                             ["+wave=impulse", "+amp=1e-7", "+t_rec=20e-6"])
    h = model_fit.impulse_response(ui, yi, step, np.array(SPECTRUM_POINTS))
    rows = []
    for fx, hx in zip(SPECTRUM_POINTS, h):
        band = (f > 0.8 * fx) & (f < 1.25 * fx)
        if not np.any(band):
            raise RecordError(f"no spectrum bin near {fx:g} Hz")
        got = math.sqrt(np.mean(psd[band]))
        want = w * math.sqrt(1 + fc / fx) * abs(hx)
        rows.append([f"{fx / 1e3:g}", f"{got * 1e12:.1f}", f"{want * 1e12:.1f}"])
    band = (f >= 10e3) & (f <= 2e6)
    total = math.sqrt(np.sum(psd[band]) * (f[1] - f[0]))
    text = (f"Output noise of ilp with no input, {SPECTRUM_T * 1e3:g} ms at the model's 2.5 ns "
            f"step, seed 1; Welch average of {len(starts)} Hann segments of {seg} points "
            f"({fs / seg / 1e3:.1f} kHz bins), each density the mean over 0.8 to 1.25 times its "
            f"frequency. The fit is noise_w {w * 1e12:.1f} pA/rtHz with a corner of "
            f"{fc / 1e3:.0f} kHz, through the model's own |H|.\n\n"
            + table(["f (kHz)", "model (pA/rtHz)", "fit x |H| (pA/rtHz)"], rows)
            + f"\n\nIntegrated from 10 kHz to 2 MHz: {total * 1e9:.1f} nA rms "
            f"(record run in {elapsed:.1f} s).")
    return text


def tuning(work, par):
    rows = []
    f = model_bench.measure_grid()
    for scale in TUNE_SCALES:
        step, u, y, _ = run_model(work, par, False, f"tune_{scale}",
                                  ["+wave=impulse", "+amp=1e-7", "+t_rec=40e-6",
                                   f"+scale={scale}"])
        h = model_fit.impulse_response(u, y, step, f)
        got = measure.measure_ac(f, h)
        rows.append([f"{scale:g}", f"{10 * scale:.1f}", f"{got['f0_mhz']:.3f}",
                     f"{got['q']:.3f}", f"{got['gain_db']:.2f}"])
    text = ("f0 and Q of the model over the tuning range, both tuning currents scaled "
            "together, from the impulse response (scripts/measure.py ac).\n\n"
            + table(["scale", "ibias1 = ibias2 (uA)", "f0 (MHz)", "Q", "gain (dB)"], rows))
    return text


def speed(work, par, run_dir):
    _, _, _, t_model = run_model(work, par, False, "speed",
                                 ["+wave=sine", "+amp=5e-6", f"+freq={THD_FREQ}",
                                  f"+t_rec={SPEED_T}"])
    header = run_dir / "header.spice"
    netlist = run_dir / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise RecordError(f"missing {path}")
    deck = model_bench.head("saver_biquad model: transistor filter, 100 us record",
                            header, netlist, 0).replace(
        "isig 0 src dc 0 ac 0", f"isig 0 src dc 0 sin(0 5u {THD_FREQ:g})")
    deck += f"""
* the extracted saver_filter of the netlist above
xdut vdd 0 iin ilp ihp ical ibias1 ibias2 reg reg bias_en bias_en_b clamp saver_filter

.control
set num_threads=1
tran 2.5n {SPEED_T * 1e6:g}u
let ilp_end = i(vslp)[length(i(vslp))-1]
print ilp_end
.endc
.end
"""
    (work / "speed.sp").write_text(deck)
    start = time.perf_counter()
    proc = subprocess.run(["ngspice", "-b", "speed.sp"], cwd=work, capture_output=True,
                          text=True)
    t_spice = time.perf_counter() - start
    text = proc.stdout + proc.stderr
    (work / "speed.log").write_text(text)
    if proc.returncode != 0 or re.search(r"\berror\b", text, re.IGNORECASE) \
            or "ilp_end =" not in text:
        raise RecordError(f"ngspice speed.sp failed, see {work / 'speed.log'}")
    text = (f"The same {SPEED_T * 1e6:g} us record, a 5 uA sine at 200 kHz into the filter, "
            "each on one core: the model in Icarus (vvp, 2.5 ns step) and the "
            "transistor filter in ngspice (extracted filter, tran 2.5n, num_threads 1). The model's "
            "time also holds its 6 us wake through the sequencer and the writing of every step; "
            "the transistor filter is held awake by bench levels.\n\n"
            + table(["run", "wall time (s)"],
                    [["model, vvp", f"{t_model:.2f}"], ["transistors, ngspice", f"{t_spice:.1f}"]])
            + f"\n\nSpeed ratio: {t_spice / t_model:.0f}.")
    return text


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("kind", choices=("thd", "spectrum", "tuning", "speed"))
    p.add_argument("--run", required=True, type=Path,
                   help="run folder of the model bench at tt (spec/model/tt)")
    p.add_argument("--title", required=True)
    p.add_argument("--command", required=True, help="the command that makes the record")
    args = p.parse_args(argv)
    args.run = args.run.resolve()
    par = args.run / "saver_biquad.par"
    try:
        if not par.is_file():
            raise RecordError(f"missing {par}")
        # runs and logs stay in build/ for a look after a failure
        work = ROOT / "build" / "model_records" / args.kind
        work.mkdir(parents=True, exist_ok=True)
        for old in work.glob("*.vvp"):
            old.unlink()
        if args.kind == "speed":
            body = speed(work, par, args.run)
        else:
            body = {"thd": thd, "spectrum": spectrum, "tuning": tuning}[args.kind](work, par)
    except (RecordError, measure.MeasureError, model_fit.FitError) as err:
        print(f"model_records: {err}", file=sys.stderr)
        return 1
    print(f"# {args.title}\n\nMade by `{args.command}`, with the model's parameters from "
          f"the model bench at tt. Generated file.\n\n{body}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
