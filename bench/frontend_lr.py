#!/usr/bin/env python3
"""Bench frontend_lr [R9]: the long-reach front end on the network it really sees: a 300 fF photodiode
-> lr_trace (bench/trace.sp: 50 ohm, 50 ps, -3 dB at 1.244 GHz) -> pad_esd -> tia -> s2d, the s2d
loaded by the LA's input (spice/la.sp, a listed cell of the bench) and the LA by an estimated sampler and wire load.
Operating point at the long-reach mean photocurrent (10 uA) for .ac and .noise; the pulse starts
from no light.

Figures (schematic):
  zt_dbohm         |v(tia.outp) / i_pd| at 20 MHz, photodiode current to TIA output
  bw_ghz           -3 dB frequency of that response (trace, pad and TIA together)
  s2d_zt_dbohm     |v(s2d.outp - s2d.outn) / i_pd| at 20 MHz; s2d_bw_ghz its -3 dB frequency
  in_noise_uarms   input-referred noise current, referred to the photodiode current, from .noise:
                   ngspice's input noise density integrated from 1 MHz to 2 GHz (SPARSE solver;
                   KLU breaks .noise, so the run fails unless the log shows SPARSE)
  in_noise_out_uarms  the output noise over the same band divided by the 20 MHz transimpedance
                   (the other common reading; lower than in_noise_uarms, which weighs the band
                   above the roll-off by the falling gain)
  out_noise_mvrms  output noise at tia.outp over the same band
  floor_uarms      sqrt(4kT/R_T x 2 GHz), R_T the 20 MHz transimpedance: the physical floor [R7];
                   the bench fails when in_noise_uarms does not exceed it
  pulse_peak_mv    peak excursion at tia.outp for one UI of 20 uA (0 -> 20 uA -> 0, 100 ps edges)
  pulse_s2d_mvppd  peak differential excursion at the s2d output for the same pulse
  cpu_s
"""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import UI, BenchError, figure, main, measures, read_wrdata, run_ngspice  # noqa: E402
from tia_ac import C_PD_LR, F_LOW, I_MEAN_LR, LR_CODE, frontend, op_lines  # noqa: E402

K_B = 1.380649e-23
F_NOISE_LO = 1e6
F_NOISE_HI = 2e9
I_PULSE = 20e-6
T_EDGE = 100e-12       # 0-100 % edges of the pulse, as the lane's source
T_START = 1.0e-9       # pulse starts here
T_STOP = 6.0e-9


def ac_noise_deck(corner, code):
    return [f"* frontend_lr ac+noise: 300 fF -> trace -> pad -> tia -> s2d, code {code}, {corner.name}",
            *frontend(corner, code, I_MEAN_LR, C_PD_LR, trace=True),
            ".control", *op_lines(),
            "ac dec 40 1e4 2e10",
            "let zt_db = db(abs(v(tout)))",
            f"meas ac zt_dbohm find zt_db at={F_LOW:g}",
            "let zt_thr = zt_dbohm - 3",
            "meas ac bw_hz when zt_db=zt_thr fall=last",
            "let s2d_db = db(abs(v(sp) - v(sn)))",
            f"meas ac s2d_zt_dbohm find s2d_db at={F_LOW:g}",
            "let s2d_thr = s2d_zt_dbohm - 3",
            "meas ac s2d_bw_hz when s2d_db=s2d_thr fall=last",
            f"noise v(tout) Ipd dec 40 {F_NOISE_LO:g} {F_NOISE_HI:g}",
            "setplot noise2",
            "let noise_in_arms = inoise_total",
            "let noise_out_vrms = onoise_total",
            "print noise_in_arms noise_out_vrms",
            ".endc", ".end"]


def pulse_deck(corner, code):
    t2 = T_START + UI
    lines = frontend(corner, code, 0.0, C_PD_LR, trace=True)
    # replace the ac source by the one-UI pulse (its DC value, 0, sets the operating point)
    lines = [(f"Ipd 0 pd PWL(0 0 {T_START - T_EDGE / 2:.6g} 0 {T_START + T_EDGE / 2:.6g} {I_PULSE:g} "
              f"{t2 - T_EDGE / 2:.6g} {I_PULSE:g} {t2 + T_EDGE / 2:.6g} 0 {T_STOP:.6g} 0)")
             if line.startswith("Ipd ") else line for line in lines]
    return [f"* frontend_lr pulse: one UI of {I_PULSE * 1e6:g} uA, code {code}, {corner.name}",
            *lines,
            ".control",
            f"tran 2p {T_STOP:.6g}",
            "wrdata pulse.dat v(tout) v(sp)-v(sn)",
            ".endc", ".end"]


def body(corner, code):
    log = run_ngspice("\n".join(ac_noise_deck(corner, code)) + "\n", "frontend_lr_ac", corner.dir)
    if "Using SPARSE" not in log or "KLU" in log:
        raise BenchError("the .noise run did not use the SPARSE solver")
    m = measures(log)
    need = ["zt_dbohm", "bw_hz", "s2d_zt_dbohm", "s2d_bw_hz", "noise_in_arms", "noise_out_vrms",
            "outp_dc_v", "tia_ma"]
    missing = [k for k in need if k not in m]
    if missing:
        raise BenchError("not measured: " + ", ".join(missing))
    if not (m["noise_in_arms"] > 0 and m["noise_out_vrms"] > 0):
        raise BenchError(f"noise not positive: {m['noise_in_arms']}, {m['noise_out_vrms']}")
    in_noise = m["noise_in_arms"]            # ngspice's integrated totals are rms values
    r_t = 10 ** (m["zt_dbohm"] / 20)
    floor = math.sqrt(4 * K_B * (corner.temp + 273.15) / r_t * F_NOISE_HI)

    run_ngspice("\n".join(pulse_deck(corner, code)) + "\n", "frontend_lr_pulse", corner.dir)
    t, (tout, s2d) = read_wrdata(Path(corner.dir) / "pulse.dat")
    before = t < T_START
    if before.sum() < 5:
        raise BenchError("pulse run holds no baseline")
    base_t, base_s = tout[before].mean(), s2d[before].mean()
    peak_t = float((base_t - tout).max())       # tia.outp falls while the photocurrent flows
    peak_s = float((s2d - base_s).max())        # s2d outp - outn rises

    print(f"long_reach_code = {code}")
    figure("zt_dbohm", m["zt_dbohm"], "{:.3f}")
    figure("bw_ghz", m["bw_hz"] / 1e9, "{:.4f}")
    figure("s2d_zt_dbohm", m["s2d_zt_dbohm"], "{:.3f}")
    figure("s2d_bw_ghz", m["s2d_bw_hz"] / 1e9, "{:.4f}")
    figure("in_noise_uarms", in_noise * 1e6, "{:.4f}")
    figure("in_noise_out_uarms", m["noise_out_vrms"] / r_t * 1e6, "{:.4f}")
    figure("out_noise_mvrms", m["noise_out_vrms"] * 1e3, "{:.4f}")
    figure("floor_uarms", floor * 1e6, "{:.4f}")
    figure("pulse_peak_mv", peak_t * 1e3, "{:.3f}")
    figure("pulse_s2d_mvppd", peak_s * 1e3, "{:.3f}")
    figure("tia_ma", m["tia_ma"], "{:.4f}")
    if not in_noise > floor:
        raise BenchError(f"input noise {in_noise:.3g} A does not exceed the floor {floor:.3g} A [R7]")


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--code", type=int, default=LR_CODE, choices=range(8),
                    help="reach code (default: the hand-set long-reach code of tia_ac)")
    args = ap.parse_args()
    main(lambda corner: body(corner, args.code))
