PYTHON ?= python3
FINGERS ?= 6
CELLS := bias_mirror predriver driver output_stage
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
export SPICE_USERINIT_DIR := $(CURDIR)/build/spiceinit
export PDK := ihp-sg13g2

.PHONY: all pydeps netlists typ loadpull test corners corner-records long-hold layout layout-png pex datasheet clean model model-band \
	model-params low-power rf-enable dual-spacing dual-both

all: netlists

# python packages named in pyproject.toml; pip installs only those missing
PYDEPS = $(shell $(PYTHON) -c "import tomllib; project = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(project['dependencies'] + project['optional-dependencies']['test']))")

build/pydeps.stamp: pyproject.toml
	@test -n "$(PYDEPS)" || { echo "no dependencies read from pyproject.toml"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYDEPS)
	@mkdir -p build; touch $@

pydeps: build/pydeps.stamp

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

# envelope model; the model testbench compiles its own copy into its run folder
build/model/vband_pa_env.osdi: model/vband_pa_env.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || (cat build/model/openvaf.log; exit 1)
	@test -s $@

model: build/model/vband_pa_env.osdi

# typical corner by hand: s-parameters and the 60 GHz drive sweep
typ: netlists pydeps
	@mkdir -p build/typ/sp build/typ/drive
	cd build/typ/sp && ngspice -b $(CURDIR)/benches/sp.sp > run.log 2>&1 || (tail -20 run.log; exit 1)
	SIGNOFF_DIR=build/typ/sp $(PYTHON) -m vband.sp_post
	cd build/typ/drive && ngspice -b $(CURDIR)/benches/drive.sp > run.log 2>&1 || (tail -20 run.log; exit 1)
	SIGNOFF_DIR=build/typ/drive $(PYTHON) -m vband.drive_post

loadpull: netlists pydeps
	$(PYTHON) -m vband.loadpull_run --fingers $(FINGERS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff runs as many testbench runs at once as it is given cores, but a model run keeps up to four ngspice
# processes busy and a drive run one: with one run a core, the two band-edge drive runs waited 745 s for a
# place behind the four model and four drive runs, and ran on to 1307 s, the last 470 s alone with six cores
# idle (CI's run of d7b018f). A quarter more runs than cores starts them with the rest; every ngspice run
# keeps one thread.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 5 / 4 )))

test: netlists layout pydeps
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# every bench at the corners, and the short benches and drive at the crossings; long, never in CI
# each corner and bench is its own make target, JOBS of them at once and the long drive runs first,
# each ngspice run on one thread
CORNER_NAMES = sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p;}' $(1)
CORNERS = $(shell $(call CORNER_NAMES,signoff/vband_pa.limits.toml))
CROSSINGS = $(shell $(call CORNER_NAMES,signoff/crossings/vband_pa_crossings.toml))
BENCHES = $(shell sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p;}' signoff/vband_pa.toml)
CROSSING_BENCHES := sp kick bias quiescent drive
CORNER_OUT := build/corners
JOBS ?= 3
RECORDS := runs
# the model bench runs at tt only: signoff sim --corner holds every row at the corner it is given, and
# model_gain and model_psat, compared with the whole transistor sweep that the bench runs at tt alone,
# have no value elsewhere; CI's signoff run keeps the model at every corner
MODEL_ELSEWHERE = $(foreach corner,$(filter-out tt,$(CORNERS)),$(CORNER_OUT)/vband_pa/$(corner)/model.txt)
CORNER_RUNS = $(filter-out $(MODEL_ELSEWHERE),$(foreach corner,$(CORNERS),$(foreach bench,$(BENCHES),$(CORNER_OUT)/vband_pa/$(corner)/$(bench).txt)))
CROSSING_RUNS = $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(CORNER_OUT)/crossings/$(corner)/$(bench).txt))

# one line a run folder: command, corner, netlist kind as signoff reports it, figures; row verdicts below it
# a failed run is written into its record, so every other run still goes ahead
$(CORNER_OUT)/%.txt:
	@mkdir -p $(@D); set -- $(subst /, ,$*); corner=$$2; bench=$$3; \
	case $$1 in crossings) config=signoff/crossings/vband_pa_crossings.toml ;; *) config=signoff/$$1.toml ;; esac; \
	out=$(CORNER_OUT)/$$1/$$2/$$3; rm -rf $$out; \
	command="signoff sim $$config $$bench --corner $$corner --samples 0 -j 1 --out $$out"; \
	echo "$$command"; \
	$$command > $$out.log 2>&1; code=$$?; \
	kind=$$(sed -n 's/^Not a sign-off\. \(.*\); runs in .*/\1/p' $$out.log); \
	found=0; : > $@.part; \
	for run in $$out/spec/$$bench/*/; do \
		[ -d "$$run" ] || continue; found=1; \
		figures=$$(cat $$run/run.log $$run/post.log $$run/command.log 2>/dev/null | \
			sed -n 's/^\([a-z][a-z0-9_]*\) *= *\([-+0-9.eE][-+0-9.eE]*\)\( .*\)\{0,1\}$$/\1=\2/p' | paste -sd ' ' -); \
		echo "$$command | $$(basename $$run) | $${kind:-no netlist kind reported} | $${figures:-no figures}" >> $@.part; \
	done; \
	grep '^row ' $$out.log | sed 's/^/    /' >> $@.part; \
	if [ $$code -ne 0 ] || [ -z "$$kind" ] || [ $$found -eq 0 ]; then \
		echo "$$command | $$corner | failed with exit $$code: $$(tail -1 $$out.log)" >> $@.part; \
	fi; \
	mv $@.part $@

corners: netlists layout pydeps
	rm -rf $(CORNER_OUT)
	$(MAKE) -k -j $(JOBS) $(filter %/drive.txt %/model.txt,$(CORNER_RUNS) $(CROSSING_RUNS)) \
		$(filter-out %/drive.txt %/model.txt,$(CORNER_RUNS) $(CROSSING_RUNS))
	$(MAKE) corner-records

# the records from the run folders that make corners left
corner-records:
	@{ echo "Benches at the corners, from make corners (command | run | netlist | figures); the model bench at tt only, CI runs it at every corner"; \
		cat $(CORNER_RUNS); } > $(RECORDS)/corners.txt
	@{ echo "Benches at the crossings, from make corners (command | run | netlist | figures)"; \
		cat $(CROSSING_RUNS); } > $(RECORDS)/crossings.txt
	@! grep -h ' | failed with exit ' $(RECORDS)/corners.txt $(RECORDS)/crossings.txt

# tt drive sweep at the deck's hold and at five times its hold and holdmax; long, never in CI
LONG_HOLD_OUT ?= build/sim_long_hold
LONG_HOLD_SIM := signoff sim signoff/long_hold/vband_pa_long_hold.toml drive --corner tt --samples 0 -j 1 --at fdrive=60g
LONG_HOLD_AT = $(shell awk '/^\.param .* hold=/{for(i=1;i<=NF;i++) if($$i~/^(hold|holdmax)=[0-9.]+n$$/){split($$i,a,"=");sub(/n$$/,"",a[2]);printf "--at %s=%gn ",a[1],5*a[2]}}' benches/drive.sp)

long-hold: netlists layout pydeps
	@test "$(words $(LONG_HOLD_AT))" = 4 || { echo "make $@: no hold and holdmax in nanoseconds in benches/drive.sp"; exit 1; }
	@normal="$(LONG_HOLD_SIM) --out $(LONG_HOLD_OUT)_normal"; long="$(LONG_HOLD_SIM) $(LONG_HOLD_AT)--out $(LONG_HOLD_OUT)_long"; \
	for run in normal long; do \
		eval command=\$$$$run; echo "$$command"; \
		$$command > $(LONG_HOLD_OUT)_$$run.log 2>&1; echo "exit $$?" >> $(LONG_HOLD_OUT)_$$run.log; \
	done; \
	$(PYTHON) -m vband.long_hold --record $(RECORDS)/long_hold.txt \
		--normal "$$normal" $(LONG_HOLD_OUT)_normal --long "$$long" $(LONG_HOLD_OUT)_long

# the amplifier at half its reference current at every corner (sp, quiescent, 60 GHz drive); long, never in CI
low-power: netlists layout pydeps
	$(PYTHON) -m vband.low_power --out build/low_power --record $(RECORDS)/low_power.txt --jobs $(JOBS)

# the reference stepped on and off under a 60 GHz drive at tt and fast_cold, each at the drive of its own
# sweep's saturated power; about 25 CPU minutes a corner after its drive sweep; long, never in CI
rf-enable: netlists layout pydeps
	$(PYTHON) -m vband.rf_enable_run --out build/rf_enable --record $(RECORDS)/rf_enable.txt --plot doc/rf_enable.png

# the dual die's small-drive crosstalk at tt at 100 to 400 um, and at 300 um without the bulk path and
# without the mutual inductance; a few CPU seconds a run
dual-spacing: netlists layout pydeps
	$(PYTHON) -m vband.dual_run spacing --out build/dual --record $(RECORDS)/dual_spacing.txt --plot doc/dual_spacing.png

# both channels driven at saturation at the relative phase that the coupling phasor makes worst, tt and
# fast_cold; about two CPU minutes a corner
dual-both: netlists layout pydeps
	$(PYTHON) -m vband.dual_run both --out build/dual --record $(RECORDS)/dual_both.txt

# envelope model against the transistors at 55 and 65 GHz, typical; long, never in CI
model-band: netlists layout model pydeps
	$(PYTHON) -m vband.model_band --out build/sim_model_band --record $(RECORDS)/model_band.txt

# the envelope model's corner files from the last sign-off run into model/; every one is checked with
# model/example.sp before any is copied, so model/ never holds corners of two runs
MODEL_RUNS := build/signoff/vband_pa/spec/model
MODEL_CARDS = $(foreach corner,$(CORNERS),$(MODEL_RUNS)/$(corner)/vband_pa_env_$(corner).inc)

model-params: model pydeps
	@test -n "$(CORNERS)" || { echo "make $@: no corners read from signoff/vband_pa.limits.toml"; exit 1; }
	$(PYTHON) -m vband.model_card $(MODEL_CARDS) --work build/model_card
	cp $(MODEL_CARDS) model/

# drawn stages: the kit's Nx=2 finger from its KLayout PCell, then one Magic script a cell
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := predriver driver output_stage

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

# tables and plots from the last sign-off runs in build/signoff and the records in runs/; simulates nothing
datasheet: pydeps
	$(PYTHON) -m vband.datasheet

clean:
	rm -rf build
