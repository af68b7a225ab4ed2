PYTHON ?= python3
FINGERS ?= 6
CELLS := bias_mirror predriver driver output_stage
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
export SPICE_USERINIT_DIR := $(CURDIR)/build/spiceinit
export PDK := ihp-sg13g2

.PHONY: all netlists typ loadpull test corners layout pex datasheet clean

all: netlists

# xschem comments out the top cell's .subckt lines; ngspice run by hand needs them
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

build/cells/cells.spice: $(CELLS:%=build/xschem/%.spice)
	@mkdir -p build/cells
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

build/spiceinit/.spiceinit:
	@mkdir -p build/spiceinit
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/psp103.osdi\nosdi %s/r3_cmc.osdi\nosdi %s/mosvar.osdi\n' $(OSDI) $(OSDI) $(OSDI) > $@

netlists: build/cells/cells.spice build/spiceinit/.spiceinit

# typical corner by hand: s-parameters and the 60 GHz drive sweep
typ: netlists
	@mkdir -p build/typ/sp build/typ/drive
	cd build/typ/sp && ngspice -b $(CURDIR)/benches/sp.sp > run.log 2>&1 || (tail -20 run.log; exit 1)
	SIGNOFF_DIR=build/typ/sp $(PYTHON) -m vband.sp_post
	cd build/typ/drive && ngspice -b $(CURDIR)/benches/drive.sp > run.log 2>&1 || (tail -20 run.log; exit 1)
	SIGNOFF_DIR=build/typ/drive $(PYTHON) -m vband.drive_post

loadpull: netlists
	$(PYTHON) benches/loadpull_run.py --fingers $(FINGERS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

corners layout pex datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
