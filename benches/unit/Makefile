.PHONY: unit figure

unit:
	tclsh unit.tcl

# refresh the committed figure from the last run
figure: unit
	cp ../../build/unit/unit_current.png ../../doc/unit_current.png
