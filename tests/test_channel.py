"""Checks of the long-reach package trace, bench/trace.sp (subcircuit lr_trace), in plain ngspice.

(a) .ac between 50-ohm ports: S21 at 1.244 GHz within -3.0 +-0.2 dB, |S11| and |S22| below -15 dB
    from 10 MHz to 5 GHz, total group delay at 1.244 GHz 50 +-1 ps, |S21| falling with frequency.
(b) The transient response to a one-UI pulse (UI = 401.878 ps, 60 ps linear edges, 36 ps 20-80 %)
    against the inverse FFT of the .ac S21 times the same pulse's spectrum: the largest difference
    over 0 to 10 ns is at most 3 % of the peak, the peaks agree within 1 % and 2 ps.
Every ngspice run must exit 0 with no error line and write every vector it was asked for; anything
else fails the test.
"""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
TRACE = ROOT / "bench" / "trace.sp"
UI = 1.0 / 2.48832e9            # 401.878 ps
F_NYQ = 1.244e9                 # half the bit rate, where the trace's loss is specified
T_EDGE = 60e-12                 # pulse edge, 0-100 %
T_DELAY = 100e-12               # pulse start
N_FFT = 8192                    # samples of the FFT window
T_WIN = 20.48e-9                # window: 48.83 MHz steps, 200 GHz top, far longer than the tail
T_CMP = 10e-9                   # compared span
TOL_SHAPE = 0.03                # max |tran - fft| over the span, as a fraction of the peak
TOL_PEAK = 0.01                 # peak height, as a fraction
TOL_PEAK_T = 2e-12              # peak time


def run_ngspice(folder, name, deck):
    """Run one deck with `ngspice -b` in folder; fail on a non-zero exit or an error line."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\b(error|fatal|singular|timestep too small|failed)\b", line, re.I)]
    if proc.returncode != 0 or bad:
        pytest.fail(f"ngspice {path} exited {proc.returncode}: {bad[:5]}", pytrace=False)
    return log


def load(folder, fname, ncol):
    """wrdata file with ncol (x, y) column pairs -> 2-D array; fail if absent or short."""
    path = folder / fname
    if not path.exists():
        pytest.fail(f"ngspice wrote no {path}", pytrace=False)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 1 or data.shape[1] != 2 * ncol or not np.all(np.isfinite(data)):
        pytest.fail(f"{path}: shape {data.shape}, expected {2 * ncol} finite columns", pytrace=False)
    return data


def ports_deck(control):
    return f"""* lr_trace between 50-ohm ports
.include {TRACE}
Vs src 0 dc 0 ac 1 PULSE(0 2 {T_DELAY} {T_EDGE} {T_EDGE} {UI - T_EDGE} 100n)
Rs src in 50
X1 in out lr_trace
Rl out 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{control}
.endc
.end
"""


def ac_sparams(folder, name, spec):
    """S21 and S11 (port 1 driven) over an ngspice ac spec; returns (f, S21, S11)."""
    control = f"""ac {spec}
let s21 = 2*v(out)
let s11 = 2*v(in) - 1
wrdata {name}.dat real(s21) imag(s21) real(s11) imag(s11)"""
    run_ngspice(folder, name, ports_deck(control))
    path = folder / f"{name}.dat"
    if not path.exists():
        pytest.fail(f"ngspice wrote no {path}", pytrace=False)
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 5 or not np.all(np.isfinite(data)):
        pytest.fail(f"{path}: shape {data.shape}", pytrace=False)
    f = data[:, 0]
    return f, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def reversed_s11(folder, spec):
    """S22: the trace turned round (port 2 driven)."""
    deck = f"""* lr_trace driven from its far end
.include {TRACE}
Vs src 0 dc 0 ac 1
Rs src in 50
X1 out in lr_trace
Rl out 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac {spec}
let s22 = 2*v(in) - 1
wrdata s22.dat real(s22) imag(s22)
.endc
.end
"""
    run_ngspice(folder, "s22", deck)
    data = np.loadtxt(folder / "s22.dat", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        pytest.fail(f"s22.dat: shape {data.shape}", pytrace=False)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def test_s21_at_nyquist(tmp_path):
    f, s21, s11 = ac_sparams(tmp_path, "nyq", f"lin 3 {F_NYQ - 10e6} {F_NYQ + 10e6}")
    assert len(f) == 3, f"ac returned {len(f)} points"
    loss_db = 20 * np.log10(abs(s21[1]))
    phase = np.unwrap(np.angle(s21))
    delay = -(phase[2] - phase[0]) / (2 * np.pi * (f[2] - f[0]))
    print(f"S21(1.244 GHz) = {loss_db:.3f} dB, |S11| = {20 * np.log10(abs(s11[1])):.1f} dB, "
          f"group delay = {delay * 1e12:.2f} ps")
    assert -3.2 <= loss_db <= -2.8, f"S21 at 1.244 GHz = {loss_db:.3f} dB, limit -3.0 +-0.2"
    assert abs(delay - 50e-12) <= 1e-12, f"group delay at 1.244 GHz = {delay * 1e12:.2f} ps, limit 50 +-1"


def test_match_and_monotone(tmp_path):
    spec = "dec 50 10MEG 5G"
    f, s21, s11 = ac_sparams(tmp_path, "band", spec)
    f2, s22 = reversed_s11(tmp_path, spec)
    assert len(f) > 100 and np.allclose(f, f2)
    worst11 = 20 * np.log10(abs(s11).max())
    worst22 = 20 * np.log10(abs(s22).max())
    print(f"max |S11| = {worst11:.1f} dB, max |S22| = {worst22:.1f} dB over 10 MHz-5 GHz")
    assert worst11 <= -15, f"|S11| reaches {worst11:.1f} dB"
    assert worst22 <= -15, f"|S22| reaches {worst22:.1f} dB"
    mag = abs(s21)
    assert np.all(np.diff(mag) <= 1e-9), "|S21| rises somewhere between 10 MHz and 5 GHz"


def pulse_spectrum(f, amp):
    """Spectrum of ngspice PULSE(0 amp T_DELAY T_EDGE T_EDGE UI-T_EDGE): a trapezoid of 50 % width UI,
    i.e. a rect of width UI convolved with a unit-area rect of width T_EDGE."""
    centre = T_DELAY + T_EDGE + (UI - T_EDGE) / 2
    return amp * UI * np.sinc(f * UI) * np.sinc(f * T_EDGE) * np.exp(-2j * np.pi * f * centre)


def test_pulse_against_fft(tmp_path):
    df = 1 / T_WIN
    nbin = N_FFT // 2
    dt = T_WIN / N_FFT
    # transfer from the source voltage to the far end: v(out) with ac 1
    control = f"""ac lin 1 1 1
wrdata dc.dat real(v(out)) imag(v(out))
ac lin {nbin} {df} {nbin * df}
wrdata acw.dat real(v(out)) imag(v(out))
tran 0.5p {T_CMP} 0 0.5p
wrdata tr.dat v(out)"""
    run_ngspice(tmp_path, "pulse", ports_deck(control))
    dc = np.loadtxt(tmp_path / "dc.dat", skiprows=1, ndmin=2)
    acw = np.loadtxt(tmp_path / "acw.dat", skiprows=1, ndmin=2)
    tr = np.loadtxt(tmp_path / "tr.dat", skiprows=1, ndmin=2)
    if dc.shape != (1, 3) or acw.shape != (nbin, 3) or tr.shape[0] < 1000:
        pytest.fail(f"short ngspice output: dc {dc.shape}, ac {acw.shape}, tran {tr.shape}", pytrace=False)
    f = np.concatenate(([0.0], acw[:, 0]))
    if not np.allclose(f[1:], df * np.arange(1, nbin + 1), rtol=1e-6):
        pytest.fail("ac frequencies off the FFT grid", pytrace=False)
    h = np.concatenate(([dc[0, 1] + 1j * dc[0, 2]], acw[:, 1] + 1j * acw[:, 2]))
    spectrum = h * pulse_spectrum(f, 2.0)
    spectrum[-1] = spectrum[-1].real           # Nyquist bin of a real signal
    v_fft = np.fft.irfft(spectrum / dt, n=N_FFT)
    t = np.arange(N_FFT) * dt
    keep = t <= T_CMP
    t, v_fft = t[keep], v_fft[keep]
    v_tr = np.interp(t, tr[:, 0], tr[:, 1])
    peak_fft, peak_tr = v_fft.max(), v_tr.max()
    # peak times to sub-sample precision on a fine resample of the transient
    fine = np.arange(0, T_CMP, 0.25e-12)
    t_pk_tr = fine[np.argmax(np.interp(fine, tr[:, 0], tr[:, 1]))]
    k = int(np.argmax(v_fft))
    a, b, c = v_fft[k - 1], v_fft[k], v_fft[k + 1]
    t_pk_fft = t[k] + 0.5 * dt * (a - c) / (a - 2 * b + c)
    err = np.abs(v_tr - v_fft).max() / peak_fft
    print(f"peak tran {peak_tr * 1e3:.2f} mV at {t_pk_tr * 1e12:.1f} ps, fft {peak_fft * 1e3:.2f} mV at "
          f"{t_pk_fft * 1e12:.1f} ps; max error {100 * err:.2f} % of the peak")
    assert peak_fft > 0.2, f"FFT pulse peak {peak_fft:.3f} V is implausible for a -3 dB trace"
    assert err <= TOL_SHAPE, f"max |tran - fft| = {100 * err:.2f} % of the peak (limit {100 * TOL_SHAPE:.0f} %)"
    assert abs(peak_tr / peak_fft - 1) <= TOL_PEAK, f"peaks {peak_tr:.4f} V vs {peak_fft:.4f} V"
    assert abs(t_pk_tr - t_pk_fft) <= TOL_PEAK_T, f"peak times {t_pk_tr * 1e12:.1f} vs {t_pk_fft * 1e12:.1f} ps"


# ---- bench/sources.py driving a plain deck: the photodiode into the trace, the clocks ----

sys_path_root = str(ROOT / "bench")


def _sources():
    import sys
    if sys_path_root not in sys.path:
        sys.path.insert(0, sys_path_root)
    import sources
    return sources


def test_photodiode_into_trace(tmp_path):
    """PRBS7 photocurrent (20 uApp, 100 ps edges) from 300 fF through the trace into 50 ohm: the .op
    sits at the mean ipp/2, and the source current is 0 / ipp at every bit centre as sent."""
    src = _sources()
    ipp, t_start, t_edge = 20e-6, 1e-9, 100e-12
    bits = src.prbs7_bits(40, 0x5A)
    pwl = src.pd_pwl(bits, ipp, UI, t_start, t_edge)
    tstop = t_start + len(bits) * UI
    deck = "\n".join(["* photodiode through lr_trace", f".include {TRACE}",
                      *src.photodiode("pd", "pdn", 300e-15, pwl),
                      "X1 pdn pad lr_trace", "Rl pad 0 50",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "op", "wrdata op.dat v(pad)",
                      "save @ipd[current] v(pad)", f"tran 1p {tstop:.6e} 0 1p",
                      "wrdata pd.dat @ipd[current] v(pad)",
                      ".endc", ".end", ""])
    run_ngspice(tmp_path, "pd", deck)
    op = np.loadtxt(tmp_path / "op.dat", skiprows=1, ndmin=2)
    tr = np.loadtxt(tmp_path / "pd.dat", skiprows=1, ndmin=2)
    if op.shape != (1, 2) or tr.shape[1] != 3 or tr.shape[0] < 100:
        pytest.fail(f"short ngspice output: op {op.shape}, tran {tr.shape}", pytrace=False)
    assert abs(op[0, 1] - ipp / 2 * 50) < 1e-9, f".op v(pad) = {op[0, 1]}, not the mean current into 50 ohm"
    centres = t_start + (np.arange(len(bits)) + 0.5) * UI
    # Ipd 0 pdn: its value flows from node 0 through the source into pdn
    current = np.interp(centres, tr[:, 0], tr[:, 1])
    assert np.allclose(current, np.array(bits) * ipp, atol=1e-12), "photocurrent at bit centres != bits"
    assert np.interp(t_start / 2, tr[:, 0], tr[:, 1]) == pytest.approx(ipp / 2), "lead not at ipp/2"


def test_pwl_edges_and_mean():
    src = _sources()
    bits, ipp, t_start, t_edge = [0, 1, 1, 0, 1], 1.0, 1e-9, 100e-12
    text = src.pd_pwl(bits, ipp, UI, t_start, t_edge).replace("PWL(", "").replace(")", "").replace("+", "")
    vals = np.array(text.split(), float).reshape(-1, 2)
    t, v = vals[:, 0], vals[:, 1]
    assert np.all(np.diff(t) > 0), "PWL times not increasing"
    # 0 -> 1 edge centred on the boundary after bit 0: 20-80 % time is 0.6 t_edge
    edge = t_start + UI
    fine = np.linspace(edge - t_edge, edge + t_edge, 20001)
    w = np.interp(fine, t, v)
    t20, t80 = fine[np.argmax(w >= 0.2)], fine[np.argmax(w >= 0.8)]
    assert (t80 - t20) == pytest.approx(0.6 * t_edge, rel=1e-3)
    assert np.interp(edge, t, v) == pytest.approx(0.5)
    # mean over the bits (a balanced pattern) is ipp/2, and the lead-in holds ipp/2
    bal = [0, 1] * 8
    text = src.pd_pwl(bal, ipp, UI, t_start, t_edge).replace("PWL(", "").replace(")", "").replace("+", "")
    vals = np.array(text.split(), float).reshape(-1, 2)
    grid = np.linspace(t_start, t_start + len(bal) * UI, 200001)
    assert np.interp(grid, vals[:, 0], vals[:, 1]).mean() == pytest.approx(0.5, abs=0.01)
    assert vals[0, 1] == 0.5 and vals[1, 1] == 0.5


def test_clocks_quadrature(tmp_path):
    """The four clock rails into 1 Mohm: I crosses rising at t0 + kT, Q a quarter period later,
    swing amp_vppd open circuit, common mode cm."""
    src = _sources()
    t0, amp, cm, t_edge = 0.2e-9, 0.6, 0.8, 100e-12
    period = 1 / 622.08e6
    lines = src.clocks(t0, amp, cm, t_edge)
    loads = [f"Rl_{n} {n} 0 1e6" for n in ("ckip", "ckin", "ckqp", "ckqn")]
    deck = "\n".join(["* clocks", *lines, *loads, ".control", "set num_threads=1", "set wr_singlescale",
                      "set wr_vecnames", "tran 1p 6n 0 1p",
                      "wrdata ck.dat v(ckip) v(ckin) v(ckqp) v(ckqn)", ".endc", ".end", ""])
    run_ngspice(tmp_path, "ck", deck)
    d = np.loadtxt(tmp_path / "ck.dat", skiprows=1, ndmin=2)
    if d.shape[1] != 5 or d.shape[0] < 1000:
        pytest.fail(f"short ngspice output {d.shape}", pytrace=False)
    t, vi, vq = d[:, 0], d[:, 1] - d[:, 2], d[:, 3] - d[:, 4]

    def rising(v):
        k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
        return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])

    ri, rq = rising(vi), rising(vq)
    assert len(ri) >= 3 and len(rq) >= 3
    assert np.allclose(ri[:3], t0 + np.arange(3) * period, atol=0.5e-12), f"I rising at {ri[:3]}"
    assert np.allclose(rq[:3], t0 + period / 4 + np.arange(3) * period, atol=0.5e-12), f"Q rising at {rq[:3]}"
    assert vi.max() - vi.min() == pytest.approx(amp, rel=1e-3)
    assert np.mean((d[:, 1] + d[:, 2]) / 2) == pytest.approx(cm, abs=1e-3)
