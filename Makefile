# anser-rx: make lane CORNER=tt | make test | make bench B=pi CORNER=tt | make signoff | make pending
CORNERS := tt ss ff
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/rx.toml

.PHONY: lane bench test signoff pending plots check-corner

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# The transistor lane at one corner, no mismatch samples: prints the bits compared and the errors.
lane: check-corner
	@$(PYTHON) tools/run_bench.py lane $(CORNER) bits errors

# Any bench of signoff/rx.toml at one corner: make bench B=tia_ac CORNER=ss
bench: check-corner
	@test -n "$(B)" || { echo "make: name a bench, e.g. make bench B=pi" >&2; exit 2; }
	@$(PYTHON) tools/run_bench.py $(B) $(CORNER)

# The project's own tests (channel, PRBS compare, readers, block netlists, bad input).
test:
	$(PYTHON) -m pytest -q tests

# The whole sign-off, every configuration in signoff/ (what CI runs after make test).
signoff:
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

pending:
	@cat signoff/pending

# Small PNG plots for docs/ (generated; each generator says so in the plot).
plots:
	$(PYTHON) tools/plot_channel.py docs/channel_loss.png
