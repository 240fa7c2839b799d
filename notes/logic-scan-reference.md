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
- State: listed as the logic bench's miss (base_lr_agree, base_sr_agree). Not tried: scanning each
  code twice and averaging (half-code resolution, about 1,700 words more a code); centring the scan on
  the eye (the architecture fixes the offsets at -8..+7).
