XSCHEMRC := xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
CELLS    := gidl_unit gidl_source clamp_ota mirror startup ring_stage ring schmitt_buffer reference
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout unit osc crossings reference-char sweeps datasheet-runs datasheet-ref-runs test tcltest signoff clean

all: netlists

GENERATED := build/generated/gidl_source.sch build/generated/ring.sch

netlists: $(NETLISTS) $(GENERATED) layout build/model/badgiro.osdi

# BEHAVIOURAL MODEL
build/model/badgiro.osdi: model/badgiro.va
	@mkdir -p $(@D)
	@rm -f $@
	openvaf $< -o $@
	@test -s $@ || { echo "$@: openvaf wrote no model"; exit 1; }

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/mirror.gds build/layout/gidl_source.gds build/layout/gidl_source.spice

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@: magic wrote no GDS"; exit 1; }

# The array signs off on Magic's netlist with each finger's own junction.
build/layout/gidl_source.spice: build/layout/gidl_source.gds build/xschem/gidl_source.spice scripts/finger_junctions.tcl spice/gidl_well.spice
	signoff extract -D array_netlist= --out build/layout/extract signoff/badgiro_core.toml gidl_source
	tclsh scripts/finger_junctions.tcl build/extracted/gidl_source.spice $@ build/layout/gidl_source.log spice/gidl_well.spice

# The committed pictures are written by these rules.
doc/mirror_layout.png: build/layout/mirror.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

doc/gidl_source_layout.png: build/layout/gidl_source.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# xschem exits 1 without a netlist when HOME has no .xschem folder.
# Every sheet is a prerequisite because a parent netlist holds its children.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) --netlist_filename $(@F) $<
	@grep -qi '^\.subckt $*' $@ || { echo "$@: no .subckt $* line"; rm -f $@; exit 1; }

# GENERATED SCHEMATICS
# Written again under build/ so that signoff can compare them with the committed sheets.
build/generated/%.sch: scripts/%.tcl scripts/sheet.tcl
	@mkdir -p $(@D)
	tclsh $< > $@

unit: netlists
	$(MAKE) -C benches/unit

# Nominal run only: the mismatch row's 30 samples stay in `make signoff`.
CORNER ?= tt
OSC_CORNERS := tt ss_cold ff_hot

osc: netlists
	@case " $(OSC_CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER=$(CORNER) is not one of $(OSC_CORNERS)"; exit 1;; esac
	signoff sim signoff/badgiro.toml osc --corner $(CORNER) --samples 0 -j 1

# CROSSINGS
# Each block's shortest bench once at the corners that the specification's
# ranges allow beyond the three of CI. Run by hand, not in CI.
CROSSING_JOBS ?= 4  # benches side by side, one ngspice thread each
CROSSING_CORNERS := ss_cold ff_hot_low sf fs ff_cap_high ss_cap_low
CROSSING_BENCHES := osc edges loop startup leak step powerup
CROSSING_CORE    := mirror_ratio array_current
CROSSING_REF     := reference reference_temp reference_settle

crossings: netlists
	@mkdir -p build/crossings
	@{ for corner in $(CROSSING_CORNERS); do \
	     for bench in $(CROSSING_BENCHES); do echo "benches/crossings.toml $$bench $$corner"; done; \
	     for bench in $(CROSSING_CORE); do echo "benches/crossings_core.toml $$bench $$corner"; done; \
	     for bench in $(CROSSING_REF); do echo "benches/crossings_ref.toml $$bench $$corner"; done; \
	   done; } | xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim $$0 $$1 --corner $$2 --samples 0 -j 1 --out build/crossings/$$1-$$2 > build/crossings/$$1-$$2.log 2>&1; echo "$$1 $$2: exit $$?"'
	@grep -h '^row ' build/crossings/*.log

# REFERENCE CHARACTERISATION
# The reference leaf against its two rival stacks at five corners, and vref
# over 30 mismatch samples at tt. Run by hand, not in CI. The samples run
# first because it takes longest.
REFERENCE_JOBS ?= 3  # benches side by side, one ngspice thread each
REFERENCE_CORNERS := tt ss_cold ff_hot sf fs
REFERENCE_CHAR := build/reference_char

reference-char: build/xschem/reference.spice
	@mkdir -p $(REFERENCE_CHAR)
	@{ echo "tt tt_samples 30"; for corner in $(REFERENCE_CORNERS); do echo "$$corner $$corner 0"; done; } \
	 | xargs -P $(REFERENCE_JOBS) -L 1 sh -c 'signoff sim benches/reference_char.toml reference_char --corner $$0 --samples $$2 -j 1 \
	     --out $(REFERENCE_CHAR)/$$1 > $(REFERENCE_CHAR)/$$1.log 2>&1; status=$$?; echo "$$1: exit $$status"; exit $$status'
	tclsh scripts/reference_char.tcl $(REFERENCE_CHAR) doc/reference_char.csv $(REFERENCE_CORNERS)

# SWEEPS
# The model bench fits the model at each corner, and the fitted model then
# runs over every code, 0 to 70 C and 1.62 to 1.98 V. Run by hand, not in CI.
SWEEP_CORNERS := tt ss_cold ff_hot

sweeps: netlists
	@mkdir -p build/sweeps doc/sweeps
	@for corner in $(SWEEP_CORNERS); do \
	   signoff sim signoff/badgiro.toml model --corner $$corner --samples 0 -j 1 --out build/sweeps/$$corner > build/sweeps/$$corner.log 2>&1; \
	   echo "$$corner model bench: exit $$?"; grep '^model ' build/sweeps/$$corner.log; \
	 done
	@status=0; tclsh scripts/sweeps.tcl build/sweeps doc $(SWEEP_CORNERS) || status=1; \
	gnuplot -e "build='build/sweeps'; doc='doc'" scripts/sweeps.gp || status=1; exit $$status

# DATASHEET RUNS
# Frequency against vref and the starve current noise, then the jitter
# estimate from both. Run by hand, not in CI. The vref bench runs three
# transients at a time, and the benches run one after the other.
DATASHEET_CORNER ?= tt
DATASHEET := build/datasheet

datasheet-runs: netlists
	@mkdir -p $(DATASHEET)
	signoff sim benches/datasheet.toml noise --corner $(DATASHEET_CORNER) --samples 0 -j 1 \
	  --out $(DATASHEET)/noise-$(DATASHEET_CORNER) > $(DATASHEET)/noise-$(DATASHEET_CORNER).log 2>&1 \
	  || { cat $(DATASHEET)/noise-$(DATASHEET_CORNER).log; exit 1; }
	signoff sim benches/datasheet.toml vref --corner $(DATASHEET_CORNER) --samples 0 -j 1 \
	  --out $(DATASHEET)/vref-$(DATASHEET_CORNER) > $(DATASHEET)/vref-$(DATASHEET_CORNER).log 2>&1 \
	  || { cat $(DATASHEET)/vref-$(DATASHEET_CORNER).log; exit 1; }
	tclsh scripts/jitter.tcl $(DATASHEET)/noise-$(DATASHEET_CORNER)/spec/noise/$(DATASHEET_CORNER) \
	  $(DATASHEET)/vref-$(DATASHEET_CORNER)/spec/vref/$(DATASHEET_CORNER)/command.log \
	  > $(DATASHEET)/jitter-$(DATASHEET_CORNER).log
	@echo "vref at $(DATASHEET_CORNER):"
	@cat $(DATASHEET)/vref-$(DATASHEET_CORNER)/spec/vref/$(DATASHEET_CORNER)/command.log
	@echo "noise at $(DATASHEET_CORNER):"
	@grep -E '^[a-z_0-9]+ = ' $(DATASHEET)/noise-$(DATASHEET_CORNER)/spec/noise/$(DATASHEET_CORNER)/run.log
	@echo "jitter at $(DATASHEET_CORNER):"
	@cat $(DATASHEET)/jitter-$(DATASHEET_CORNER).log

# The same estimate for badgiro_ref, with the reference's own noise, and the
# frequency from its oscillator bench, which signoff sim may judge against a
# row of another corner, so its exit status is not used.
datasheet-ref-runs: netlists
	@mkdir -p $(DATASHEET)
	signoff sim benches/datasheet_ref.toml noise --corner $(DATASHEET_CORNER) --samples 0 -j 1 \
	  --out $(DATASHEET)/noise_ref-$(DATASHEET_CORNER) > $(DATASHEET)/noise_ref-$(DATASHEET_CORNER).log 2>&1 \
	  || { cat $(DATASHEET)/noise_ref-$(DATASHEET_CORNER).log; exit 1; }
	-signoff sim signoff/badgiro_ref.toml osc --corner $(DATASHEET_CORNER) --samples 0 -j 1 \
	  --out $(DATASHEET)/osc_ref-$(DATASHEET_CORNER) > $(DATASHEET)/osc_ref-$(DATASHEET_CORNER).log 2>&1
	tclsh scripts/jitter.tcl $(DATASHEET)/noise_ref-$(DATASHEET_CORNER)/spec/noise/$(DATASHEET_CORNER) \
	  $(DATASHEET)/osc_ref-$(DATASHEET_CORNER)/spec/osc/$(DATASHEET_CORNER)/run.log \
	  > $(DATASHEET)/jitter_ref-$(DATASHEET_CORNER).log
	@echo "noise on the reference at $(DATASHEET_CORNER):"
	@grep -E '^[a-z_0-9]+ = ' $(DATASHEET)/noise_ref-$(DATASHEET_CORNER)/spec/noise/$(DATASHEET_CORNER)/run.log
	@echo "jitter on the reference at $(DATASHEET_CORNER):"
	@cat $(DATASHEET)/jitter_ref-$(DATASHEET_CORNER).log

# The junction tests read the extracted array and the model tests the
# compiled model, so the netlists come first.
tcltest: netlists
	tclsh tests/all.tcl
	tclsh tests/edges.tcl
	tclsh tests/powerup.tcl
	tclsh tests/hd_input.tcl
	tclsh tests/model.tcl
	tclsh tests/fit.tcl
	tclsh tests/datasheet.tcl
	tclsh tests/runner.tcl
	tclsh tests/reference.tcl

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The pending list is printed whatever the verdict.
test: tcltest
	@status=0; $(MAKE) signoff || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
