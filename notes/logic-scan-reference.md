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
- State: listed as the logic bench's misses (base_lr_agree, base_sr_agree and the three base_sr_0
  runs). Not tried: scanning each code twice and averaging (half-code resolution, about 1,700 words more
  a code); centring the scan on the eye (the architecture fixes the offsets at -8..+7).
