# Logic: one unsigned operand turned the mean rate's arithmetic shift into a logical one

- Symptom: after the mean rate A was added to the cdr, the stand-in's training bench lost every code
  at 0 ppm and the integrator ran up to 3040 (2^-14 code a word) with no frequency offset; at the end of
  the first acquire A read -8743 while the integrator read -160.
- Cause: `arate_n = clr ? '0 : votes_en ? arate + ((... - arate) >>> 5) : arate`. The unsized '0 is
  unsigned, which makes the whole conditional expression unsigned, and in an unsigned context >>> is a
  logical shift: a negative difference became a large positive step.
- Fix: each signed step of the mean rate and the mean phase is a signed net of its own (aerr, astep,
  merr, mstep in rtl/cdr.sv), and the clear value is AW'(0), signed. A then followed the integrator
  (-152 against -160 at the same point) and the bench passed.
- Run: tb/unit/tb_train.sv with a trace of the search's state changes (runs/rtl, Icarus).
