# Logic: held codes half a code low kicked the integrator at every re-lock

- Symptom: with the held edge code int(phi - 1/2) in every frozen state, the integrator's mean rate A
  drifted during the margin scan by about -0.003 code a word (30 ppm) over the first five offsets and
  stayed there, at 0 ppm as at +-200 ppm; with the frozen phi itself half a code low instead, the drift
  was +0.003. The frozen counts then slid by a quarter code over 90 words, and the margins of one code
  spread over 11..13 (model, logic bench channel, long reach).
- Cause: the first votes of each re-lock come from words sampled up to about 6 words earlier, in BACK
  and FLUSH, at the held code. Half a code below the loop's mean edge position, they are almost all
  one way, so each re-lock gave the integrator a few same-signed votes; the integrator forgets with a
  time constant of 512 running words in the tracking gear, far longer than the 20 running words of a
  re-lock, so the kicks added up.
- Fixes tried: (1) the cdr ignored the first 7 votes after any frozen period: the drift went (A within
  +-0.0017 code a word) but the stand-in's training bench failed in 5 of 6 start phases (maps wider
  than the eye), and it was dropped. (2) kept: the half-code rule applies only while a scan offset is
  held (votes frozen and offset not 0); in BACK and FLUSH the codes are int(phi) again, so the votes
  that reach the filter at a re-lock were sampled where the loop left them. A stays within
  +-0.0017 code a word of the offset through the scan.
- Runs: design-time copies of rtl/ with a probe printing A at each count, model, logic bench channels.
