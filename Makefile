# ----------------------------------------------------------------------------
# Makefile  aldpole netlists, benches, tests, sign-off
# ----------------------------------------------------------------------------

CELLS    := aldpole_lodiv aldpole_lodrv aldpole_mixer aldpole_bbamp aldpole_fbnet aldpole_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/aldpole.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SAMPLES  ?= 0
BENCH    ?= gain
CORNER   ?= tt

.PHONY: all netlists layout bench test signoff check clean

all: netlists layout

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

build/merged/%.spice: build/layout/%.gds layout/extract.tcl
	@mkdir -p build/merged
	cd build/layout && CELL=$* OUT=../merged/$*.spice $(MAGIC) ../../layout/extract.tcl \
	  </dev/null > $*.extract.log 2>&1 || { tail -20 $*.extract.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# ---- one bench at one corner --------------------------------------------------

# one simulation by default; SAMPLES=10 adds a row's mismatch samples
bench: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# ---- tests and sign-off -------------------------------------------------------

test:
	python3 -m pytest -q tests

# every configuration, whole, each into build/signoff/NAME; a failed verdict stops make
signoff: netlists layout
	@for config in $(CONFIGS); do \
	  echo "---- signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: netlists layout test signoff

clean:
	rm -rf build spec
