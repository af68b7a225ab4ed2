PYTHON ?= python3
FINGERS ?= 6
CELLS := bias_mirror predriver driver output_stage
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
export SPICE_USERINIT_DIR := $(CURDIR)/build/spiceinit
export PDK := ihp-sg13g2

.PHONY: all netlists typ loadpull test corners layout layout-png pex datasheet clean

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

test: netlists layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# every bench at the corners, and the short benches and drive at the crossings; long, never in CI
CORNER_NAMES = sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p;}' $(1)
CORNERS = $(shell $(call CORNER_NAMES,signoff/vband_pa.limits.toml))
CROSSINGS = $(shell $(call CORNER_NAMES,signoff/crossings/vband_pa_crossings.toml))
BENCHES = $(shell sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p;}' signoff/vband_pa.toml)
CROSSING_BENCHES := sp kick bias quiescent drive
CORNER_OUT := build/sim_corners
JOBS ?= 3
RECORDS := runs

# one line a run folder: command, corner, netlist kind as signoff reports it, figures; row verdicts below it
define simulate
	command="signoff sim $(1) $$bench --corner $$corner --samples 0 -j $(JOBS) --out $(CORNER_OUT)"; \
	echo "$$command"; rm -rf $(CORNER_OUT); \
	$$command > $(CORNER_OUT).log 2>&1; code=$$?; \
	kind=$$(sed -n 's/^Not a sign-off\. \(.*\); runs in .*/\1/p' $(CORNER_OUT).log); \
	found=0; \
	for run in $(CORNER_OUT)/spec/$$bench/*/; do \
		[ -d "$$run" ] || continue; found=1; \
		figures=$$(cat $$run/run.log $$run/post.log 2>/dev/null | \
			sed -n 's/^\([a-z][a-z0-9_]*\) *= *\([-+0-9.eE][-+0-9.eE]*\)\( .*\)\{0,1\}$$/\1=\2/p' | paste -sd ' ' -); \
		echo "$$command | $$(basename $$run) | $${kind:-no netlist kind reported} | $${figures:-no figures}" >> $(2); \
	done; \
	grep '^row ' $(CORNER_OUT).log | sed 's/^/    /' >> $(2); \
	if [ $$code -ne 0 ] || [ -z "$$kind" ] || [ $$found -eq 0 ]; then \
		echo "$$command | $$corner | failed with exit $$code: $$(tail -1 $(CORNER_OUT).log)" >> $(2); status=1; \
	fi
endef

corners: netlists layout
	@status=0; \
	echo "Benches at the corners, from make corners (command | run | netlist | figures)" > $(RECORDS)/corners.txt; \
	for corner in $(CORNERS); do for bench in $(BENCHES); do \
		$(call simulate,signoff/vband_pa.toml,$(RECORDS)/corners.txt); \
	done; done; \
	echo "Benches at the crossings, from make corners (command | run | netlist | figures)" > $(RECORDS)/crossings.txt; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(call simulate,signoff/crossings/vband_pa_crossings.toml,$(RECORDS)/crossings.txt); \
	done; done; \
	exit $$status

# drawn core: the kit's Nx=2 finger from its KLayout PCell, then one Magic script a cell
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := driver output_stage

build/layout/npn13G2_nx2.gds: layout/kit_cells.py
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/kit_cells.py $@

# magic reads commands from stdin once its script ends or fails, so it gets /dev/null; a failed script leaves no GDS
build/layout/%.gds: layout/%.tcl layout/finger_row.tcl build/layout/npn13G2_nx2.gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || (tail -20 build/layout/$*.log; exit 1)

layout: $(DRAWN:%=build/layout/%.gds)

layout-png: layout
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

pex: layout netlists
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml || exit 1; done

datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
