# autia13 build and test.
#   make sim       - the main job at typical: whole-circuit ac, pam4 and thd benches at tt, and the PAM4 eye plot
#   make pytest    - netlists and the pytest suite
#   make test      - netlists, the pytest suite, then signoff run on each configuration (what CI runs)
#   make netlists  - xschem netlists of every leaf cell into build/xschem/
#   make crossings - each block's shortest bench at the crossings of its ranges, tabled in doc/crossings.md
PY      ?= python3
JOBS    ?= 2
VENV     = build/venv
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    = $(basename $(notdir $(wildcard cells/*.sch)))
NETS     = $(CELLS:%=build/xschem/%.spice)
SIM      = build/signoff/sim
EYE      = build/pam4_eye_tt.png

.PHONY: netlists venv test pytest signoff sim crossings clean
netlists: $(NETS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@test -f $(XSCHEMRC) || { echo "no xschemrc at $(XSCHEMRC): set PDK_ROOT to the kit's folder"; exit 1; }
	@mkdir -p build/xschem $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# python environment
venv: $(VENV)/.installed

$(VENV)/.installed:
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest
	touch $@

# signoff runs the benches' python3 from PATH, so the venv goes first
pytest signoff sim crossings: private export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

pytest: netlists venv
	python3 -m pytest -q tests

signoff: netlists venv
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: pytest signoff

# the eye is plotted even when a row fails, and make still fails after it
sim: netlists venv
	@rm -f $(EYE)
	signoff sim signoff/autia13.toml ac pam4 thd --corner tt -j $(JOBS) --out $(SIM); status=$$?; \
	  python3 benches/eye_plot.py $(SIM)/spec/pam4/tt $(EYE) || exit 1; exit $$status

# the table is written even when a row fails, and make still fails after it
crossings: netlists venv
	signoff run signoff/crossings.toml -j $(JOBS); status=$$?; \
	  python3 tools/crossings_table.py || exit 1; exit $$status

clean:
	rm -rf build
