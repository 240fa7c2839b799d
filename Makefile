# anser-rx: make lane CORNER=tt | make test | make bench B=pi CORNER=tt | make signoff | make pending
CORNERS := tt ss ff
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/rx.toml

.PHONY: lane bench test deps signoff pending plots check-corner

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# The transistor lane at one corner, no mismatch samples: prints the bits compared and the errors.
lane: check-corner deps
	signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0

# Any bench of signoff/rx.toml at one corner: make bench B=tia_ac CORNER=ss
bench: check-corner deps
	@test -n "$(B)" || { echo "make: name a bench, e.g. make bench B=pi" >&2; exit 2; }
	signoff sim $(CONFIG) $(B) --corner $(CORNER) --samples 0

# The project's own tests (channel, PRBS compare, readers, block netlists, bad input).
test: deps
	$(PYTHON) -m pytest -q tests

# The Python packages that the benches, tools and tests import, into this interpreter (works with an
# empty HOME); the stamp is remade when this Makefile changes.
deps: build/deps.stamp
build/deps.stamp: Makefile
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy scipy matplotlib pytest
	@mkdir -p build && touch $@

# The whole sign-off, every configuration in signoff/ (what CI runs after make test).
signoff:
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

pending:
	@cat signoff/pending

# Small PNG plots for docs/ (generated; each generator says so in the plot).
plots:
	$(PYTHON) tools/plot_channel.py docs/channel_loss.png
