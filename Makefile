XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := int1 int2 trim dac dac2 comp bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist clean

all: netlist

# XSCHEM NETLISTS
netlist: $(NETLISTS)

# xschem exits 1 without a ~/.xschem folder, and runs started together need the memory undo
build/xschem/%.spice: cells/xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build
