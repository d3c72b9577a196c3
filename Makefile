# ----------------------------------------------------------------------------
# Makefile  aldpole netlists, benches, tests, sign-off
# ----------------------------------------------------------------------------

CELLS    := aldpole_lodiv aldpole_lodrv aldpole_mixer aldpole_bbamp aldpole_fbnet aldpole_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/aldpole.toml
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
# each drawn cell brings its own rules in layout/CELL.mk

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
include $(wildcard layout/*.mk)

# ---- one bench at one corner --------------------------------------------------

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- tests and sign-off -------------------------------------------------------

test:
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

check: netlists test signoff

clean:
	rm -rf build spec
