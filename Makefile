XSCHEMRC := xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
CELLS    := gidl_unit gidl_source clamp_ota mirror startup ring_stage ring schmitt_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout unit osc test tcltest signoff clean

all: netlists

GENERATED := build/generated/gidl_source.sch build/generated/ring.sch

netlists: $(NETLISTS) $(GENERATED) layout

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/mirror.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@: magic wrote no GDS"; exit 1; }

# The committed picture is written by this rule.
doc/mirror_layout.png: build/layout/mirror.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# xschem exits 1 without a netlist when HOME has no .xschem folder.
# Every sheet is a prerequisite because a parent netlist holds its children.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) --netlist_filename $(@F) $<
	@grep -qi '^\.subckt $*' $@ || { echo "$@: no .subckt $* line"; rm -f $@; exit 1; }

# GENERATED SCHEMATICS
# Written again under build/ so that signoff can compare them with the committed sheets.
build/generated/gidl_source.sch: scripts/gidl_source.tcl
	@mkdir -p $(@D)
	tclsh $< > $@

build/generated/ring.sch: scripts/ring.tcl
	@mkdir -p $(@D)
	tclsh $< > $@

unit:
	$(MAKE) -C benches/unit

# Nominal run only: the mismatch row's 30 samples stay in `make signoff`.
osc: netlists
	signoff sim signoff/badgiro.toml osc --corner tt --samples 0 -j 1

tcltest:
	tclsh tests/all.tcl

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The pending list is printed whatever the verdict.
test: tcltest
	@status=0; $(MAKE) signoff || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
