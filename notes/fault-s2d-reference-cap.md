# fault: an S2D reference capacitor ten times small is caught at one corner only, by 0.4 points

**Symptom.** The first form of the S2D fault drew the reference capacitor XCref with one side a tenth
(w = 5.8u, l = 58u: about 0.5 pF for 5 pF). Bench droop (signoff sim on a design-time configuration in
a copy of the project, schematic, 2026-12-20) printed droop_la_pct = 4.38, 4.97 and 5.40 % at tt, ss
and ff against 3.72, 4.12 and 2.92 % without the slip: row droop (LA output, max 5 %) was missed at ff
alone, by 0.40 percentage points, and met at tt and ss. Any later gain in the design's own droop would
hide such a fault. At the S2D output, the LA's input, the droop was 33.8, 27.7 and 46.2 % against 15.8,
11.0 and 27.2 %.

**Cause.** The LA limits: its output level (level_la_mv) was 460 to 466 mV with 33 to 52 mV at its
input (level_s2d_mv). A reference that follows a long run ten times faster roughly doubles the S2D's
droop, but the LA's output level falls only as its input level nears the LA's linear range, so the LA
output, where the row is judged, hides most of it.

**Fix.** The planted slip is the one in both sides (5.8 um square: a hundredth of the capacitance,
about 0.05 pF). Bench droop, schematic, same configuration: droop_la_pct 26.9, 27.6 and 58.2 % at tt,
ss and ff against 3.7, 4.1 and 2.9 % without it. The sign-off's fault check, run on a copy of the
project with only this fault and bench droop configured (and bench droop's import of tia_ac's renamed
hand-set code mended in that copy), found all three corners outside the row. What it teaches: row droop
sees an error in the S2D's reference only when it is large; a smaller one shows in droop_s2d_pct, which
gates nothing.
