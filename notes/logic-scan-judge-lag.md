# Logic: the frozen fractional phase first judged the worst words of each code

- Symptom: with words judged only in the middle half of the held code's fraction F, the stand-in's
  margins at +-200 ppm did not move towards those at 0 ppm, and at -200 ppm the errored words at the
  offset next to the closure fell exactly in the judged words (F just after each step of pie).
- Cause: the judge bit was delayed by 6 words (PIPE_WORDS, the scan's allowance for the latency), but
  the latency from an edge code's register to the checker's flag of a word sampled with it is 3 to 4
  words: on the model, at an offset inside the closed part of the eye, the first errored word comes 3
  to 4 words after pid arrives. With 6, the judged window sat on the ends of the saw-tooth, half a period
  late at 200 ppm. Then, with the cdr's quarter code of hysteresis, the edge code steps at a fraction of
  1/4 going up and 3/4 going down, so F set to 0 and 1 at the steps put the window a quarter code to
  either side of the cell's middle depending on the sign of the offset: short reach read 12.5..13
  codes at +200 ppm and 14 at -200 ppm.
- Fix: JUDGE_LAG = 4; F set to 1/4 after a step up and 3/4 after a step down. The window's place is then
  the middle of the cell at both signs: code 4's sum spans 12.25..13.00 codes (long reach) and
  12.75..14.00 (short reach) over the 48 runs of each.
- Runs: design-time copies with a probe of F, the judge bit and werr each word (stand-in, +theta=0.37)
  and of werr after each pid arrival (model); logic bench channels.
