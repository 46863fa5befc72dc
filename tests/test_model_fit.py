"""Tests of scripts/model_fit.py and of the model itself against known answers.

The model cases run model/saver_biquad.sv in Icarus on tests/cases/model_ideal.par, an
ideal Butterworth at 2 MHz, and on parameter files broken on purpose.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

os.environ["OPENBLAS_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_fit  # noqa: E402

F0 = 2e6


# ---------------------------------------------------------------- sections

def test_section_lag_is_one_pole():
    g = 75e-6 * complex(math.cos(math.radians(-3.3)), math.sin(math.radians(-3.3)))
    gain, fz, fp = model_fit.section(g, F0, 80e-6)
    assert fz == 0
    assert fp == pytest.approx(F0 / math.tan(math.radians(3.3)), rel=1e-9)
    # the gain is the low-frequency one, not the magnitude at f0
    assert gain == pytest.approx(80e-6, rel=1e-12)


def test_section_keeps_the_sign():
    g = -75e-6 * complex(math.cos(math.radians(1.2)), math.sin(math.radians(1.2)))
    gain, fz, fp = model_fit.section(g, F0, 70e-6)
    assert gain == pytest.approx(-70e-6, rel=1e-12)
    # a phase lead: zero below its pole, phase +1.2 deg at f0
    assert 0 < fz < fp
    phase = math.degrees(math.atan(F0 / fz) - math.atan(F0 / fp))
    assert phase == pytest.approx(1.2, abs=1e-6)


def test_section_refuses_a_zero_low_gain():
    with pytest.raises(model_fit.FitError):
        model_fit.section(complex(75e-6, -1e-6), F0, 0.0)


def test_section_refuses_a_large_phase():
    with pytest.raises(model_fit.FitError):
        model_fit.section(complex(1e-6, 2e-6), F0, 2e-6)


# ---------------------------------------------------------------- fit

def _blocks(c_unit=4.17e-12, c_port=50e-15, gm=74e-6, lag_deg=0.0):
    f = 10.0 ** (3 + np.arange(201) / 40.0)
    w = 2 * np.pi * f
    rot = np.exp(1j * np.radians(lag_deg) * f / F0)
    return {
        "f": f,
        "g1p": -gm * rot, "g1n": gm * rot, "g2p": gm * rot, "g2n": gm * rot,
        "y1": 1j * w * c_port, "y2": 1j * w * c_port, "ycu": 1j * w * c_unit,
        "a_f": -np.ones_like(f) + 0j,
    }


def test_fit_known_answer():
    par = model_fit.fit(_blocks(), 2, 1, 30e-15)
    assert par["c_unit"] == pytest.approx(4.17e-12, rel=1e-6)
    assert par["c1"] == pytest.approx(2 * (4.17e-12 + 30e-15) + 50e-15, rel=1e-6)
    assert par["c2"] == pytest.approx(4.17e-12 + 30e-15 + 50e-15, rel=1e-6)
    f0 = math.sqrt(74e-6 ** 2 / (par["c1"] * par["c2"])) / (2 * math.pi)
    assert par["f0_blocks"] == pytest.approx(f0, rel=1e-6)
    assert par["g1p"] == pytest.approx(-74e-6, rel=1e-6)
    assert par["g2n"] == pytest.approx(74e-6, rel=1e-6)
    assert par["a_f"] == pytest.approx(-1.0, rel=1e-6)
    assert par["fp_1p"] == 0 and par["fz_1p"] == 0


def test_fit_places_the_pole_of_a_lag():
    par = model_fit.fit(_blocks(lag_deg=-3.0), 2, 1, 0.0)
    f0 = par["f0_blocks"]
    phase = -3.0 * f0 / F0
    assert par["fp_2p"] == pytest.approx(f0 / math.tan(math.radians(-phase)), rel=1e-3)
    # the lag turns the phase only; the gain stays the low-frequency one
    assert par["g2p"] == pytest.approx(74e-6, rel=1e-6)


def test_fit_needs_every_block():
    blocks = _blocks()
    del blocks["ycu"]
    with pytest.raises(model_fit.FitError):
        model_fit.fit(blocks, 2, 1, 30e-15)


def test_fit_refuses_a_negative_capacitance():
    blocks = _blocks(c_unit=-4e-12)
    with pytest.raises(model_fit.FitError):
        model_fit.fit(blocks, 2, 1, 30e-15)


# ---------------------------------------------------------------- noise

def test_noise_fit_known_answer():
    w, fc = 15e-12, 100e3
    s = [w * math.sqrt(1 + fc / f) for f in (10e3, 1e6)]
    got = model_fit.noise_fit(s[0], s[1], 10e3, 1e6)
    assert got["noise_w"] == pytest.approx(w, rel=1e-9)
    assert got["noise_fc"] == pytest.approx(fc, rel=1e-9)


def test_noise_fit_refuses_a_rising_density():
    with pytest.raises(model_fit.FitError):
        model_fit.noise_fit(10e-12, 20e-12, 10e3, 1e6)


# ---------------------------------------------------------------- impulse response

def test_impulse_response_of_a_first_order_section():
    step, a = 2.5e-9, 0.99
    n = np.arange(4000)
    u = np.zeros(n.size)
    u[5] = 2e-7
    y = np.zeros(n.size)
    y[5:] = 2e-7 * a ** n[:-5]
    f = np.array([1e3, 1e6, 10e6])
    h = model_fit.impulse_response(u, y, step, f)
    want = 1 / (1 - a * np.exp(-2j * np.pi * f * step))
    assert np.allclose(h, want, rtol=1e-9)


def test_impulse_response_needs_one_impulse():
    u = np.zeros(100)
    u[[3, 7]] = 1.0
    with pytest.raises(model_fit.FitError):
        model_fit.impulse_response(u, np.zeros(100), 1e-9, np.array([1e3]))


def test_impulse_response_must_decay():
    u = np.zeros(100)
    u[0] = 1.0
    with pytest.raises(model_fit.FitError):
        model_fit.impulse_response(u, np.ones(100), 1e-9, np.array([1e3]))


@pytest.mark.parametrize("name", ["model_record_garbled.txt", "model_record_no_header.txt",
                                  "model_record_absent.txt"])
def test_read_record_refuses(name):
    with pytest.raises(model_fit.FitError):
        model_fit.read_record(CASES / name)


# ---------------------------------------------------------------- the model in Icarus

def _run_model(tmp_path, par, extra=()):
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Ptb_saver_biquad.NOISE_EN=0", "-o", str(vvp),
                    str(ROOT / "model/tb_saver_biquad.sv"), str(ROOT / "model/saver_biquad.sv"),
                    str(ROOT / "rtl/saver_seq.sv")], check=True)
    out = tmp_path / "rec.txt"
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+saver_par={par}", f"+out={out}",
                           *extra], capture_output=True, text=True)
    return proc, out


def test_model_ideal_butterworth(tmp_path):
    proc, out = _run_model(tmp_path, CASES / "model_ideal.par",
                           ["+wave=impulse", "+amp=1e-7", "+t_rec=20e-6"])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "ERROR" not in proc.stdout + proc.stderr
    step, u, y = model_fit.read_record(out)
    f = 10.0 ** (3 + np.arange(201) / 40.0)
    h = model_fit.impulse_response(u, y, step, f)
    got = measure.measure_ac(f, h)
    # gm = 2 pi 2 MHz sqrt(2) C2 to 4 digits
    assert got["f0_mhz"] == pytest.approx(2.0, rel=2e-3)
    assert got["q"] == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert got["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_model_holds_outputs_in_power_down(tmp_path):
    # +scale=0: no tuning current, so nothing reaches ilp
    proc, out = _run_model(tmp_path, CASES / "model_ideal.par",
                           ["+wave=sine", "+amp=1e-6", "+freq=1e6", "+t_rec=2e-6", "+scale=0"])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    _, u, y = model_fit.read_record(out)
    assert np.max(np.abs(u)) > 0 and np.max(np.abs(y)) == 0


@pytest.mark.parametrize("name", ["model_unknown.par", "model_missing.par", "model_absent.par"])
def test_model_refuses_a_bad_parameter_file(tmp_path, name):
    proc, out = _run_model(tmp_path, CASES / name, ["+wave=none", "+t_rec=1e-6"])
    assert proc.returncode != 0
    assert "saver_biquad:" in proc.stdout + proc.stderr
    assert not out.exists()


# ---------------------------------------------------------------- bench helpers

import model_bench  # noqa: E402


def test_subckt_text_takes_one_subckt(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".include x.spice\n.subckt a p q\nr1 p q 1k\n.ends a\n"
                   ".subckt saver_filter p\nc1 p 0 1p\n.ends saver_filter\n")
    text = model_bench.subckt_text(net, "saver_filter")
    assert text.splitlines() == [".subckt saver_filter p", "c1 p 0 1p", ".ends saver_filter"]


def test_subckt_text_refuses_an_open_subckt(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".subckt saver_filter p\nc1 p 0 1p\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.subckt_text(net, "saver_filter")


def test_inlined_takes_nested_includes(tmp_path):
    (tmp_path / "a.spice").write_text("* a\n.include b.spice\nva a 0 1\n")
    (tmp_path / "b.spice").write_text("* b\n.include c.spice\nvb b 0 2\n")
    (tmp_path / "c.spice").write_text(".subckt c p\n.ends c\n")
    text = model_bench.inlined(tmp_path / "a.spice")
    assert text.splitlines() == ["* a", "* b", ".subckt c p", ".ends c", "vb b 0 2",
                                 "va a 0 1"]


def test_inlined_refuses_a_missing_include(tmp_path):
    (tmp_path / "a.spice").write_text(".include gone.spice\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.inlined(tmp_path / "a.spice")


def test_source_text_brings_the_loads():
    text = model_bench.source_text()
    assert ".include" not in text
    assert ".subckt bench_load" in text and "vtune vtune 0" in text and "cblk blk 0" in text


def test_printed_reads_one_value():
    assert model_bench.printed("x\nidd_ua = 4.1e+02\n", "idd_ua", "t") == pytest.approx(410)


@pytest.mark.parametrize("text", ["", "idd_ua = 1\nidd_ua = 2\n", "idd_ua = nan\n",
                                  "idd_ua = 4.1e+0x\n"])
def test_printed_refuses(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(text, "idd_ua", "t")


CORE = """\
.subckt cfta vdd vss f zc1 zc2 zc3 z1 z2 x1p x1n x2p x2n rego regi ibias1 ibias2 bias_en bias_en_b clamp
X0 x2n z1 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
X2 n1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 z1 vss 10e-15
C1 x2n vss 20e-15
C2 z1 x2n 3e-15
C3 f vss 5e-15
.ends
"""

# The same core flat in the filter, its nets under xcore_ and its ports on the filter's nets
FILTER = """\
.subckt saver_filter vdd vss iin ilp ihp ical ibias1 ibias2 rego regi bias_en bias_en_b clamp
X5 xcore_n1 z1 z1 vss sky130_fd_pr__nfet_01v8 w=1 l=1
X6 xcore_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
X7 xcore_n1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 z1 vss sky130_fd_pr__cap_mim_m3_1 l=46.2 w=46.2
C0 z1 vss 100e-15
C1 iin vss 12e-15
C2 rego regi 4e-15
.ends saver_filter
"""


def test_filter_wiring_known_answer():
    wire = model_bench.filter_wiring(FILTER, CORE)
    # z1 joins the core's z1 and x2n: 100 fF less their 30 fF to other nets
    assert wire["z1"] == pytest.approx(70.0, rel=1e-9)
    assert wire["iin"] == pytest.approx(7.0, rel=1e-9)
    assert wire["z2"] == pytest.approx(0.0, abs=1e-9)
    # rego and regi are one node in the benches
    assert wire["reg"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("old, new", [
    ("X6 xcore_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4",
     "X6 xcore_n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2"),
    ("X5 xcore_n1 z1 z1", "X5 xcore_n1 z2 z1"),
    ("X8 z1 vss sky130_fd_pr__cap_mim_m3_1 l=46.2 w=46.2",
     "X8 z1 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"),
    ("C1 iin vss 12e-15", "C1 iin vss 12f"),
])
def test_filter_wiring_refuses_another_core(old, new):
    assert old in FILTER
    with pytest.raises(model_bench.BenchError):
        model_bench.filter_wiring(FILTER.replace(old, new), CORE)
