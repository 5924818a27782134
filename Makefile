# ketref: make typ runs the main job (the whole circuit at typical); make test passes the tests.
# Every simulation goes through signoff (a tool the project needs, on PATH), which loads the kit's
# models for the corner; runs land in build/signoff/.

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG  := signoff/ketref.toml
SIM     := signoff sim $(CONFIG)

# Python: the project's own virtual environment, build/venv, with the packages the project imports
# (PYPKGS; a system Python such as Debian's refuses a system-wide pip install). Its bin comes first on the
# recipes' PATH, so every python3 they run is its own, the posts that signoff runs (python3
# tools/post.py) included; the targets that run Python make it first if it is missing (make venv: the
# base python3 on PATH with its venv module, Debian's python3-venv, and pip's access to PyPI). VENV=
# (empty) uses the python3 on PATH as it stands, without a virtual environment.
VENV    ?= build/venv
PYPKGS  := numpy pytest matplotlib klayout
BASE_PATH := $(PATH)
ifneq ($(VENV),)
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYENV   := $(VENV)/.installed
endif
PYTHON  ?= python3
CORNERS := typ slow fast
BENCHES := dc kick atest psrr pm noise pd pads
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN   := ketref_ladder ketref_bufl ketref_bufm ketref_bufh ketref_core
# every sign-off configuration with rows: the drawn cells and the core (kind analog), the whole circuit;
# signoff/ketref_crossings.toml holds the own-corner crossings for make crossings and no row yet
CONFIGS := $(foreach c,$(DRAWN),signoff/$(c).toml) $(CONFIG)

.PHONY: typ corners crossings mc layout rules drc lvs pex model logic flow datasheet test pytest signoff venv help

help:
	@echo "make typ      dc and kick benches at typ, references, settling, supply current, kick plot"
	@echo "make corners  every bench at every corner (nominal)"
	@echo "make crossings every block bench and dc, kick, pm, psrr, pd, pads, atest at every crossing: doc/crossings.md"
	@echo "make mc       200 fixed-seed mismatch samples of the dc bench at slow, fast, fast_low: doc/mc.md"
	@echo "make layout   the drawn core in KLayout (build/layout/*.gds); drc, lvs, pex check it"
	@echo "make model    the real-number model against the transistors at typ, slow and fast"
	@echo "make logic    the controller's self-checking bench and its reset test"
	@echo "make flow     the controller through ORFS on ihp-sg13g2, then the kit's KLayout DRC"
	@echo "make datasheet doc/datasheet.md and its curves from a named signoff run (RUN=...)"
	@echo "make rules    the project's LU.b and wide-metal check of the core's GDS"
	@echo "make test     pytest, the rule check, then every sign-off configuration (prints signoff/pending)"
	@echo "make venv     build/venv with the Python packages the project imports (the Python targets make it)"

typ: layout | $(PYENV)
	$(SIM) dc --corner typ --samples 0
	$(SIM) kick --corner typ --samples 0
	$(PYTHON) tools/plot_kick.py build/signoff/ketref.sim.kick/spec/kick/typ/kick.wav doc/kick_typ.png

corners: layout | $(PYENV)
	@for c in $(CORNERS); do for b in $(BENCHES); do \
	  $(SIM) $$b --corner $$c --samples 0 || exit 1; done; done

crossings: layout | $(PYENV)
	$(PYTHON) tools/crossings.py

mc: layout | $(PYENV)
	$(PYTHON) tools/mc.py --samples 200 --jobs 3

layout:
	$(KLAYOUT) -r layout/ketref_core.py

# the project's own LU.b and wide-metal check of the core (layout/rules.py); it stands in for the
# signoff rows lu_b and wide_metal of signoff/ketref_core.toml, which signoff can't run (signoff/pending)
rules: layout | $(PYENV)
	mkdir -p build
	$(PYTHON) layout/rules.py build/layout/ketref_core.gds ketref_core | tee build/rules.log
	grep -qx 'lu_b_violations = 0' build/rules.log
	grep -qx 'wide_metal_violations = 0' build/rules.log

drc lvs pex: layout
	@for c in $(DRAWN); do signoff run signoff/$$c.toml --only $@ || exit 1; done

# the real-number model against the transistors at each corner (the command bench model)
model: layout | $(PYENV)
	@rc=0; for c in $(CORNERS); do $(SIM) model --corner $$c --samples 0 --out build/model/$$c || rc=1; done; exit $$rc

# the controller's layout: ORFS on ihp-sg13g2 at slow and fast, then the kit's KLayout DRC (the bench flow)
flow: | $(PYENV)
	mkdir -p build
	bash flow/run.sh | tee build/flow.log
	awk '/^(setup|hold)_slack_ns = / { n++; if ($$3 < 0) bad = 1 } /^drc_violations = / { n++; if ($$3 > 0) bad = 1 } \
	  END { exit (n != 3 || bad) }' build/flow.log

# doc/datasheet.md and its curves from a named signoff run (RUN, default the last signoff run)
RUN ?= build/signoff/ketref
datasheet: layout | $(PYENV)
	$(PYTHON) tools/datasheet.py --run $(RUN)

# the controller's bench around the model and its reset test (the bench logic)
logic:
	mkdir -p build
	bash tb/run_logic.sh | tee build/logic.log
	grep -qx 'failures = 0' build/logic.log

pytest: | $(PYENV)
	$(PYTHON) -m pytest -q tests

signoff: layout | $(PYENV)
	@echo "--- signoff/pending (what is not met or not built, with its reason)"
	@cat signoff/pending
	@for c in $(CONFIGS); do echo "--- signoff run $$c"; signoff run $$c || exit 1; done

test: pytest rules signoff

# build/venv: made with the base python3 (the PATH make started with), then PYPKGS installed into it; the
# stamp .installed records them (rm -r build/venv to make it again)
venv: $(PYENV)

ifneq ($(VENV),)
$(VENV)/.installed:
	@PATH='$(BASE_PATH)' python3 -c 'import venv, ensurepip' 2>/dev/null || { echo "make venv: python3 lacks \
	the venv or ensurepip module (Debian: apt-get install python3-venv; .ci/run installs it)"; exit 1; }
	$(VENV)/bin/python3 -c '' 2>/dev/null || PATH='$(BASE_PATH)' python3 -m venv --clear $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check $(PYPKGS)
	echo '$(PYPKGS)' > $@
endif
