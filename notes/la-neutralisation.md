# la: neutralisation capacitors - negative input conductance and corner peaking

**Symptom.** With the neutralisation scaled the same in all four stages (60 fF on the input pair), the
LA input showed a negative input conductance down to -1.4 mS at tt and -1.6 mS at ss (about -650 ohm,
a few GHz) and an input capacitance of -1 fF at ss; and with ~12 % more neutralisation in stages 2-4
the small-signal response peaked 2.2-2.8 dB at ss while staying flat at ff (design-time ac deck, trial
netlists in runs/la, schematic).

**Cause.** A capacitor Cn from a pair's gate to its opposite drain draws jwCn(1 - A(jw)) from the
input: a negative capacitance, and, because A(jw) lags, a negative conductance. On the LA input that
is seen by the S2D's output; a driver with a source resistance near 650 ohm would oscillate. The
peaking spread follows the cmim corner (+10 % at ss's wcs, -10 % at ff's bcs) against MOS Cgd and gain,
which move the other way.

**Fix.** The input pair's capacitor is only 25 fF (it does nothing for the chain's bandwidth with an
ideal source; it only trims the input capacitance the S2D sees), which leaves the input conductance at
>= -0.59 mS (>= -1.7 kohm) and the input capacitance at 38-57 fF per pin over corners and input common
modes (bench/la_ac.sp, schematic). Stages 2-4 are sized to about 3x Cgd (43, 53, 139 fF), which gives
2.05 dB of peaking at ss, 0.64 dB at tt and none at ff. The S2D's output resistance must stay well
below 1.7 kohm; the S2D in the tree (~370 ohm loads) drives the LA with its own bandwidth at 5.4-6.0
GHz and the LA's unchanged (ad hoc s2d + la ac deck in runs/la/adhoc, schematic).
