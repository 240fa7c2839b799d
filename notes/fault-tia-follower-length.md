# fault tia_follower_length: the TIA's second cut no longer fails row lock under the slip

- Symptom: the planted slip (the PMOS source follower XMsf at L = 0.5 um instead of 0.13 um) was
  caught by row lock with the TIA's first cut (the input node fell to 27 mV and long-reach training
  found no code). With the second cut, bench blocks with the patch gave lock_words 164 / 163 at tt / ss
  (164 / 161 without), long-reach code 0, and sensitivity_uapp 20.25 / 21.10 against 17.37 / 19.46
  (`signoff sim signoff/rx.toml blocks --corner C` in a patched copy, schematic TIA, 2026-12-20).
- Cause: the second cut's follower is 780 um wide near weak inversion (1.1 mA), where L = 0.5 um moves
  its |Vgs| by 32 mV instead of 140 mV; the noise rises by 16 % (1.28 -> 1.49 uArms at tt, design-time
  deck) and sensitivity keeps 9 to 10 uApp of margin. The design tolerates the slip; no gating row is
  meant to catch a slip that costs this little.
- Fix: the fault stays in, planted in the schematic and in the layout's device table alike (the
  slice's benches simulate the extracted TIA, so a schematic-only patch would change nothing they
  run; build "make tia-gds"), and its miss is listed in signoff/pending (rx:faults:tia_follower_length).
- Tried beside it: the follower drawn 78 um wide instead of 780 um (a slip the design does not
  tolerate). In a patched copy (make tia-gds, then `signoff sim signoff/rx.toml blocks --corner tt`,
  extracted TIA, 2026-12-20) the block data stopped on its own check (frontend.sr[0].noise.midband_ohm
  = 0.97 outside 10 .. 1e9), so row lock had no value; in the clean-clone CI run of 2026-12-20 (17:09
  UTC start) the faults check did not count it ("no item of spec:lock went from pass to fail": a row
  with no value is an error, not a fail). It was taken out before it landed.
- The TIA's caught slip is now fault tia_integrator_cap: the slow loop's integrator capacitor XCi
  drawn 16 um square instead of 73 um (schematic and layout). Patched copies (make tia-net, then
  `signoff sim signoff/rx.toml droop --corner C`, extracted TIA with merged fingers, 2026-12-20): row
  droop 6.25 / 6.96 / 6.64 % at tt / ss / ff against 2.94 / 4.42 / 2.44 % without. A 7.3 um capacitor
  (the first version of the patch) read 136.6 % at tt but closed the bench's reference eye at ff in
  the clean-clone CI of 2026-12-20 (18:06 UTC start), an error rather than a fail, which the faults
  check does not count; 23 um read 5.68 / 6.06 / 5.42 % and 11 um 7.89 / 8.16 / 132.9 %.
