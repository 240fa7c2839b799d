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
  Beside it, fault tia_follower_width plants a slip of the same device that the design does not
  tolerate: the follower drawn 78 um wide instead of 780 um. In a patched copy (make tia-gds, then
  `signoff sim signoff/rx.toml blocks --corner tt`, extracted TIA, 2026-12-20) the block data stopped
  on its own check (frontend.sr[0].noise.midband_ohm = 0.97 outside 10 .. 1e9) and row lock was not
  measured: caught.
