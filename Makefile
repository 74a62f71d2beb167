PY      ?= python3
JOBS    ?= 2
VENV     = build/venv
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    = $(basename $(notdir $(wildcard cells/*.sch)))
NETS     = $(CELLS:%=build/xschem/%.spice)
SIM      = build/signoff/sim
MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
DRAWN    = tia pa_pair pa_out tia_ref dcoc
GDS      = $(DRAWN:%=build/gds/%.gds)
EYE      = build/pam4_eye_tt.png

.PHONY: netlists layout extract pictures schematic-pictures settle datasheet-plots venv test pytest signoff sim crossings model-records clean
netlists: $(NETS)
layout: $(GDS) build/gds/row.gds
pictures: $(DRAWN:%=doc/layout_%.png) doc/layout_row.png

build/xschem/%.spice: cells/%.sch cells/%.sym
	@test -f $(XSCHEMRC) || { echo "no xschemrc at $(XSCHEMRC): set PDK_ROOT to the kit's folder"; exit 1; }
	@mkdir -p build/xschem $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# magic writes no EXTBlock on poly resistors, so extblock.py adds it to the GDS
build/gds/%.gds: layout/%.tcl layout/cell.tcl layout/extblock.py
	@mkdir -p build/gds
	@rm -f build/gds/$*.magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/gds/$*.log 2>&1 \
	  || { tail -20 build/gds/$*.log; echo "magic failed on layout/$*.tcl"; exit 1; }
	@test -s build/gds/$*.magic.gds || { tail -20 build/gds/$*.log; echo "layout/$*.tcl wrote no GDS"; exit 1; }
	$(KLAYOUT_PY) layout/extblock.py build/gds/$*.magic.gds $@

# the five cells at their floorplan corners, read back from their GDS
build/gds/row.gds: layout/row.tcl layout/cell.tcl $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/row.tcl </dev/null >build/gds/row.log 2>&1 \
	  || { tail -20 build/gds/row.log; echo "magic failed on layout/row.tcl"; exit 1; }
	@test -s $@ || { tail -20 build/gds/row.log; echo "layout/row.tcl wrote no GDS"; exit 1; }

# the decks of the one-cell configurations take the drawn core from here (benches/core_drawn.spice)
CORE_EXTRACTED = build/extracted/tia.spice build/extracted/pa_pair.spice
extract: $(CORE_EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract signoff/core.toml $*

doc/layout_%.png: build/gds/%.gds tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@

# each cell's print area: svg width and height, then x1 y1 x2 y2 in schematic units, because
# xschem without a display leaves the sheet's texts out of its zoom box
SCHEMATICS     = tia pa_pair
SCHBOX_tia     = 2120 1240 -660 -820 1460 420
SCHBOX_pa_pair = 1420 1020 -260 -860 1160 160
schematic-pictures: $(SCHEMATICS:%=doc/schematic_%.png)

# the kit's rppd and cmim symbols print R= and C= formulas that this xschem can't evaluate,
# so those texts are dropped from the SVG before it is rasterised
doc/schematic_%.png: cells/%.sch cells/%.sym
	@command -v rsvg-convert >/dev/null || { echo "rsvg-convert not found: apt-get install librsvg2-bin"; exit 1; }
	@test -n "$(SCHBOX_$*)" || { echo "no SCHBOX_$* (print area) for $*"; exit 1; }
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f build/xschem/$*.svg
	cd cells && xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	  --command 'xschem print svg $(CURDIR)/build/xschem/$*.svg $(SCHBOX_$*); exit' $*.sch >/dev/null
	@test -s build/xschem/$*.svg || { echo "xschem wrote no SVG of $*"; exit 1; }
	sed -e '/>R=expr_eng(/d' -e '/>C={/d' build/xschem/$*.svg >build/xschem/$*.print.svg
	rsvg-convert -b white -w 2000 -o $@ build/xschem/$*.print.svg

# signoff runs no bench that feeds no row, so the loops' settling has a run of its own
settle: netlists layout venv
	signoff sim signoff/autia13.toml settle --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/settle

RUN = build/signoff/autia13/spec
datasheet-plots: venv
	@test -d $(RUN) || { echo "no signoff run in $(RUN): run make test (or signoff run signoff/autia13.toml) first"; exit 1; }
	@test -d build/signoff/settle/spec || { echo "no settle run in build/signoff/settle: run make settle first"; exit 1; }
	@mkdir -p doc/plots
	python3 tools/datasheet_plots.py $(RUN) build/signoff/settle/spec doc/plots
	python3 benches/eye_plot.py $(RUN)/pam4/tt doc/plots/eye_tt.png

# python environment
venv: $(VENV)/.installed

$(VENV)/.installed: Makefile
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest scikit-rf
	touch $@

# signoff runs the benches' python3 from PATH, so the venv goes first
pytest signoff sim crossings settle datasheet-plots model-records: private export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

pytest: netlists venv
	python3 -m pytest -q tests

signoff: netlists layout extract venv
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: pytest signoff

# the eye is plotted even when a row fails, and make still fails after it
sim: netlists layout venv
	@rm -f $(EYE)
	signoff sim signoff/autia13.toml ac pam4 thd --corner tt -j $(JOBS) --out $(SIM); status=$$?; \
	  python3 benches/eye_plot.py $(SIM)/spec/pam4/tt $(EYE) || exit 1; exit $$status

# the table is written even when a row fails, and make still fails after it
crossings: netlists layout venv
	signoff run signoff/crossings.toml -j $(JOBS); status=$$?; \
	  python3 tools/crossings_table.py || exit 1; exit $$status

# the model's long PRBS15 records at tt: doc/model_records.md and doc/model_eye.png
model-records: netlists layout venv
	python3 tools/model_records.py

clean:
	rm -rf build
