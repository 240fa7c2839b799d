#!/usr/bin/env python3
"""Bench tia_ac: TIA transimpedance and bandwidth as the specification defines them (rows tia_gain,
tia_bw): a 300 fF photodiode (an ac current source with 300 fF) at the pad -> pad_esd -> tia -> s2d,
the s2d loaded by the LA's input (spice/la.sp, a listed cell of the bench) and the LA by an estimated sampler
and wire load. The bias block mirrors the bench's 50 uA to the blocks (out0 tia, out1 s2d, out2 la).
The operating point is at the long-reach mean photocurrent, 10 uA DC into the pad.

Long-reach code: the code that the logic's reach search found on the model at this corner [R12]. Bench
tia_ac in signoff runs `python3 bench/lane.py --mode tia_ac`: the corner's block simulations, the model
fitted to them and long-reach training in Verilator (bench/lane.py), then measure() below at the code
found. `python3 bench/tia_ac.py [--code N]` runs measure() alone at a code given by hand (design time
only; default HAND_CODE, the code with the most transimpedance and the least noise, notes/tia-reach-code.md)
and says so.

Figures (schematic):
  gain_dbohm  |v(tia.outp) / i_pd| at 20 MHz, in dBOhm (low frequency: above the slow loop's
              high-pass corner, 0.3 to 1.6 MHz at 10 uA over the corners, far below the roll-off)
  bw_ghz      -3 dB frequency of that transimpedance (last falling crossing)
  zin_ohm     |v(tia.in) / i(into tia.in)| at 1.5 GHz (the TIA's own input impedance)
  s2d_gain_db, s2d_bw_ghz  differential s2d output over tia.outp
  outp_dc_v, s2d_cm_v, in_dc_v, tia_ma, s2d_ma  operating point
  cpu_s
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BenchError, Corner, cpu_seconds, fail, figure, measures, run_ngspice  # noqa: E402

HAND_CODE = 0        # design time only: the code with the most transimpedance and the least noise, and
                     # the long-reach code training finds at tt, ss, ff (notes/tia-reach-code.md)
I_MEAN_LR = 10e-6    # long-reach mean photocurrent, 20 uApp
C_PD_LR = 300e-15    # long-reach photodiode
F_LOW = 20e6         # "low frequency" of the transimpedance
LA_LOAD = 60e-15     # estimated: 8 sampler inputs and ~150 um of wire on each LA output


def code_lines(value):
    """reach2..reach0 as CMOS levels from the bench (0 or vdd)."""
    return [f"Vreach{b} reach{b} 0 {{vdd}}" if (value >> b) & 1 else f"Vreach{b} reach{b} 0 0"
            for b in (2, 1, 0)]


def frontend(corner, code, i_mean, c_pd, trace=False):
    """Netlist lines: bias, photodiode (ac 1), optional lr_trace, pad_esd, tia, s2d, la load.

    Separate supplies measure the TIA's and the S2D's currents (vddt, vdds); the rest runs on vdd.
    """
    lines = [corner.includes(["bench/trace.sp"] if trace else []),
             "Vdd vdd 0 {vdd}", "Vddt vddt 0 {vdd}", "Vdds vdds 0 {vdd}",
             "* bench reference into the bias block",
             "Iref vdd iref 50u",
             "Xbias iref ib_tia ib_s2d ib_la ib3 ib4 ib5 vdd 0 bias",
             "* unused bias outputs end in a 0.6 V bench node",
             "Vib3 ib3 0 0.6", "Vib4 ib4 0 0.6", "Vib5 ib5 0 0.6",
             *code_lines(code),
             "* photodiode: current into the pad side, its mean at DC, 1 A ac",
             f"Ipd 0 pd dc {i_mean:g} ac 1",
             f"Cpd pd 0 {c_pd:g}"]
    if trace:
        lines.append("Xtrace pd padn lr_trace")
    else:
        lines.append("Vpadn pd padn 0")
    lines += ["Xpad padn core vdd 0 pad_esd",
              "* 0 V probe of the current into the TIA",
              "Vzin core tin 0",
              "Xtia tin tout vddt 0 ib_tia reach2 reach1 reach0 tia",
              "Xs2d tout sp sn vdds 0 ib_s2d s2d",
              "Xla sp sn lp ln vdd 0 ib_la la",
              "* estimated wire load: samplers and wire on the LA outputs",
              f"Cla1 lp 0 {LA_LOAD:g}", f"Cla2 ln 0 {LA_LOAD:g}"]
    return lines


def op_lines():
    return ["op",
            "let outp_dc_v = v(tout)",
            "let in_dc_v = v(tin)",
            "let s2d_cm_v = (v(sp) + v(sn)) / 2",
            "let tia_ma = -i(Vddt) * 1000",
            "let s2d_ma = -i(Vdds) * 1000",
            "print outp_dc_v in_dc_v s2d_cm_v tia_ma s2d_ma"]


NEED = ["gain_dbohm", "bw_hz", "zin_ohm", "s2d_gain_db", "s2d_bw_hz",
        "outp_dc_v", "in_dc_v", "s2d_cm_v", "tia_ma", "s2d_ma"]


def measure(corner, code):
    """The .ac of the front end at reach code `code`; prints the figures (module text). Raises
    BenchError when the run fails or a figure is not measured."""
    if code not in range(8):
        raise BenchError(f"reach code {code} is not one of 0..7")
    deck = [f"* tia_ac: 300 fF + pad -> tia -> s2d (la load), code {code}, {corner.name}",
            *frontend(corner, code, I_MEAN_LR, C_PD_LR),
            ".control", *op_lines(),
            "ac dec 40 1e4 2e10",
            "let zt_db = db(abs(v(tout)))",
            f"meas ac gain_dbohm find zt_db at={F_LOW:g}",
            "let zt_thr = gain_dbohm - 3",
            "meas ac bw_hz when zt_db=zt_thr fall=last",
            "let zin = abs(v(tin) / i(Vzin))",
            "meas ac zin_ohm find zin at=1.5e9",
            "let s2d_db = db(abs((v(sp) - v(sn)) / v(tout)))",
            f"meas ac s2d_gain_db find s2d_db at={F_LOW:g}",
            "let s2d_thr = s2d_gain_db - 3",
            "meas ac s2d_bw_hz when s2d_db=s2d_thr fall=last",
            ".endc", ".end"]
    log = run_ngspice("\n".join(deck) + "\n", "tia_ac", corner.dir)
    m = measures(log)
    missing = [k for k in NEED if k not in m]
    if missing:
        raise BenchError("not measured: " + ", ".join(missing))
    figure("long_reach_code", code, "{:d}")
    figure("gain_dbohm", m["gain_dbohm"], "{:.3f}")
    figure("bw_ghz", m["bw_hz"] / 1e9, "{:.4f}")
    figure("zin_ohm", m["zin_ohm"], "{:.2f}")
    figure("s2d_gain_db", m["s2d_gain_db"], "{:.3f}")
    figure("s2d_bw_ghz", m["s2d_bw_hz"] / 1e9, "{:.4f}")
    for k in ("outp_dc_v", "in_dc_v", "s2d_cm_v", "tia_ma", "s2d_ma"):
        figure(k, m[k], "{:.4f}")


def main():
    ap = argparse.ArgumentParser(description="design time: tia_ac at a reach code given by hand "
                                             "(signoff runs bench/lane.py --mode tia_ac, at the trained code)")
    ap.add_argument("--code", type=int, default=HAND_CODE)
    a = ap.parse_args()
    corner = Corner()
    print(f"* design time: reach code {a.code} given by hand, not found by training", flush=True)
    try:
        measure(corner, a.code)
    except BenchError as error:
        fail(str(error))
    figure("cpu_s", cpu_seconds(), "{:.1f}")


if __name__ == "__main__":
    main()
