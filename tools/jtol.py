#!/usr/bin/env python3
"""tools/jtol.py: the model's sinusoidal-jitter tolerance (`make sweep-jtol`; not in CI).

    python3 tools/jtol.py --blocks B.json --dir D [--doc docs/jtol.md] [--png docs/jtol.png]
                          [--jobs 1] [--source TEXT] [--freqs F1,F2,...] [--seed 1] [--min-words N]
    python3 tools/jtol.py --redraw D/jtol.json --doc docs/jtol.md --png docs/jtol.png [--compare E/jtol.json]
The sweep's rows are kept in D/jtol.json; --redraw makes the record and the plot again from that file
(no model run; the record names the sweep's own command, date and CPU). --compare (repeatable) adds a
table of other sweeps' tolerances at the same frequencies (another seed, a longer count), each named by
its own command, date and settings: the check of the count and the seeds.

From one corner's block data (blocks.json of bench blocks) the model is fitted and trained (long reach,
0 ppm, noise and 0.02 UIrms random jitter on, seed 1: the reach code, pie and pid that the logic finds).
Then for each SJ frequency f the largest SJ amplitude A (UIpp) with no errored word is searched for, each
trial one run of the model binary (tb/train/tb_rx.sv +run=jtol):
  - reset, the reach code found set in the FORCE register, bring-up to `locked` (bias wait, settle,
    final acquire; no search), LOCKED held HOLD_WORDS words (the CDR in its tracking gear);
  - SJ on the sampling instants, A/2 UI sin(2 pi f t), ramped in from zero over ramp_words(f) words
    (at least one SJ period);
  - the PRBS7 checker cleared, words(f) words counted (at least 2 SJ periods and MIN_WORDS words);
    the trial passes when the checker flagged no word, the logic stayed locked and neither
    interpolator moved more than one code a word;
  - noise and 0.02 UIrms random jitter on, the lane's 20 uApp long-reach swing, seed 1 in every trial.
The search (search()) starts at a guess, doubles or halves until the outcome changes, then bisects
geometrically to RESOLUTION; it takes pass/fail as monotonic in A. A frequency where even A_MIN fails, a
bring-up that never locks, or one still passing at A_MAX is recorded as such, never dropped.

A run that exits non-zero, does not print `done = 1`, or lacks a figure (judge()) ends the sweep with
exit status 1: an unread run is never a pass. docs/jtol.md and docs/jtol.png are generated here.
"""
import os

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import datetime  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import sys  # noqa: E402
import textwrap  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402

BIT_RATE = 2.48832e9
WORD_RATE = BIT_RATE / 32                  # 77.76 MHz: the CDR moves its codes once a word
CODES_PER_UI = 16                          # interpolator step UI/16
KP_CODE = 1.0 / 8                          # the CDR's proportional step, code a vote (rtl/cdr.sv)
KI_FINE = 2.0 ** -12                       # its integrator step in the tracking gear, code/word a vote
FREQS = (10e3, 30e3, 100e3, 300e3, 1e6, 3e6, 10e6, 20e6)
A_MIN = 0.05                               # UIpp: the smallest amplitude tried
A_MAX = 64.0                               # UIpp: the largest
RESOLUTION = 1.1                           # the search stops when fail / pass <= this ratio
MIN_WORDS = 1 << 18                        # words counted at every frequency: 8,388,608 bits
MIN_PERIODS = 2                            # ... and at least this many SJ periods
MIN_RAMP_WORDS = 1024                      # SJ ramp: at least this, and at least one SJ period
HOLD_WORDS = 512                           # LOCKED held before the SJ starts (tracking gear at 256)
SEED = 1

# The published mask. Telcordia GR-253-CORE (SONET Transport Systems: Common Generic Criteria), section
# 5.6, jitter tolerance of OC-48 Category II interfaces, as reproduced in a transceiver datasheet (Exar
# XRT91L81, "2.488/2.666 Gbps OC-48/STM-16 SONET/SDH Transceiver", section 4.4.1 Jitter Tolerance,
# figure 17): f0 10 Hz, f1 600 Hz, f2 6 kHz, f3 100 kHz, f4 1 MHz; A3 15 UIpp, A2 1.5 UIpp, A1 0.15 UIpp;
# flat A3 from f0 to f1, -20 dB/decade to A2 at f2, flat to f3, -20 dB/decade to A1 at f4, then flat.
# The top of the flat A1 part is not in what could be read: it is drawn to 20 MHz, the upper edge of
# the STM-16 jitter measurement band in ITU-T G.825's output-jitter table as reproduced in a vendor's
# manual. ITU-T G.825 (The control of jitter and wander within digital networks which are based on the
# synchronous digital hierarchy), table 6 (STM-16), read only through that manual's table of its
# values: 1.5 UIpp up to 100 kHz and 0.15 UIpp from 1 MHz, the same high-frequency corners; its
# low-frequency corners could not be read.
MASK = (
    (10.0, 15.0, "GR-253 f0, A3"),
    (600.0, 15.0, "GR-253 f1, A3"),
    (6e3, 1.5, "GR-253 f2, A2"),
    (100e3, 1.5, "GR-253 f3, A2 (G.825 table 6: the same)"),
    (1e6, 0.15, "GR-253 f4, A1 (G.825 table 6: the same)"),
    (20e6, 0.15, "flat A1 drawn to 20 MHz (the STM-16 measurement band's top)"),
)


class JtolError(Exception):
    """A run that could not be read, or a sweep that could not be made."""


# ----------------------------------------------------------------------------------- the mask

def mask_at(f, points=MASK):
    """The mask's amplitude (UIpp) at f (Hz): straight lines between its points on log-log axes.
    Outside the points' span there is no mask: ValueError."""
    fs = [p[0] for p in points]
    if any(b <= a for a, b in zip(fs, fs[1:])):
        raise ValueError("mask frequencies must rise")
    if not fs[0] <= f <= fs[-1]:
        raise ValueError(f"{f:g} Hz is outside the mask ({fs[0]:g} to {fs[-1]:g} Hz)")
    for (f0, a0, *_), (f1, a1, *_) in zip(points, points[1:]):
        if f0 <= f <= f1:
            x = math.log(f / f0) / math.log(f1 / f0)
            return math.exp(math.log(a0) + x * (math.log(a1) - math.log(a0)))
    raise ValueError(f"{f:g} Hz not placed")        # not reached


def slew_limit(f, code_per_word):
    """SJ amplitude (UIpp) whose steepest slope, pi A f UI/s, equals a phase slew of code_per_word
    codes (UI/16) a word at 77.76 MHz."""
    return code_per_word * WORD_RATE / (CODES_PER_UI * math.pi * f)


def accel_limit(f, ki=KI_FINE):
    """SJ amplitude (UIpp) whose largest phase acceleration, (A/2) 16 w^2 codes a word squared with
    w = 2 pi f / 77.76 MHz, equals the integrator's step ki (code a word, per word): the rate that the
    integrator can learn, A = ki / (8 w^2)."""
    w = 2 * math.pi * f / WORD_RATE
    return ki / (CODES_PER_UI / 2 * w * w)


# --------------------------------------------------------------------------------- the search

def search(passes, a0, a_min=A_MIN, a_max=A_MAX, resolution=RESOLUTION):
    """Largest amplitude for which passes(a) is true, with passes taken as monotonic (true below some
    amplitude). Starts at a0 (clamped to [a_min, a_max]), doubles (or halves) until the outcome
    changes, then bisects geometrically until fail / pass <= resolution.
    Returns (tolerated, first_fail, trials, status): status "bracketed", "floor" (fails at a_min:
    tolerated None) or "cap" (passes at a_max: first_fail None); trials the (a, passed) in order."""
    if not 0 < a_min <= a_max or resolution <= 1.0:
        raise ValueError("search needs 0 < a_min <= a_max and resolution > 1")
    trials = []

    def trial(a):
        ok = bool(passes(a))
        trials.append((a, ok))
        return ok

    lo = hi = None
    a = min(max(a0, a_min), a_max)
    if trial(a):
        lo = a
        while lo < a_max:
            a = min(2.0 * lo, a_max)
            if trial(a):
                lo = a
            else:
                hi = a
                break
        if hi is None:
            return lo, None, trials, "cap"
    else:
        hi = a
        while hi > a_min:
            a = max(hi / 2.0, a_min)
            if trial(a):
                lo = a
                break
            hi = a
        if lo is None:
            return None, hi, trials, "floor"
    while hi / lo > resolution:
        a = math.sqrt(lo * hi)
        if trial(a):
            lo = a
        else:
            hi = a
    return lo, hi, trials, "bracketed"


# ------------------------------------------------------------------------------ one model run

def words_for(f):
    """Words counted at SJ frequency f: MIN_WORDS, or MIN_PERIODS SJ periods if that is longer."""
    return max(MIN_WORDS, math.ceil(MIN_PERIODS * WORD_RATE / f))


def ramp_for(f):
    """Words over which the SJ is ramped in: one SJ period, at least MIN_RAMP_WORDS."""
    return max(MIN_RAMP_WORDS, math.ceil(WORD_RATE / f))


NEEDED = ("jtol_locked", "jtol_lock_words", "jtol_counted_words")
NEEDED_LOCKED = ("jtol_err_words", "jtol_err_flags", "jtol_locked_end", "jtol_fail_end", "pi_violations")


def judge(figs, words):
    """One trial's outcome from the run's "name = number" figures: (passed, result), result one of
    "pass", "errors", "lost lock", "pi violation", "never locked". Raises JtolError when the run did
    not finish (no done = 1) or a figure is missing or the count is not the one asked for."""
    if figs.get("done") != 1.0:
        raise JtolError("the run did not print done = 1")
    missing = [k for k in NEEDED if k not in figs]
    if missing:
        raise JtolError(f"the run printed no {missing}")
    if figs["jtol_locked"] != 1.0:
        return False, "never locked"
    missing = [k for k in NEEDED_LOCKED if k not in figs]
    if missing:
        raise JtolError(f"the run printed no {missing}")
    if int(figs["jtol_counted_words"]) != words:
        raise JtolError(f"the run counted {figs['jtol_counted_words']:.0f} words, {words} asked for")
    if figs["jtol_err_words"] > 0:
        return False, "errors"
    if figs["jtol_locked_end"] != 1.0 or figs["jtol_fail_end"] != 0.0:
        return False, "lost lock"
    if figs["pi_violations"] > 0:
        return False, "pi violation"
    return True, "pass"


def trial_run(params, code, a, f):
    """One model run at SJ amplitude a (UIpp) and frequency f (Hz); returns (passed, figures)."""
    words = words_for(f)
    try:
        figs = run_model.run(params, run="jtol", reach="lr", force_reach=code, sj_uipp=f"{a:.6g}",
                             sj_hz=f"{f:.6g}", words=words, ramp_words=ramp_for(f), hold_words=HOLD_WORDS,
                             seed=SEED)
    except run_model.ModelError as error:
        raise JtolError(str(error))
    ok, result = judge(figs, words)
    figs["_result"] = result
    return ok, figs


def sweep_one(params, code, f):
    """The search at one frequency; returns a row for the table."""
    log = []

    def passes(a):
        ok, figs = trial_run(params, code, a, f)
        log.append((a, ok, figs["_result"], int(figs.get("jtol_err_words", -1))))
        print(f"  {f:9.3g} Hz  {a:8.4g} UIpp  {figs['_result']}"
              f"{'' if ok else ' (' + format(figs.get('jtol_err_words', 0), '.0f') + ' errored words)'}",
              flush=True)
        if figs["_result"] == "never locked":
            raise NeverLocked()
        return ok

    guess = min(max(slew_limit(f, KP_CODE), 0.25), A_MAX)
    try:
        tol, fail, trials, status = search(passes, guess)
    except NeverLocked:
        return {"f": f, "tol": None, "fail": None, "status": "never locked", "log": log,
                "words": words_for(f)}
    return {"f": f, "tol": tol, "fail": fail, "status": status, "log": log, "words": words_for(f)}


class NeverLocked(Exception):
    """The bring-up before the SJ did not lock: the point is recorded as such."""


# ---------------------------------------------------------------------------------- the record

def hz(f):
    """A frequency as the tables write it: Hz, kHz or MHz."""
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if f >= scale:
            return f"{f / scale:g} {unit}"
    return f"{f:g} Hz"


def result_words(row):
    if row["status"] == "bracketed":
        return f"errors at {row['fail']:.3g}"
    if row["status"] == "cap":
        return f"no error up to A_MAX = {A_MAX:g} (the search's cap)"
    if row["status"] == "floor":
        why = sorted({r for _, ok, r, _ in row["log"] if not ok})
        return f"fails at A_MIN = {A_MIN:g} UIpp ({', '.join(why)})"
    return "the bring-up never locked (before any SJ)"


def plot(rows, png, source, run_line):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    fm = np.clip(np.logspace(math.log10(MASK[0][0]), math.log10(MASK[-1][0]), 300), MASK[0][0], MASK[-1][0])
    ax.loglog(fm, [mask_at(f) for f in fm], "k-", lw=1.2, label="OC-48 / STM-16 mask (GR-253, G.825)")
    fs = np.logspace(3.0, math.log10(3e7), 100)
    ax.loglog(fs, [slew_limit(f, 1.0) for f in fs], ":", color="tab:gray", lw=1,
              label="slew 1 code/word (the codes' limit)")
    ax.loglog(fs, [slew_limit(f, KP_CODE) for f in fs], "--", color="tab:gray", lw=1,
              label="slew 1/8 code/word (KP alone)")
    fa = np.logspace(3.3, math.log10(1e5), 50)
    ax.loglog(fa, [accel_limit(f) for f in fa], "-.", color="tab:green", lw=1,
              label="integrator step 2^-12 code/word^2")
    ok = [r for r in rows if r["tol"] is not None]
    ax.loglog([r["f"] for r in ok], [r["tol"] for r in ok], "o-", color="tab:blue", label="model: tolerated")
    cap = [r for r in rows if r["status"] == "cap"]
    if cap:
        ax.loglog([r["f"] for r in cap], [r["tol"] for r in cap], "^", color="tab:blue", ms=9,
                  label=f"passes at the cap ({A_MAX:g} UIpp)")
    bad = [r for r in rows if r["tol"] is None]
    if bad:
        ax.loglog([r["f"] for r in bad], [A_MIN for _ in bad], "x", color="tab:red", ms=9,
                  label=f"fails at {A_MIN:g} UIpp or never locked")
    ax.set_xlim(1e3, 3e7)
    ax.set_ylim(0.03, 200)
    ax.set_xlabel("SJ frequency (Hz)")
    ax.set_ylabel("SJ amplitude (UIpp)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    short = source.split(" (")[0]
    note = "\n".join(textwrap.wrap(f"generated by tools/jtol.py from the model, run {run_line}; block data: "
                                   f"{short} (docs/jtol.md names it); no compliance claimed", 120))
    ax.set_title("anser-rx jitter tolerance, long reach, 20 uApp (model)", fontsize=9)
    fig.text(0.01, 0.005, note, fontsize=5.5, va="bottom")
    fig.subplots_adjust(bottom=0.25, top=0.92, left=0.11, right=0.97)
    fig.savefig(png)
    plt.close(fig)


def write_doc(doc, rec, png_name, others=(), drawn_by=None):
    rows, tr, source, run_line, date, cpu = (rec["rows"], rec["train"], rec["source"], rec["run"], rec["date"],
                                             rec["cpu_s"])
    lines = []
    w = lines.append
    w("# Jitter tolerance of the model (`make sweep-jtol`)")
    w("")
    w(f"Generated by tools/jtol.py; do not edit by hand. Run: `{run_line}`, {date}, "
      f"{cpu / 60:.1f} CPU minutes. Every figure here is from the **model** (the real-number slice with the "
      "logic as it is, in Verilator), fitted to the block data named below; nothing here is a transistor "
      "run, and no compliance with any mask is claimed: the curve is shown beside the mask."
      + (f" This page and the plot were drawn from that sweep's record (jtol.json) by `{drawn_by}`."
         if drawn_by else ""))
    w("")
    w(f"Block data: {source}. Training (long reach, 0 ppm, noise and 0.02 UIrms random jitter on, seed "
      f"{SEED}) found reach code {tr['reach']}, pie {tr['pie']}, pid {tr['pid']}, margin {tr['margin']} codes "
      f"(UI/16).")
    w("")
    w("## How a point is measured")
    w("")
    w(textwrap.fill(
        "Each trial is one model run (tb/train/tb_rx.sv, +run=jtol): reset, the reach code found set in the "
        "FORCE register, bring-up to `locked` (bias wait, settle, final acquire), LOCKED held "
        f"{HOLD_WORDS} words so the CDR is in its tracking gear; then sinusoidal jitter of A UIpp at f "
        "moves the receiver's sampling instants by A/2 UI sin(2 pi f t), which stands for the far end's "
        "edges moving the other way (they differ only by the SJ's change over the pulse's 16 UI, at most "
        "0.02 A UI at 20 MHz). The SJ is ramped in from zero over one SJ period (at least "
        f"{MIN_RAMP_WORDS} words); then the PRBS7 checker is cleared and the count runs. A trial passes "
        "when the checker flagged no word (a word with any flagged bit, or with under 8 transitions, is "
        "errored), `locked` stayed high and no interpolator code moved more than one code a word. The "
        "long-reach swing is the lane's 20 uApp, with the model's noise (the whole band at the LA output) "
        f"and 0.02 UIrms random jitter on, seed {SEED} in every trial.", 104))
    w("")
    w(textwrap.fill(
        f"Count: {MIN_WORDS:,} words ({32 * MIN_WORDS:,} bits) at every frequency, which is at least "
        f"{MIN_PERIODS} SJ periods down to {MIN_PERIODS * WORD_RATE / MIN_WORDS / 1e3:.2f} kHz "
        f"({32 * MIN_WORDS * 10e3 / BIT_RATE:.0f} periods at 10 kHz). No error in "
        f"{32 * MIN_WORDS:,} bits bounds the bit error rate below {3.0 / (32 * MIN_WORDS):.1e} at 95 % "
        "confidence (3 / N), for these seeds; it says nothing about 1e-12.", 104))
    w("")
    w(textwrap.fill(
        "Search: from a guess (the 1/8 code a word slew line, at least 0.25 UIpp), doubling or halving "
        "until the outcome changes, then geometric bisection until the first failing amplitude is within "
        f"{RESOLUTION:g} x the last passing one; amplitudes {A_MIN:g} to {A_MAX:g} UIpp. Pass and fail are "
        "taken as monotonic in A; the seeds are fixed, so a marginal point is one draw, not a rate. The "
        "tolerated amplitude is the largest that passed.", 104))
    w("")
    w("## Result")
    w("")
    w("| SJ frequency | tolerated (UIpp) | first failing (UIpp) | mask (UIpp) | tolerated / mask | "
      "bits counted | trials | result |")
    w("|---:|---:|---:|---:|---:|---:|---:|---|")
    for r in rows:
        m = mask_at(r["f"])
        tol = f"{r['tol']:.3g}" if r["tol"] is not None else "-"
        ff = f"{r['fail']:.3g}" if r["fail"] is not None else "-"
        ratio = f"{r['tol'] / m:.2f}" if r["tol"] is not None else "-"
        w(f"| {hz(r['f'])} | {tol} | {ff} | {m:.3g} | {ratio} | {32 * r['words']:,} | "
          f"{len(r['log'])} | {result_words(r)} |")
    w("")
    fails = [r for r in rows if r["tol"] is None]
    w("Failures (kept in the table): " + ("none." if not fails else
      "; ".join(f"{hz(r['f'])}: {result_words(r)}" for r in fails) + "."))
    w("")
    w("Every trial (amplitude UIpp: result, errored words):")
    w("")
    for r in rows:
        w(f"- {hz(r['f'])}: " + ", ".join(
            f"{a:.3g}: {res}" + (f" ({n})" if res == "errors" else "") for a, _, res, n in r["log"]))
    w("")
    w(f"![jitter tolerance]({png_name})")
    w("")
    w(f"`{png_name}` (generated by the same run): the tolerated amplitudes (model), the mask, and the loop's "
      "three limits of the next section.")
    w("")
    if others:
        w("## The count and the seed")
        w("")
        w(textwrap.fill(
            "The same search with another seed (noise, random jitter) or a longer count, to see how much a "
            "point moves with the draw and with the bits counted: the tolerated UIpp at each frequency that "
            "both ran (- where a sweep did not run it).", 104))
        w("")
        w("| SJ frequency | this record | " + " | ".join(
            f"seed {o['seed']}, {32 * o['min_words']:,} bits" for o in others) + " |")
        w("|---:|---:|" + "---:|" * len(others))
        for r in rows:
            cells = []
            for o in others:
                m = [x for x in o["rows"] if abs(x["f"] - r["f"]) < 1e-6 * r["f"]]
                cells.append("-" if not m else ("none" if m[0]["tol"] is None else f"{m[0]['tol']:.3g}"))
            here = "none" if r["tol"] is None else f"{r['tol']:.3g}"
            w(f"| {hz(r['f'])} | {here} | " + " | ".join(cells) + " |")
        w("")
        for o in others:
            d = []
            for r in rows:
                m = [x for x in o["rows"] if abs(x["f"] - r["f"]) < 1e-6 * r["f"]]
                if m and m[0]["tol"] is not None and r["tol"] is not None:
                    d.append((abs(m[0]["tol"] / r["tol"] - 1) * 100, r["f"]))
            big = max(d) if d else None
            w(f"- seed {o['seed']}, {32 * o['min_words']:,} bits: `{o['run']}`, {o['date']}, "
              f"{o['cpu_s'] / 60:.1f} CPU minutes, block data {o['source']}; training found reach code "
              f"{o['train']['reach']}, pie {o['train']['pie']}, pid {o['train']['pid']}. "
              + (f"Largest difference from this record: {big[0]:.0f} % at {hz(big[1])} (the search's step "
                 f"is {(RESOLUTION - 1) * 100:.0f} % or less)." if big else "No frequency in common."))
        w("")
    w("## Where the tolerance comes from")
    w("")
    w(analysis(rows, tr))
    w("")
    w("## The mask")
    w("")
    w(textwrap.fill(
        "Telcordia GR-253-CORE, SONET Transport Systems: Common Generic Criteria, section 5.6 (jitter), "
        "the input jitter tolerance mask of OC-48 Category II interfaces. The standard itself was not "
        "available here; its corner values were read from a transceiver datasheet that reproduces them "
        "(Exar XRT91L81, 2.488/2.666 Gbps OC-48/STM-16 SONET/SDH Transceiver, section 4.4.1 Jitter "
        "Tolerance, figure 17 and its table): f0 = 10 Hz, f1 = 600 Hz, f2 = 6 kHz, f3 = 100 kHz, f4 = "
        "1 MHz; A3 = 15 UIpp, A2 = 1.5 UIpp, A1 = 0.15 UIpp; flat A3 from f0 to f1, -20 dB/decade to A2 "
        "at f2, flat to f3, -20 dB/decade to A1 at f4, flat above. That datasheet defines tolerance as the "
        "SJ amplitude that costs a 1 dB optical power penalty; here it is the amplitude with no error in "
        "the count at the nominal 20 uApp, which is a different criterion.", 104))
    w("")
    w(textwrap.fill(
        "ITU-T Recommendation G.825, The control of jitter and wander within digital networks which are "
        "based on the synchronous digital hierarchy (SDH), table 6 (STM-16 input jitter tolerance): read "
        "only through a vendor's manual that lists its values (ZTE, ZXA10 S300 (V1.1) Integrated Access "
        "Service Dispatching Unit Technical Manual, chapter 2 Technical Indexes, table 9, the jitter-transfer "
        "input amplitudes, citing G.825 table 6): 1.5 UIpp up to f = 100 kHz "
        "and 0.15 UIpp from 1 MHz, the same high-frequency corners as above. Its low-frequency corners "
        "could not be read. The same manual's output-jitter table (its table 8) gives the STM-16 measurement band's top "
        "as 20 MHz; the mask's flat A1 part is drawn to 20 MHz on that ground, since the upper end of the "
        "tolerance mask itself was not in what could be read.", 104))
    w("")
    w("| mask point | frequency | UIpp |")
    w("|---|---:|---:|")
    for f, a, what in MASK:
        w(f"| {what} | {hz(f)} | {a:g} |")
    w("")
    Path(doc).write_text("\n".join(lines))


def analysis(rows, tr):
    """The paragraphs on what sets the tolerance: the mechanism, and each point's figures against the
    three loop limits and the eye, computed from the rows."""
    scan = tr["scan"]
    lo_edge = -min(scan) + 1 if scan else 0          # first failing offset below 0, in codes
    hi_edge = max(scan) + 1 if scan else 0
    edge = min(lo_edge, hi_edge)
    eye_pp = 2 * edge / CODES_PER_UI                 # SJ pp that reaches the nearer failing offset
    parts = [textwrap.fill(
        "The CDR (rtl/cdr.sv) moves pie and pid at most one code (UI/16) a word at 77.76 MHz, so no SJ "
        "whose steepest slope, pi A f UI/s, exceeds 77.76e6 / 16 UI/s can be followed: A <= 1.55e6 / f "
        "UIpp (dotted line). Within that bound the filter sets two tighter ones. Its proportional step, "
        "KP = 1/8 code a vote, is all the loop has to follow a slope faster than its integrator can "
        "learn: A <= 1.93e5 / f UIpp (dashed line). Its integrator, in the tracking gear, changes the rate "
        "by KI = 2^-12 code a word per word at most, so a slope reversing too fast outruns it: with w = 2 "
        "pi f / 77.76 MHz, A <= KI / (8 w^2) UIpp (dash-dotted line; 46.7 UIpp at 10 kHz, falling as "
        "1/f^2). Below the loop's reach the tolerance is about the larger of these two plus what the eye "
        "absorbs; above it the sampling phase stands still against the SJ and the eye alone sets it: "
        f"training's margin scan at reach code {tr['reach']} found offsets {min(scan) if scan else 0:+d} to "
        f"{max(scan) if scan else 0:+d} clean with 2,048 bits each, so from the mission phase (offset 0) the "
        f"nearer failing offset is {edge} codes away, an SJ of {eye_pp:.3g} UIpp.", 104)]
    lines = []
    for r in rows:
        if r["tol"] is None or r["status"] != "bracketed":
            continue
        kp, acc = slew_limit(r["f"], KP_CODE), accel_limit(r["f"])
        lines.append(f"{hz(r['f'])}: {r['tol']:.3g} UIpp against {kp:.3g} (KP slew) and {acc:.3g} "
                     "(integrator)" + (f", {r['tol'] / eye_pp:.2f} x the eye's {eye_pp:.3g}"
                                       if r["tol"] < 2 * eye_pp else ""))
    if lines:
        parts.append(textwrap.fill("Each point against those limits: " + "; ".join(lines) + ".", 104))
    hi = [r for r in rows if r["tol"] is not None and r["status"] == "bracketed" and r["f"] >= 1e6]
    if hi:
        lo_t, hi_t = min(r["tol"] for r in hi), max(r["tol"] for r in hi)
        flat = hi_t / lo_t < 1.5 and all(r["tol"] > slew_limit(r["f"], KP_CODE) for r in hi)
        parts.append(textwrap.fill(
            f"From 1 MHz up the tolerance lies between {lo_t:.3g} and {hi_t:.3g} UIpp while the KP slew line "
            f"falls from {slew_limit(1e6, KP_CODE):.3g} to {slew_limit(max(r['f'] for r in hi), KP_CODE):.3g} "
            "UIpp" + (": flat and above the loop's slew, so the eye sets it there, at "
                      f"{hi_t / eye_pp:.2f} x or less of the {eye_pp:.3g} UIpp that the scan's clean offsets "
                      "allow. The scan judged 2,048 bits an offset and a trial here counts "
                      f"{32 * MIN_WORDS:,}, so within the count the noise's and the random jitter's tails close "
                      "the eye further." if flat else
                      ": it does not stay flat, so the eye alone does not explain it (see the points above).")
            , 104))
    mid = [r for r in rows if r["tol"] is not None and r["status"] == "bracketed" and 20e3 <= r["f"] < 1e6]
    if mid:
        near = [r for r in mid if 1.0 <= r["tol"] / slew_limit(r["f"], KP_CODE) <= 2.0]
        parts.append(textwrap.fill(
            f"Between 20 kHz and 1 MHz, {len(near)} of {len(mid)} points lie within 1 to 2 x the KP slew line "
            "(the loop's proportional slew, plus what the eye absorbs): there the slew limit sets the "
            "tolerance, 1/f.", 104))
    low = [r for r in rows if r["tol"] is not None and r["status"] == "bracketed" and r["f"] < 20e3]
    for r in low:
        ratio = r["tol"] / accel_limit(r["f"])
        parts.append(textwrap.fill(
            f"At {hz(r['f'])} the tolerance, {r['tol']:.3g} UIpp, is {ratio:.2f} x the integrator's "
            f"line and {r['tol'] / slew_limit(r['f'], KP_CODE):.2f} x the KP line"
            + (": the integrator's step sets it there." if 0.8 <= ratio <= 1.5 else "."), 104))
    return "\n\n".join(parts)


# --------------------------------------------------------------------------------------- main

def sweep(a, argv):
    """Fit, train, the search at every frequency; returns the record (a dict, kept as jtol.json)."""
    global SEED, MIN_WORDS
    SEED, MIN_WORDS = a.seed, a.min_words
    t0 = run_model.cpu_seconds()
    freqs = [float(x) for x in a.freqs.split(",")] if a.freqs else list(FREQS)
    r = run_model.fit(a.blocks, a.dir)
    c = r["corner"]
    source = a.source or f"{a.blocks} (corner {c['name']}, sample '{c['seed']}'), fitted by model/fit.py"
    f = run_model.train(r["params"], reach="lr", seed=SEED, trace=Path(a.dir) / "train_lr.trc")
    if f["locked"] != 1.0 or f["fail"] != 0.0:
        raise JtolError(f"training found no code (locked {f['locked']:.0f}, fail {f['fail']:.0f}): no sweep")
    tr = {"reach": int(f["reach"]), "pie": int(f["pie"]), "pid": int(f["pid"]), "margin": int(f["best_margin"]),
          "scan": run_model.scan_of(f, int(f["reach"]))}
    print(f"jtol: block data {source}")
    print(f"jtol: trained reach {tr['reach']}, pie {tr['pie']}, pid {tr['pid']}, margin {tr['margin']} codes, "
          f"clean offsets {tr['scan']}", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        rows = list(pool.map(lambda fr: sweep_one(r["params"], tr["reach"], fr), freqs))
    run_line = a.run or "python3 tools/jtol.py " + " ".join(argv if argv is not None else sys.argv[1:])
    return {"rows": rows, "train": tr, "source": source, "run": run_line, "seed": SEED, "min_words": MIN_WORDS,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "cpu_s": run_model.cpu_seconds() - t0}


def main(argv=None):
    global SEED, MIN_WORDS
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--blocks", help="blocks.json of one corner (bench blocks)")
    ap.add_argument("--dir", help="run folder (parameter file, training trace, jtol.json)")
    ap.add_argument("--redraw", help="a sweep's jtol.json: make --doc and --png again from it, no model run")
    ap.add_argument("--doc", help="write the record here (docs/jtol.md)")
    ap.add_argument("--png", help="write the plot here (docs/jtol.png)")
    ap.add_argument("--jobs", type=int, default=1, help="model runs at once (one frequency each)")
    ap.add_argument("--source", help="the words naming the block data in the record")
    ap.add_argument("--run", help="the command line named in the record")
    ap.add_argument("--freqs", help="comma-separated SJ frequencies, Hz (default: the sweep's eight)")
    ap.add_argument("--seed", type=int, default=SEED, help="the model's seed in training and every trial")
    ap.add_argument("--min-words", type=int, default=MIN_WORDS, help="words counted at least, each trial")
    ap.add_argument("--compare", action="append", default=[], help="another sweep's jtol.json for the check table")
    a = ap.parse_args(argv)
    try:
        if a.redraw:
            rec = json.loads(Path(a.redraw).read_text())
            SEED, MIN_WORDS = rec["seed"], rec["min_words"]
        else:
            if not a.blocks or not a.dir:
                ap.error("--blocks and --dir are needed (or --redraw)")
            rec = sweep(a, argv)
            Path(a.dir, "jtol.json").write_text(json.dumps(rec, indent=1))
        others = [json.loads(Path(c).read_text()) for c in a.compare]
    except (JtolError, run_model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"jtol error: {error}", file=sys.stderr)
        return 1
    for row in rec["rows"]:
        tol = "-" if row["tol"] is None else f"{row['tol']:.3g}"
        print(f"jtol_{row['f']:g}Hz = {tol} UIpp ({result_words(row)}; {32 * row['words']} bits a trial, "
              f"{len(row['log'])} trials)")
    print(f"jtol_cpu_s = {rec['cpu_s']:.1f}")
    if a.png:
        plot(rec["rows"], a.png, rec["source"], rec["run"])
    if a.doc:
        drawn_by = ("python3 tools/jtol.py " + " ".join(argv if argv is not None else sys.argv[1:])) if a.redraw else None
        write_doc(a.doc, rec, os.path.relpath(a.png, Path(a.doc).parent) if a.png else "jtol.png", others, drawn_by)
    return 0


if __name__ == "__main__":
    sys.exit(main())
