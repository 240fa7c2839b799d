# pi: the code-to-phase table costs minutes, not the 60 CPU s it was given

Symptom: bench pi_table (both slices, all 64 codes, four phases, each phase loaded as in rx_slice)
took 333 CPU s at tt in its first run (`python3 bench/pi_table.py --dev tt`, runs/pi/table-tt,
32 codes by the mirror symmetry, SETTLE 2 T, TMAX 10 ps) against a budget of 60 CPU s; bench pi took
1204 CPU s at tt with the same loads (`signoff sim runs/pi/pi.toml pi --corner tt`) against 5 minutes.

Cause, measured on 4-code walks (runs/pi/table-tt/exp_*, v_*, s*): the step sits at TMAX for ~77 % of
the points (the circuit always has some edge: 16 phase edges, 8 sampler decisions and the dividers a
period), so the point count is set by TMAX; at 20 ps the delays move by ~1.9 ps against a 2.5 ps run,
at 10 ps by ~0.7 ps. The loads are two thirds of the cost (8 samplers and the demux's cells on 8
pins: 50 s for 15 T with them, 18.5 s with capacitors). A +1 step settles over ~3 periods with an
overshoot of up to 5 ps (runs/pi/table-tt/settled), so each code needs ~2 T of settling before its
measured period: 64 codes x 3 T at ~2 CPU s a ns. KLU instead of Sparse saves 5 %. The only exact
symmetry (code c + 32 = code c with the mixer outputs exchanged) halves the codes; data and edge
slice differ by ckbuf's partner-code loading (~0.2 to 2.6 ps), so one slice can't stand for the other.

Fix: none that keeps the table exact at 60 s. As built: 32 codes by the mirror, SETTLE 2 T, TMAX 10 ps
(~9 CPU min at tt; all 64 codes, twice that, in a mismatch sample). Bench pi keeps its real code path
but carries capacitors for the sampler and demux loads, no second slice, TMAX 20 ps: 506 CPU s at tt.
Both budgets stay unmet and are listed in signoff/pending.
