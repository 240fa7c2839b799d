#!/usr/bin/env python3
"""Bench pi_spacing: the spacing of the four phases against 90 deg, both slices, a few codes [L4, L5].

A short walk of bench/pi_table.py's cheap deck (ckbuf, one pi_core a slice with its lines driven from
the bench, each phase with rx_slice's wire load and the sampler's and the demux's clock load as
capacitors; TMAX 30 ps, trtol 20): the data slice at codes 8, 24, 40, 56 (the middle of each quadrant,
where the unit sources' mismatch weighs most, with every sign state of both mixers), the edge slice 8
codes behind at 0, 16, 32, 48 (the quadrant ends, one weight zero). Codes jump by 16, so each is held
SETTLE (3 T) before its measured period; one warm-up step leads into the first. No correction is added:
the lumped loads and the step move every phase of a slice alike (bench/pi_table.py's correction(), the
same in every code within ~1 ps), and a spacing is a difference of two phases. At the edge slice's
zero-weight codes the idle pair's tail node, kicked by the sign swap, is still settling (~7 ns,
notes/pi-zero-weight-settling.md): up to ~1.5 ps of the nominal spacing error there, the same in every
sample, so the sigma does not see it. No symmetry is used: every code is simulated, so the bench means
the same with or without mismatch; run it with mismatch samples for the spacing's sigma
(signoff sim ... pi_spacing --samples N).

Figures:
  spacing_err_ps, spacing_err_deg  worst |spacing - T/4| over both slices, the four codes, and the four
                                   spacings ph0->ph90->ph180->ph270->ph0 of each
  spacing_dev_ps                   the data slice's ph0 -> ph90 spacing minus T/4 at code 8, signed: one
                                   spacing between the two mixers (converters XC0 and XC90, and the
                                   units of mixers A and B at half weight each), whose sigma over
                                   mismatch samples is the row's figure
  spacing_rms_ps                   rms of the 32 signed spacing errors of this run
  cpu_s
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import pi_table  # noqa: E402

T = pi_table.T
CODES = (8, 24, 40, 56)
SETTLE = 3 * T          # a 16-code jump (~400 ps of phase) decays to < 0.3 ps with the ~0.6 ns mixer pole
# bench/pi_table.py's cheap table's walk, with 3 T before each 16-code jump's measured period and one warm-up
# step; no correction: it moves every phase alike, and a spacing is a difference of two phases
METHOD = pi_table.replace(pi_table.CHEAP, settle=SETTLE, zero_extra=0.0, warmup=1, correct=False)


def spacing_errors(raw_slice, codes):
    """[(code, phase, error in s)]: each phase to the next (ph270 to ph0 a period later) minus T/4."""
    out = []
    for c in codes:
        seq = [raw_slice[p][c] for p in pi_table.PHASES]
        for k, p in enumerate(pi_table.PHASES):
            nxt = seq[(k + 1) % 4]
            out.append((c, p, pi_table.wrap(nxt - seq[k] - T / 4)))
    return out


def body(corner):
    raw = pi_table.measure(corner.includes(), corner.dir, corner.vdd, CODES, METHOD, name="pi_spacing")
    errs = []
    for tag, codes in (("d", CODES), ("e", [(c - pi_table.EDGE_LEAD) % 64 for c in CODES])):
        e = spacing_errors(raw[tag], codes)
        print(f"# {tag} slice: " + " ".join(f"{c}:{p}{x * 1e12:+.2f}" for c, p, x in e))
        errs += [x for _, _, x in e]
    dev = [x for c, p, x in spacing_errors(raw["d"], [8]) if p == "ph0"][0]
    worst = max(abs(x) for x in errs)
    common.figure("spacing_err_ps", worst * 1e12, "{:.3f}")
    common.figure("spacing_err_deg", worst * 360 / T, "{:.3f}")
    common.figure("spacing_dev_ps", dev * 1e12, "{:.3f}")
    common.figure("spacing_rms_ps", math.sqrt(sum(x * x for x in errs) / len(errs)) * 1e12, "{:.3f}")


if __name__ == "__main__":
    common.main(body)
