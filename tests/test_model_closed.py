"""The compiled model (build/model/Vtb_rx, `make model`) against closed forms, on block-data cases made
here from tests/cases/model_blocks_synth.json with a one-pole front end:
  - the linear LA output for the lane's PRBS7 is the superposition of the one-pole pulse response;
  - with no ISI, no offset and no jitter, the sensitivity at BER 1e-12 is 2 x 7.034 x the input noise;
  - the model's PRBS7 is tools/prbs.py's.
A missing Verilator or a failed build fails these tests (nothing is skipped)."""
import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))

import run_model  # noqa: E402
from tools import prbs  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_blocks_synth.json"
UI = 1 / 2.48832e9
T_EDGE = 100e-12


@pytest.fixture(scope="module", autouse=True)
def model_binary():
    run = subprocess.run(["make", "-s", "-f", "model/model.mk"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    assert run_model.BINARY.exists()


def ramp_response(s, r, tau):
    """Output of r/(1 + s tau) to a unit-slope ramp starting at s = 0."""
    s = np.maximum(s, 0.0)
    return r * (s - tau * (1.0 - np.exp(-s / tau)))


def one_pole_pulse(t, r, tau, td, amp):
    """One UI of amp with linear edges of T_EDGE centred on 0 and UI, through r e^(-s td)/(1 + s tau)."""
    h = T_EDGE / 2
    u = t - td
    return amp / T_EDGE * (ramp_response(u + h, r, tau) - ramp_response(u - h, r, tau)
                           - ramp_response(u - UI + h, r, tau) + ramp_response(u - UI - h, r, tau))


def one_pole_case(tmp_path, r, tau, td, in_arms, name):
    raw = json.loads(CASE.read_text())
    b = copy.deepcopy(raw)
    f = np.array(raw["frontend"]["lr"][0]["ac"]["f"])
    h = r * np.exp(-2j * np.pi * f * td) / (1 + 2j * np.pi * f * tau)
    t = np.arange(-16, 16 * 64 + 1) * UI / 64
    ip = 0.1e-6
    pulse = one_pole_pulse(t, r, tau, td, ip)
    pairs = lambda z: [[float(v.real), float(v.imag)] for v in z]   # noqa: E731
    for reach in ("lr", "sr"):
        for c, e in enumerate(b["frontend"][reach]):
            e["ac"] = {"f": f.tolist(), "tia": pairs(h / 80), "s2d": pairs(h / 40), "la": pairs(h)}
            e["dc"] = {"tia_out": 0.6, "s2d_diff": 0.0, "la_diff": 0.0}
            e["noise"] = {"la_out_vrms": in_arms * r, "f_lo": 1e3, "f_hi": 20e9, "midband_ohm": r,
                          "in_arms": in_arms}
            e["pulse"] = {"ipulse": ip, "t": t.tolist(), "s2d": (pulse / 40).tolist(), "la": pulse.tolist()}
    b["sampler"] = [{"offset": 0.0, "hyst": 0.0}]
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(b))
    return path


def test_pulse_superposition(tmp_path):
    r, tau, td = 50e3, 100e-12, 200e-12
    blocks = one_pole_case(tmp_path, r, tau, td, 1e-6, "pole")
    fitted = run_model.fit(blocks, tmp_path)
    lane = fitted["lane"]
    n_bits, ipp = 60, 20e-6
    t_hi = lane["t_start"] + n_bits * UI
    dump = tmp_path / "wave.dat"
    run_model.run(fitted["params"], run="wave", reach="lr", code=0, pid=0, pie=0, out=dump, t_lo=0.0,
                  t_hi=t_hi, t_step=5e-12, ipp=ipp)
    la_delay = None
    for line in dump.read_text().splitlines():
        if line.startswith("la_delay"):
            la_delay = float(line.split()[1])
    t, x, y, _ = run_model.read_wave(dump)
    bits = prbs.prbs7_bits(n_bits + 2, lane["seed"])
    tx = t - la_delay
    expect = np.zeros_like(t)
    for n, b in enumerate(bits):
        expect += (b - 0.5) * ipp / 0.1e-6 * one_pole_pulse(tx - lane["t_start"] - n * UI, r, tau, td, 0.1e-6)
    # the model drops the pulse before t = 0 (none here: td = 200 ps) and runs the slow loops,
    # which are flat in this case: the two agree to the kernel grid's interpolation
    peak = ipp / 2 * r
    err = np.max(np.abs(x - expect)) / peak
    assert err < 3e-3, f"model x differs from the one-pole superposition by {err * 100:.2f} % of its peak"
    # y = L(x): the LA's limit, odd and below 0.46 V
    assert np.max(np.abs(y)) <= 0.46 + 1e-6
    assert np.all(np.sign(y[np.abs(x) > 0.01]) == np.sign(x[np.abs(x) > 0.01]))


def test_prbs_is_tools_prbs(tmp_path):
    """Sign of the settled linear output at mid-bit = the bit sent (tools/prbs.py, the lane's seed)."""
    r, tau, td = 50e3, 10e-12, 200e-12
    blocks = one_pole_case(tmp_path, r, tau, td, 1e-6, "fast")
    fitted = run_model.fit(blocks, tmp_path)
    lane = fitted["lane"]
    dump = tmp_path / "wave.dat"
    n_bits = 150
    run_model.run(fitted["params"], run="wave", reach="lr", code=0, pid=0, pie=0, out=dump, t_lo=0.0,
                  t_hi=lane["t_start"] + n_bits * UI, t_step=UI / 8, ipp=20e-6)
    t, x, _, _ = run_model.read_wave(dump)
    mids = lane["t_start"] + td + (np.arange(n_bits - 2) + 0.5) * UI
    got = (np.interp(mids, t, x) > 0).astype(int)
    assert got.tolist() == prbs.prbs7_bits(n_bits - 2, lane["seed"])


def test_sensitivity_of_known_noise(tmp_path):
    """No ISI (tau = 10 ps, sampled mid-bit), no offset, no hysteresis, no jitter: BER = Q(Ipp R / 2 /
    (R in)), so the Ipp at 1e-12 is 2 x 7.0345 x in."""
    r, tau, td, i_n = 50e3, 10e-12, 200e-12, 1e-6
    blocks = one_pole_case(tmp_path, r, tau, td, i_n, "nisi")
    fitted = run_model.fit(blocks, tmp_path)
    # pid 8 puts the data samplers 200 ps + UI/2 after each bit boundary at the photodiode (the
    # case's tables: 600 ps + code x T/64 after t_clk0 = 0.2 ns): mid-bit behind the 200 ps delay
    dump = tmp_path / "sens.dat"
    run_model.run(fitted["params"], run="sens", reach="lr", code=0, pid=8, pie=0, out=dump, jitter=0.0)
    sig, sj, theta, phase, rows = run_model.read_sens(dump)
    assert sj == 0.0
    assert sig == pytest.approx(r * i_n)
    lo, hi = 1e-6, 1e-3
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if run_model.ber_at(mid, sig, sj, theta, rows) > 1e-12:
            lo = mid
        else:
            hi = mid
    from scipy.special import erfcinv
    q = math.sqrt(2) * erfcinv(2e-12)
    assert hi == pytest.approx(2 * q * i_n, rel=5e-3)


def test_garbled_parameter_file_stops_the_model(tmp_path):
    """The binary reads nothing it cannot parse: a cut file or a missing record ends the run."""
    fitted = run_model.fit(CASE, tmp_path)
    text = Path(fitted["params"]).read_text().splitlines()
    cut = tmp_path / "cut.par"
    cut.write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(run_model.ModelError):
        run_model.run(cut, run="settle", words=100)
    missing = tmp_path / "missing.par"
    missing.write_text("\n".join(l for l in text if not l.startswith("smp.hyst")) + "\n")
    with pytest.raises(run_model.ModelError):
        run_model.run(missing, run="settle", words=100)
