# ketref: make typ runs the main job (the whole circuit at typical); make test passes the tests.
# Every simulation goes through signoff (a tool the project needs, on PATH), which loads the kit's
# models for the corner; runs land in build/signoff/.

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG  := signoff/ketref.toml
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3
CORNERS := typ slow fast
BENCHES := dc kick atest psrr pm noise

.PHONY: typ corners mc logic test pytest signoff help

help:
	@echo "make typ      dc and kick benches at typ, references, settling, supply current, kick plot"
	@echo "make corners  every bench at every corner (nominal)"
	@echo "make mc       the dc bench's 30 fixed-seed mismatch samples at every corner"
	@echo "make logic    the controller's self-checking bench"
	@echo "make test     pytest, then the whole sign-off run (prints signoff/pending)"

typ:
	$(SIM) dc --corner typ --samples 0
	$(SIM) kick --corner typ --samples 0
	$(PYTHON) tools/plot_kick.py build/signoff/ketref.sim.kick/spec/kick/typ/kick.wav doc/kick_typ.png

corners:
	@for c in $(CORNERS); do for b in $(BENCHES); do \
	  $(SIM) $$b --corner $$c --samples 0 || exit 1; done; done

mc:
	@for c in $(CORNERS); do $(SIM) dc --corner $$c || exit 1; done

logic:
	mkdir -p build
	bash tb/run_logic.sh | tee build/logic.log
	grep -qx 'failures = 0' build/logic.log

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "--- signoff/pending (what is not met or not built, with its reason)"
	@cat signoff/pending
	signoff run $(CONFIG)

test: pytest signoff
