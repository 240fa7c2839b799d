# Datasheet: the configuration must be the run's own

- Symptom: `python3 tools/datasheet.py docs/datasheet.md ...` on the copied signoff output of the
  clean-clone CI of commit 58fcd8c, with the working tree's signoff/rx.toml, stopped with "spec/table.md
  has no line for row sr_pwd" and wrote nothing.
- Cause: signoff/rx.toml had gained bench frontend_sr and the project's rows sr_pwd and
  sr_model_agreement after that commit; the run reports the rows of the configuration it ran, so the
  working tree's configuration asked for rows the run does not have. The generator holds every row of
  the configuration to the run (and each limit to the run's table) on purpose, so that a row is never
  printed from another configuration's run.
- Fix: the generator takes the configurations of the run's commit (`--rx-config`, `--tia-config`;
  `make datasheet RX_CONFIG=... TIA_CONFIG=...` in the proposed target): docs/datasheet.md was filled
  with signoff/rx.toml and signoff/tia.toml as they stood at 58fcd8c (`git show 58fcd8c:signoff/rx.toml`).
  A final run made on the final commit needs neither option.
