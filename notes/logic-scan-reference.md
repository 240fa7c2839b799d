# Logic: the chosen code's margin spans 2 codes over start phases and ppm, not 1 [R3]

- Symptom: the model's logic bench (tb/logic/logic_bench.py, 16 start phases x -200, 0, +200 ppm for
  each reach) finds the same reach code in all 48 runs of each reach, but the margin of that code spans
  11 to 13 codes in long reach and 12 to 14 in short reach, where R3 asks for 1 code. The bench's
  other 309 checks pass (logic at commit d2171d3, model build `make -f model/model.mk OUT=runs/rtl/model`,
  tests/cases/model_blocks_synth.json, model).
- Cause (analysis): (1) counting whole offsets inside an eye of real width W gives floor(W) or ceil(W)
  as the reference's fraction of a code falls, a span of one by itself; (2) at +-200 ppm the frozen
  phase ramps 0.1 code a word, so during each count the integer code saw-tooths over one code and an
  offset at the eye's edge sees both sides of it; (3) after each re-lock the mean phase carries part of
  the bang-bang dither (about 0.5 code rms before averaging). The long-reach eye of the bench channel
  is 12.5 to 13 codes with its upper edge at the scan's +7 end (clean maps 0x7ff8 and 0xfff8: offsets
  -5..+6 or -5..+7); the short-reach eye runs past +7 (0xfffc), so the scan's end truncates it.
- Attempts (model, long reach, margins of the code found over the 48 runs; 16 runs at -200 / 0 /
  +200 ppm each):
  1. the mean phase over 128 words instead of 32 (TRACK 1024 words, a quarter coarse): 14..14 /
     11..13 / 9..12, span 9..14: a longer mean trails what the integrator has not yet learnt.
  2. the mean rate taken from phi's actual increment (KP v + I) instead of I: 9..13 / 10..13 / 9..13:
     the proportional votes make it noisy.
  3. three quarters of TRACK in the acquiring gear: 12..13 / 12..13 / 11..13, span 11..13; short reach
     12..14 (it was 12..15). With the mean over 64 or 128 words as well: 11..14 and 10..14.
  4. kept: TRACK 1536 words, 512 acquiring and 1024 tracking: 11..13 / 12..13 / 11..13; short reach
     12..14; the stand-in's eyes all within a code of their width (tb/unit/tb_train.sv).
- After the cdr was staged for timing (notes/logic-filter-timing.md), one more word of loop latency
  made the scan's reference noisier on the stand-in. Measured there at +-200 ppm as the data sampler's
  place at the start of each count less the offset counted (s.d., four start phases; 0.29 code of it
  is the code's own quantisation): 0.33..0.39 code before the staging; after it, with the mean phase and
  rate over 8 / 16 / 32 / 64 / 128 words, 0.38..0.40 / 0.38..0.41 / 0.39..0.46 / 0.40..0.48 /
  0.41..0.56. The stand-in's training bench over 36 start phases (648 margins against their eyes)
  missed 18 before the staging and 34 / 36 / 60 / 70 / 84 after it: 16 words was kept.
- On the model with that logic (commit 77f5246 and its parent), the chosen code's margin spans 11..14
  codes in long reach and 12..15 in short reach, and in 3 of the 16 short-reach runs at 0 ppm the
  search picks code 5 where the bench channel's designed best is code 4: the two codes have the same
  corner (1.6 GHz) and differ in Q (0.7 and 2.5), and behind the limiting amplifier their eyes measure
  within a code of each other (13 to 14 codes). A fifth attempt ranked the codes by a soft margin
  (SCAN_WORDS x margin plus the clean words at the two offsets bordering the run): the same three runs
  picked code 5; it was not kept (130 flip-flops for no change).
- State at 43465be: 2 misses (base_lr_agree 11..14, base_sr_agree 13..15); the three base_sr_0 runs
  then found code 4.
- Analysis at 43465be (design-time copies of the logic with a probe of phi, M, A and the errored words
  of each count; model, logic bench channels): the counts' reference moved by a code between offsets at
  0 ppm (notes/logic-scan-coin-toss.md); at +-200 ppm the held code saw-tooths over a code against the
  data within each count; the eye's edges next to the crossing go from no errored word to all errored
  within about a code, so one or two errored words decide whether an offset is clean.
- Attempts after it (margins of the code found over the 48 runs of each reach, long / short reach):
  6. M from int(phi) instead of phi: 11..13 / -; 0 ppm runs 12..13 (the coin toss moved, see the note).
  7. the same with the mean phase and rate over 64 words during the scan: 11..13 / 12..14, one run
     code 5: worse at 0 ppm.
  8. held code int(phi - 1/2) in every frozen state: 11..13 / 12..14 and an integrator creep of 0.003
     code a word (notes/logic-relock-kick.md); with the first 7 votes of each re-lock ignored: 11..13 /
     12..14, no creep, but the stand-in's training bench failed.
  9. two passes of 64 words, margin = clean offsets plus partial credit for the bordering offsets (the
     clean words over half the words), lowest code within a code of the widest: 12..13 / 13..14 but one
     long-reach run picked code 3 (its margin 0.9 code below code 4's); within half a code: 0 failures
     on the bench, but the stand-in's margins exceeded its eyes by the credit.
  10. the half-code rule only while an offset is held, no vote gate: 13..13 / 13..14 (partial credit
      with the words' errors weighted twice); the stand-in still over its eyes at 1 of 6 start phases.
  11. words judged on a frozen fractional phase (window of half a code) with hard counts: 11..13 /
      12..14, one run code 5: the window 2 words late (notes/logic-scan-judge-lag.md) and single errors.
  12. window with the measured lag, credit max(0, 16 - errored words) / 16 code for nearly clean
      offsets: 13..13 / 13..14, code 4 in every run; stand-in: 4 of 10 start phases miss (reference
      wander across a cell edge at 0 ppm); with 8 in place of 16, 3 of 10.
  13. the mean phase and rate over 64 words in the tracking gear: 9..13 / 10..14, codes 3 and 5
      chosen; not kept (a slower mean trails each re-lock).
  14. one pass of 128 words instead of two of 64: the stand-in missed in 8 of 10 start phases.
  15. the held code kept with a quarter code of hysteresis: stand-in 1 of 17 misses; model 12..13 /
      13..14; then the window placed in the middle of the cell for both signs of the offset and the
      counts at +-200 ppm cut to 64 words a pass (half of them judged; 45,000 words of bring-up instead
      of 60,000 and more on the tt block data): kept, logic 23c839c.
- State: the logic bench has 0 failures (margins 12..13 long reach, 13..14 short reach, code 4 in all
  96 runs); the stand-in misses the R3 check in 3 of 17 start phases (docs/logic.md).
