#!/usr/bin/env python3
"""Command bench model: the real-number model against the transistors at one corner.

1. blocks.sp: gm1, gm2 (both outputs of each), the follower's current gain to zc2, the
   core's capacitance on z1 and z2, one MIM unit and the supply current, with the rest of
   the core running. It runs the extracted core alone, build/extracted/cfta.spice (make
   all), since it breaks apart the core's ports that the filter joins, and the filter's
   flat netlist no longer holds them apart. That core must be the one inside
   $SIGNOFF_NETLIST: the same devices on the same nets, or the bench stops. The filter's
   wiring outside the core, the difference of the two netlists, loads iin, z1, z2 and reg.
2. saver_biquad.par: the model's parameters from those blocks, in $SIGNOFF_DIR.
3. The model in Icarus, impulse response, H(f) by its transform.
4. filter.sp: the transistor filter's AC and two noise densities for the model's noise
   floor, on the extracted saver_filter of $SIGNOFF_NETLIST itself.
5. Both H(f) through scripts/measure.py ac; prints f0_err_pct, q_err_pct and dc_gain_err_db,
   and the filter's wiring outside the core on z1 and z2 (wire_z1_ff, wire_z2_ff) with the
   share of one unit that the model takes from them (plate_ff).

Exits non-zero, with no error figure, when a simulation or a measurement fails.
"""

import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

# one BLAS thread
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_fit  # noqa: E402

# C1 and C2 in MIM units; the model's own count, not read from the filter netlist
C1_UNITS = 3
C2_UNITS = 1
# The drawn core alone, for the block decks
CORE_NETLIST = ROOT / "build/extracted/cfta.spice"
# Nominal tuning current
I_NOM = 10e-6
# gm against tuning current: the tune bench's search assumes current to the 0.8
GM_EXP = 0.8
# Impulse: 0.1 uA for one step keeps the cubic term below 1e-5; 20 us is 180 time
# constants of the slowest pole at f0
IMPULSE_A = 1e-7
IMPULSE_T = 20e-6
# Sweeps: blocks from 100 kHz, both H(f) on one grid
SWEEP = "dec 40 1k 100meg"
TIMEOUT_S = 900


class BenchError(Exception):
    """A simulation or a measurement failed."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def subckt_text(path, name):
    """The .subckt NAME ... .ends text of a netlist."""
    lines = Path(path).read_text().splitlines()
    out = None
    for line in lines:
        words = line.split()
        if out is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                out = [line]
        else:
            out.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(out) + "\n"
    raise BenchError(f"{path}: no complete .subckt {name}")


def devices(text, cell, rename=lambda n: n):
    """Devices and capacitors of one extracted .subckt, nets renamed:
    (Counter of (model, nets, w, l), [(a, b, farad)])."""
    found, caps = Counter(), []
    for words in subckt_body(text, cell):
        name = words[0].lower()
        if name.startswith("x"):
            *nets, model = [w for w in words[1:] if "=" not in w]
            nets = [rename(n) for n in nets]
            size = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(nets) == 4:
                # drain and source either way round
                nets = [*sorted((nets[0], nets[2])), nets[1], nets[3]]
            found[(model, tuple(nets), size.get("w"), size.get("l"))] += 1
        elif name.startswith("c"):
            try:
                caps.append((rename(words[1]), rename(words[2]), float(words[3])))
            except (IndexError, ValueError):
                raise BenchError(f"{cell}: unparsed capacitor {' '.join(words)!r}") from None
    return found, caps


def subckt_body(text, cell):
    """Word lists of the lines of .subckt cell in a netlist text."""
    out = None
    for line in text.splitlines():
        words = line.split()
        if out is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                out = []
        elif words and words[0].lower() == ".ends":
            return out
        elif words and not words[0].startswith("*"):
            out.append(words)
    raise BenchError(f"no complete .subckt {cell}")


def core_nets():
    """The core's port nets in saver_filter, from its xcore line in spice/saver_filter.spice."""
    filt = subckt_text(ROOT / "spice/saver_filter.spice", "saver_filter")
    core = subckt_text(ROOT / "spice/cfta.spice", "cfta")
    lines = [ln.split() for ln in filt.splitlines() if ln.lower().startswith("xcore ")]
    if len(lines) != 1:
        raise BenchError("spice/saver_filter.spice: no single xcore line")
    ports = core.split("\n", 1)[0].split()[2:]
    nets = lines[0][1:-1]
    if len(nets) != len(ports):
        raise BenchError("spice/saver_filter.spice: xcore does not match cfta's ports")
    return dict(zip(ports, nets))


def filter_wiring(filter_text, core_text):
    """The filter's capacitance outside the core, fF, on iin, z1, z2 and reg (rego with regi).

    Checks first that the core of the filter is the extracted core: its devices on the same
    nets, with only capacitors besides. Each figure is the capacitance from the net to every
    other net in the filter, less that of the core's nets that the filter joins into it.
    """
    ports = core_nets()

    def rename(n):
        return ports.get(n, f"xcore_{n}")

    core, core_caps = devices(core_text, "cfta", rename)
    filt, filt_caps = devices(filter_text, "saver_filter")
    missing = core - filt
    if missing:
        model, nets, _, _ = next(iter(missing))
        raise BenchError(f"{CORE_NETLIST}: {model} on {' '.join(nets)} is not in the extracted"
                         " filter; make all rebuilds it")
    if any(len(nets) != 2 for _, nets, _, _ in filt - core):
        raise BenchError(f"the extracted filter has transistors that {CORE_NETLIST} does not")

    def total(caps, group):
        return sum(c for a, b, c in caps if (a in group) != (b in group))

    groups = {"iin": {"iin"}, "z1": {"z1"}, "z2": {"z2"}, "reg": {"rego", "regi"}}
    return {name: (total(filt_caps, g) - total(core_caps, g)) * 1e15 for name, g in groups.items()}


def inlined(path):
    """A bench file with its includes from the same folder inlined, so that the deck runs
    from any folder."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise BenchError(f"{path}: {err.strerror}") from None
    return re.sub(r"^\.include ([\w.]+)[ \t]*$",
                  lambda m: inlined(path.parent / m.group(1)).rstrip("\n"), text, flags=re.M)


def source_text():
    """benches/source.spice inlined, with the loads it must bring."""
    text = inlined(ROOT / "benches/source.spice")
    if ".subckt bench_load" not in text:
        raise BenchError("benches/source.spice: no bench_load among its includes")
    return text


def head(title, header, netlist, isig_ac):
    return f"""{title}

.include {header}
.include {netlist}
* the next stage's follower, a bench part as in the filter benches
.include {ROOT}/spice/cfta_bias.spice
.include {ROOT}/spice/cfta_follower.spice

{source_text()}
vdd vdd 0 {{vdd}}
vbias_en bias_en 0 {{vdd}}
vbias_en_b bias_en_b 0 0
vclamp clamp 0 0
isig 0 src dc 0 ac {isig_ac}
"""


def blocks_deck(header, netlist, wire):
    """The blocks on the extracted core; wire holds the filter's wiring outside it, fF."""
    return head("saver_biquad model: blocks of the core, each port sensed", header, netlist, 0) + f"""
* The core wired as in saver_filter, with every port that closes a loop broken out
* through a 0 V source. gm1 and gm2 see z1 and z2 only at DC, through 100 Meg and 1 F,
* so the operating point is the filter's and each input is driven alone for AC.
xcore vdd 0 fp ihp zc2p ical z1d z2d ilp x1np x2pp x2np reg reg ibias1 ibias2 bias_en bias_en_b clamp cfta
vsf iin fp 0
vszc2 zc2p z2 0
vsx1n x1np iin 0
vsx2p x2pp iin 0
vsx2n x2np z1 0

* C1 and C2 of the model's count; the extracted filter's wiring outside the core
xc2 z2 0 sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
xc1a z1 0 sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
xc1b z1 0 sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
xc1c z1 0 sky130_fd_pr__cap_mim_m3_1 w=19.82 l=39.64
xc1d z1 0 sky130_fd_pr__cap_mim_m3_1 w=19.82 l=39.64
cw1 z1 0 {wire["z1"]:.4g}f
cw2 z2 0 {wire["z2"]:.4g}f
cw3 iin 0 {wire["iin"]:.4g}f
cw4 reg 0 {wire["reg"]:.4g}f

rz1f z1 z1f 100meg
cz1f z1f 0 1
ez1 z1b 0 z1f 0 1
vz1 z1d z1b dc 0 ac 0
rz2f z2 z2f 100meg
cz2f z2f 0 1
ez2 z2b 0 z2f 0 1
vz2 z2d z2b dc 0 ac 0

* one MIM unit
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=39.64 l=39.64
vcu cu 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd_ua = -1e6*i(vdd)
print idd_ua
* gm1: z1 driven; outputs and the source's current into the z1 port
alter vz1 ac = 1
ac {SWEEP}
let g1p = i(vslp)
let g1n = i(vsx1n)
let y1 = -i(vz1)
let ycu = -i(vcu)
wrdata blocks_z1.txt g1p g1n y1 ycu
* gm2: z2 driven
alter vz1 ac = 0
alter vz2 ac = 1
ac {SWEEP}
let g2p = i(vsx2p)
let g2n = i(vsx2n)
let y2 = -i(vz2)
wrdata blocks_z2.txt g2p g2n y2
* follower: current into f to the zc2 copy
alter vz2 ac = 0
alter isig ac = 1
ac {SWEEP}
let a_f = i(vszc2)/i(vsf)
wrdata blocks_f.txt a_f
.endc
.end
"""


def filter_deck(header, netlist):
    return head("saver_biquad model: the transistor filter", header, netlist, 1) + f"""
* the extracted saver_filter of the netlist above
xdut vdd 0 iin ilp ihp ical ibias1 ibias2 reg reg bias_en bias_en_b clamp saver_filter
* 1 V/A readout of the low-pass current for .noise
hout hout 0 vslp 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac {SWEEP}
* Against the pin current, as the model's iin is the current into the pin
let h = i(vslp)/i(vprobe)
wrdata filter_ac.txt h
noise v(hout) isig dec 1 10k 10k
let nd_10k = mean(onoise_spectrum)
print nd_10k
noise v(hout) isig dec 1 1meg 1meg
let nd_1meg = mean(onoise_spectrum)
print nd_1meg
.endc
.end
"""


def run(cmd, cwd, log, what):
    """Run a command; fail on a non-zero exit, a time-out or an error line in its output."""
    try:
        proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: timed out after {TIMEOUT_S} s") from None
    except OSError as err:
        raise BenchError(f"{what}: {err}") from None
    text = proc.stdout + proc.stderr
    Path(log).write_text(text)
    if proc.returncode != 0:
        raise BenchError(f"{what}: exit {proc.returncode}, see {log}")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|\bfatal\b|warning: .*singular", ln, re.IGNORECASE)]
    if bad:
        raise BenchError(f"{what}: {bad[0].strip()}, see {log}")
    return text


def printed(text, name, what):
    """The one value printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{what}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {name} is not finite")
    return value


def measure_ac(path, suffix):
    """f0_mhz, q and gain_db of one H(f) file, through scripts/measure.py ac."""
    cmd = [sys.executable, str(ROOT / "scripts/measure.py"), "ac", str(path),
           "--vector", "h", "--suffix", suffix]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"measure.py ac {path}: {proc.stderr.strip()}")
    return {name: printed(proc.stdout, f"{name}{suffix}", f"measure.py ac {path}")
            for name in ("f0_mhz", "q", "gain_db")}


def main():
    corner = env("SIGNOFF_CORNER")
    work = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    for path in (header, netlist, CORE_NETLIST):
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    wire = filter_wiring(Path(netlist).read_text(), CORE_NETLIST.read_text())
    # Wiring of one unit: the filter's z1 and z2 wiring shared over the model's own unit count,
    # so that a unit moved between z1 and z2 in the layout moves no model capacitor. Of each
    # unit's share Magic puts about 160 fF between the plates, for the metal4 over the bottom
    # plate (0.1 fF/um^2).
    plate = (wire["z1"] + wire["z2"]) * 1e-15 / (C1_UNITS + C2_UNITS)

    # Blocks
    (work / "blocks.sp").write_text(blocks_deck(header, CORE_NETLIST, wire))
    text = run(["ngspice", "-b", "blocks.sp"], work, work / "blocks.log", "blocks.sp")
    idd = printed(text, "idd_ua", "blocks.sp") * 1e-6
    z1 = measure.read_wrdata(work / "blocks_z1.txt")
    z2 = measure.read_wrdata(work / "blocks_z2.txt")
    fo = measure.read_wrdata(work / "blocks_f.txt")
    blocks = {}
    for table, names in ((z1, ("g1p", "g1n", "y1", "ycu")), (z2, ("g2p", "g2n", "y2")),
                         (fo, ("a_f",))):
        for name in names:
            f, blocks[name] = table.vector(name, "frequency", True)
            blocks["f"] = f

    # Transistor filter
    (work / "filter.sp").write_text(filter_deck(header, netlist))
    text = run(["ngspice", "-b", "filter.sp"], work, work / "filter.log", "filter.sp")
    nd = (printed(text, "nd_10k", "filter.sp"), printed(text, "nd_1meg", "filter.sp"))
    circuit = measure_ac(work / "filter_ac.txt", "_circuit")
    f_c, h_c = measure.read_wrdata(work / "filter_ac.txt").vector("h", "frequency", True)

    # Parameters
    try:
        par = model_fit.fit(blocks, C1_UNITS, C2_UNITS, plate)
        gain = np.abs(np.interp(np.log10([10e3, 1e6]), np.log10(f_c), np.abs(h_c)))
        par.update(model_fit.noise_fit(nd[0] / gain[0], nd[1] / gain[1], 10e3, 1e6))
    except model_fit.FitError as err:
        raise BenchError(f"fit: {err}") from None
    par.update({"i_nom": I_NOM, "gm_exp": GM_EXP, "idd": idd})
    par_path = work / "saver_biquad.par"
    model_fit.write_par(par_path, par, f"blocks of cfta at {corner}, scripts/model_bench.py")

    # Model
    vvp = work / "tb.vvp"
    run(["iverilog", "-g2012", "-Ptb_saver_biquad.NOISE_EN=0", "-o", str(vvp),
         str(ROOT / "model/tb_saver_biquad.sv"), str(ROOT / "model/saver_biquad.sv"),
         str(ROOT / "rtl/saver_seq.sv")], work, work / "iverilog.log", "iverilog")
    run(["vvp", "-n", str(vvp), f"+saver_par={par_path}", f"+out={work / 'impulse.txt'}",
         "+wave=impulse", f"+amp={IMPULSE_A}", f"+t_rec={IMPULSE_T}"],
        work, work / "vvp.log", "vvp")
    try:
        step, u, y = model_fit.read_record(work / "impulse.txt")
        f = measure_grid()
        h = model_fit.impulse_response(u, y, step, f)
    except model_fit.FitError as err:
        raise BenchError(f"model: {err}") from None
    model_fit.write_ac(work / "model_ac.txt", f, h)
    model = measure_ac(work / "model_ac.txt", "_model")

    # Figures
    f0_err = abs(model["f0_mhz"] / circuit["f0_mhz"] - 1.0) * 100.0
    q_err = abs(model["q"] / circuit["q"] - 1.0) * 100.0
    gain_err = abs(model["gain_db"] - circuit["gain_db"])
    figures = {
        "idd_ua": idd * 1e6,
        "c_unit_ff": par["c_unit"] * 1e15,
        "gm1_us": abs(par["g1n"]) * 1e6,
        "gm2_us": abs(par["g2n"]) * 1e6,
        "fol_gain": abs(par["a_f"]),
        "f0_model_mhz": model["f0_mhz"],
        "f0_circuit_mhz": circuit["f0_mhz"],
        "q_model": model["q"],
        "q_circuit": circuit["q"],
        "gain_model_db": model["gain_db"],
        "gain_circuit_db": circuit["gain_db"],
        "f0_err_pct": f0_err,
        "q_err_pct": q_err,
        "dc_gain_err_db": gain_err,
        "wire_z1_ff": wire["z1"],
        "wire_z2_ff": wire["z2"],
        "plate_ff": plate * 1e15,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def measure_grid():
    """40 points a decade, 1 kHz to 100 MHz, as the filter deck's sweep."""
    return 10.0 ** (3.0 + np.arange(0, 5 * 40 + 1) / 40.0)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as err:
        print(f"model_bench: {err}", file=sys.stderr)
        sys.exit(1)
