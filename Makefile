# ----------------------------------------------------------------------------
# Makefile  aldpole netlists, benches, tests, sign-off
# ----------------------------------------------------------------------------

CELLS    := aldpole_lodiv aldpole_lodrv aldpole_mixer aldpole_bbamp aldpole_fbnet aldpole_bias \
            aldpole_decap
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/aldpole.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SAMPLES  ?= 0
BENCH    ?= gain
CORNER   ?= tt

.PHONY: all netlists layout model bench test signoff check records datasheet clean

# a recipe that fails part-way leaves no target behind for the next make to trust
.DELETE_ON_ERROR:

all: netlists layout model

# ---- netlists ---------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

# ---- drawn cells -------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(patsubst layout/%.tcl,%,$(filter layout/aldpole_%.tcl,$(wildcard layout/*.tcl)))
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

layout: $(DRAWN:%=build/merged/%.spice)

# signoff reads the GDS too
.SECONDARY: $(DRAWN:%=build/layout/%.gds)

# the script runs in build/layout and writes CELL.mag, its device cells and CELL.gds
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../$< </dev/null > $*.draw.log 2>&1 \
	  || { tail -20 $*.draw.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.draw.log; echo "no $@"; exit 1; }

# nets that get a lumped resistance in the merged netlist (layout/resist.tcl and
# measure/resistance.py): the mixer's LO lines and switch terminals, the amplifier's
# input gates and output buses
LUMPED_aldpole_mixer := rfp rfn bbip bbin bbqp bbqn lob0 lob1 lob2 lob3 \
                        lo0p lo0n lo1p lo1n lo2p lo2n lo3p lo3n
LUMPED_aldpole_bbamp := inp inn outp outn
# the decoupling field's grid: vddlo and vsslo from their ports on the middle
# metal5 buses, damp from the middle of its collector plate, to the capacitors'
# gates (weighted by gate area) and channels (by finger width); one resistor
# before each of the two merged capacitors
LUMPED_aldpole_decap := vddlo vsslo damp

build/merged/%.spice: build/layout/%.gds layout/extract.tcl layout/resist.tcl measure/resistance.py
	@mkdir -p build/merged
	cd build/layout && CELL=$* OUT=../merged/$*.spice $(MAGIC) ../../layout/extract.tcl \
	  </dev/null > $*.extract.log 2>&1 || { tail -20 $*.extract.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@if [ -n "$(LUMPED_$*)" ]; then \
	  rm -rf build/resist/$* && mkdir -p build/resist/$* && cp build/layout/*.mag build/resist/$*/ && \
	  (cd build/resist/$* && CELL=$* OUT=network.spice $(MAGIC) ../../../layout/resist.tcl \
	    </dev/null > resist.log 2>&1) || { tail -20 build/resist/$*/resist.log; exit 1; }; \
	  python3 -m measure.resistance --network build/resist/$*/network.spice --merged $@ \
	    $(LUMPED_$*) > build/resist/$*/lumped.txt || exit 1; \
	fi

# ---- real-number model ------------------------------------------------------

# the package goes first, the modules import it
MODEL_SOURCES := model/model_pkg.sv $(filter-out model/model_pkg.sv,$(wildcard model/*.sv))

model: build/model/aldpole_model

build/model/aldpole_model: $(MODEL_SOURCES) model/main.cpp
	@mkdir -p build/model
	verilator --cc --exe --build -O2 -CFLAGS -O2 --top-module aldpole_model \
	  -Mdir build/model -o aldpole_model $(MODEL_SOURCES) model/main.cpp > build/model/build.log 2>&1 \
	  || { tail -30 build/model/build.log; exit 1; }

# ---- one bench at one corner --------------------------------------------------

# one simulation by default; SAMPLES=10 adds a row's mismatch samples
bench: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# ---- tests and sign-off -------------------------------------------------------

test: model
	python3 -m pytest -q tests

# every configuration, whole, each into build/signoff/NAME; a failed verdict stops make
signoff: netlists layout model
	@for config in $(CONFIGS); do \
	  echo "---- signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: netlists layout test signoff

# ---- records and datasheet ----------------------------------------------------

RECORDS      := build/records
RECORD_CORES ?= 2
PLOT_PYTHON  ?= python3

# model and noise benches at every corner, each corner's model curves, then the
# plots; a failed step is written to failures.txt and the others still run
records: netlists layout model
	rm -rf $(RECORDS) && mkdir -p $(RECORDS)
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(RECORD_CORES) \
	  --out $(RECORDS)/model > $(RECORDS)/model.log 2>&1 \
	  || echo "signoff sim model: exit $$?, a missed row or a failed run" >> $(RECORDS)/failures.txt
	@cat $(RECORDS)/model.log
	signoff sim $(CONFIG) noise --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(RECORD_CORES) \
	  --out $(RECORDS)/noise > $(RECORDS)/noise.log 2>&1 \
	  || echo "signoff sim noise: exit $$?, a missed row or a failed run" >> $(RECORDS)/failures.txt
	@cat $(RECORDS)/noise.log
	@for corner in tt ss_cold ss_hot ff_cold; do \
	  python3 benches/model_records.py $(RECORDS)/model/spec/model/$$corner $(RECORDS)/$$corner \
	    || echo "model_records.py $$corner: exit $$?" >> $(RECORDS)/failures.txt; \
	done
	$(PLOT_PYTHON) doc/plot_curves.py || echo "plot_curves.py: exit $$?" >> $(RECORDS)/failures.txt
	@if [ -s $(RECORDS)/failures.txt ]; then echo "---- $(RECORDS)/failures.txt"; \
	  cat $(RECORDS)/failures.txt; exit 1; fi

# section 5 of doc/datasheet.md from the figures of the last make check in build/signoff
datasheet:
	python3 doc/datasheet_table.py --into doc/datasheet.md

clean:
	rm -rf build spec
