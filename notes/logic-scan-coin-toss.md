# Logic: the held edge code picked one of two codes by chance at each scan offset

- Symptom: on the logic bench's long-reach channel at 0 ppm, code 4's clean map read offsets -6..+7
  (14) in some runs and -5..+6 (12) in others; within one scan, error counts at the offsets next to
  the eye's closure changed by tens of words from offset to offset. A trace of one run (start phase 0)
  showed the held edge code at 44 for 839 counted words and at 45 for 185: the sampling place jumped by
  a code between offsets of one scan. The frozen phase's fraction stood within 0.06 of an integer in
  every 0 ppm run (model, logic of 43465be in a design-time copy with a probe of phi at each count).
- Cause: the bang-bang loop alternates two codes, k and k+1, and dithers phi about the boundary
  between them, so the mean phase M that the frozen phi stands on lies on that boundary, and int(M)
  is k or k+1 by a few hundredths of a code of noise. The mean of the applied code int(phi) is
  M - 1/2, not M.
- Fix: while a scan offset is held the edge code is int(phi - 1/2), the code at the loop's mean edge
  position, half a code from either cell edge in that case; it is kept at the last held code while
  phi - 1/2 stays within a quarter code outside that code's cell, for channels whose crossings spread
  so widely that the mean phase wanders across a cell edge (the stand-in's: the mean phase at 2.5 +-
  0.3 code, int(phi - 1/2) 1 or 2 from offset to offset, a 5.6-code eye read 7 clean offsets).
  With the rule alone (one pass, every word judged), the 16 long-reach runs at 0 ppm read 12 or 13
  codes, against 12, 13 or 14 before.
- Runs: design-time copies of rtl/ built with `make -f model/model.mk RTL_DIR=... OUT=...`, the logic
  bench's channels (tb/logic/cases.py) through runs of model/run_model.py train; the stand-in's
  tb/unit/tb_train.sv with +theta=0.61.
