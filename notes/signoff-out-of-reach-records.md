# pi_spacing_sigma's out_of_reach: text where signoff reads record files

- Symptom: the clean-clone CI of commit 0b16d8e (2026-12-20) and `signoff run signoff/rx.toml
  --release` on the same commit reported row pi_spacing_sigma as an error, "out_of_reach of
  pi_spacing_sigma: there is no file 1: converter pair 20u/1u ...", where the CI before (commit
  4e3710c, no out_of_reach) had it as a plain miss (9.638 ps against 5 ps). CI still exited 0 (the
  row is on the pending list); tools/datasheet.py refused the run ("row pi_spacing_sigma has status
  'error'").
- Cause: the row's out_of_reach listed the three attempts as sentences; signoff takes each entry as
  the path of an attempt's record (`signoff help spec`: "three attempts' records"). `signoff validate`
  accepts any strings, so only a run showed it.
- Fix: one record file an attempt (notes/pi-spacing-attempt-1.md to -3.md, each with the change, the
  figure and the run), named in out_of_reach; the generator prints a row that signoff reports as an
  error as an error with signoff's words (tests/test_datasheet.py). Not yet read by a signoff run.
