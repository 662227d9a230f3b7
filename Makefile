# Baltrin build

LEAVES := input_stage gain_stage notch bias buffer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/baltrin.toml
TYPICAL_BENCHES := function sparam noise trim wakeup power powerdown stability kick startup iip3

.PHONY: all netlists typical test pytest signoff clean

all: netlists typical

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit, with a private home so xschem never exits early.
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist build/home/.xschem
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Run the typical benches eight at a time, each in its own signoff folder.
typical: netlists
	@$(MAKE) --no-print-directory -j8 --output-sync=target $(TYPICAL_BENCHES:%=typical-%)

typical-%:
	@echo "running $* at tt"
	@signoff sim $(CONFIG) $* --corner tt

test: netlists pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG); status=$$?; echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
