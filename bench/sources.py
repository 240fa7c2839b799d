"""Bench-side sources for the anser-rx lane and the block benches: photodiode current, quadrature
clocks, PRBS7 bits. Plain SPICE elements (bench side, not IP); every value comes from the caller and
every pattern from a fixed seed.

    pd_pwl(bits, ipp, ui, t_start, t_edge, mean_lead=True) -> PWL text
    photodiode(name, node, cap, pwl)                       -> SPICE lines
    clocks(t0, amp_vppd, cm, t_edge)                       -> SPICE lines
    prbs7_bits(n, seed)                                    -> list of 0/1
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from tools import prbs  # noqa: E402

F_CLK = 622.08e6               # quarter-rate clock
T_CLK = 1.0 / F_CLK            # 1607.5 ps
R_SERIES = 50.0                # clock source impedance (interfaces: ckbuf inputs through 50 ohm)


def _t(x):
    return f"{x:.10g}"


def pd_pwl(bits, ipp, ui, t_start, t_edge, mean_lead=True):
    """PWL text for the photocurrent of a bit list: 0 for a 0, ipp for a 1, so its mean is ipp/2.

    Bit n fills [t_start + n ui, t_start + (n + 1) ui]. Each change is a linear edge of t_edge 0-100 %
    (20-80 %: 0.6 t_edge) centred on the bit boundary, so the current crosses ipp/2 at the boundary.
    mean_lead=True holds ipp/2 from t = 0 to t_start (the .op sits at the mean photocurrent) and ramps
    from there to the first bit's level in t_edge/2; mean_lead=False holds the first bit's level from 0.
    Returns "PWL(t v ...)" with continuation lines ("+ ...") of at most eight points each.
    """
    bits = [int(b) for b in bits]
    if not bits or any(b not in (0, 1) for b in bits):
        raise ValueError("bits: a non-empty list of 0 and 1")
    if not (ipp > 0 and ui > 0 and 0 < t_edge < ui):
        raise ValueError(f"need ipp > 0, ui > 0, 0 < t_edge < ui (got {ipp}, {ui}, {t_edge})")
    if t_start < t_edge / 2:
        raise ValueError(f"t_start {t_start} leaves no room for the first half edge {t_edge / 2}")
    half = t_edge / 2
    level = [b * ipp for b in bits]
    if mean_lead:
        points = [(0.0, ipp / 2), (t_start, ipp / 2), (t_start + half, level[0])]
    else:
        points = [(0.0, level[0])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            edge = t_start + n * ui
            points += [(edge - half, level[n - 1]), (edge + half, level[n])]
    points.append((t_start + len(bits) * ui, level[-1]))
    pairs = [f"{_t(t)} {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def photodiode(name, node, cap, pwl):
    """SPICE lines: current source pwl from ground into node, and the diode's capacitance to ground."""
    text = pwl.split("\n")
    lines = [f"I{name} 0 {node} {text[0]}", *text[1:]]
    lines.append(f"C{name} {node} 0 {cap:.6g}  $ photodiode capacitance")
    return lines


def clocks(t0, amp_vppd, cm, t_edge):
    """SPICE lines: quadrature differential clocks at 622.08 MHz into ckip ckin ckqp ckqn.

    Each rail is a pulse source (0-100 % edges t_edge, 20-80 % 0.6 t_edge; 50 % duty) behind a 50 ohm
    series resistor. amp_vppd is the open-circuit differential peak-to-peak swing (each rail swings
    amp_vppd/2 about cm). I's first rising differential crossing is at t0; Q lags I by 90 deg
    (T/4 = 401.9 ps). Before their first edges the rails sit at their starting levels (ckip, ckqp low).
    """
    if t0 < t_edge / 2 or not 0 < t_edge < T_CLK / 2 or amp_vppd <= 0:
        raise ValueError(f"need t0 >= t_edge/2, 0 < t_edge < T/2, amp > 0 (got {t0}, {t_edge}, {amp_vppd})")
    lo, hi = cm - amp_vppd / 4, cm + amp_vppd / 4
    width = T_CLK / 2 - t_edge             # 50 % crossing to 50 % crossing = T/2
    lines = [f"* quadrature clocks, 622.08 MHz, {amp_vppd * 1e3:.0f} mVppd open circuit, cm {cm:g} V, "
             f"edges {t_edge * 1e12:.0f} ps 0-100 %"]
    for phase, lag in (("i", 0.0), ("q", T_CLK / 4)):
        td = t0 + lag - t_edge / 2
        for side, (v1, v2) in (("p", (lo, hi)), ("n", (hi, lo))):
            node = f"ck{phase}{side}"
            lines.append(f"Vs_{node} s_{node} 0 PULSE({v1:.6g} {v2:.6g} {_t(td)} {_t(t_edge)} {_t(t_edge)} "
                         f"{_t(width)} {_t(T_CLK)})")
            lines.append(f"Rs_{node} s_{node} {node} {R_SERIES:g}  $ source impedance")
    return lines


def prbs7_bits(n, seed):
    """n bits of PRBS7 (x^7 + x^6 + 1) from the nonzero 7-bit start state seed; see tools/prbs.py."""
    return prbs.prbs7_bits(n, seed)
