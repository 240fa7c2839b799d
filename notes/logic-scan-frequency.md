# Logic: the margin scan failed at 200 ppm (integrator not settled, then the bang-bang dither)

- Symptom 1: with the search scanning right after a 64-word lock, the stand-in's training bench
  (tb/unit/tb_train.sv) found no code at -200 and +200 ppm: every margin 0, `fail` (code 3, a 0.70 UI
  eye: clean map 0x8000 at -200 ppm, 0x000c at +200; 11 codes at 0 ppm). The model's logic bench saw
  the same at the logic's first commit: the integrator read 0.040 to 0.049 code a word at +-200 ppm
  when `locked` rose, where the offset is 0.1024 (docs/model.md).
- Cause 1: the integrator settles with a time constant of KP/KI = 128 words; 64 words after lock it
  holds about half of the offset, and with votes frozen for an offset's count (about 80 words) the
  phase drifts by about 4 codes.
- Fix 1: a TRACK wait with the loop running between the acquire and the scan.
- Symptom 2: then the margins of that 0.70 UI eye read 11, 9 and 10 codes at -200, 0 and +200 ppm,
  and narrower eyes read 1 to 3 codes apart from run to run.
- Cause 2: each count froze phi wherever the bang-bang dither had left it (0.45 to 0.5 code rms,
  peaks of 2 codes, measured on the stand-in) and advanced it by the integrator's momentary value,
  which random-walks where the crossings spread widely (+-700 in 2^-14 code a word at 0 ppm with a
  0.45 UI eye).
- Fix 2: the cdr keeps a mean phase M and a mean rate A (one-pole, 32 words; M predicted forward by A,
  since a plain average of a 200 ppm ramp trails it by 3.2 codes); with votes frozen phi is pulled onto
  M and advanced by A. The integrator gets a tracking gear (KI 2^-12 after 2^-10), on through the scan
  and in mission after 256 words. Afterwards every open code's margin fell within one code of its eye
  at every offset (e.g. 0.70 UI: 10, 11, 11 codes; 0.50 UI: 7, 8, 7), tb_train on the stand-in.
- Runs: tb/unit/tb_train.sv in Icarus and Verilator, runs/rtl, each step; the model's logic bench
  (`tb/logic/logic_bench.py` with this logic built by `make -f model/model.mk RTL_DIR=... OUT=...`).
