# droop and frontend_lr: an import broken by a renamed constant

- Symptom: bench droop and bench frontend_lr exited at once with "ImportError: cannot import name
  'LR_CODE' from 'tia_ac'" (seen in the fault check's run of bench droop on a copy of the tree,
  2026-12-20).
- Cause: when tia_ac came to run at the code found by training, its hand-set code was renamed
  HAND_CODE (design time only); the two benches that share tia_ac's front end still imported the old
  name. The tests that import them were not run with that change.
- Fix: both use HAND_CODE (commit "droop, frontend_lr: tia_ac's hand-set code is HAND_CODE now");
  tests/test_review_droop.py and tests/test_review_frontend_lr.py import the benches and pass, and
  make test runs them all in CI.
