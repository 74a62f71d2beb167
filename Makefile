# autia13 build and test.
#   make netlists  - xschem netlists of every leaf cell into build/xschem/
#   make test      - netlists, the pytest suite, then signoff run on each configuration (what CI runs)
#   make sim       - the main job at typical: whole-circuit ac, pam4 and thd benches at tt
PY      ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    = $(basename $(notdir $(wildcard cells/*.sch)))
NETS     = $(CELLS:%=build/xschem/%.spice)

.PHONY: netlists test pytest signoff sim clean
netlists: $(NETS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

pytest: netlists
	$(PY) -m pytest -q tests

signoff: netlists
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: pytest signoff

sim: netlists
	signoff sim signoff/autia13.toml ac --corner tt
	signoff sim signoff/autia13.toml pam4 --corner tt
	signoff sim signoff/autia13.toml thd --corner tt

clean:
	rm -rf build
