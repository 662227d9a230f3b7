# Baltrin build

LEAVES := input_stage gain_stage notch bias buffer
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/notch_sense.spice
LAYOUTS := $(LEAVES:%=build/layout/%.gds)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIG := signoff/baltrin.toml
CONFIGS := $(CONFIG) $(LEAVES:%=signoff/%.toml)
TYPICAL_BENCHES := function sparam noise trim wakeup power powerdown stability kick startup iip3 logic
CROSSING_BENCHES := sparam stability trim wakeup
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs
COIL_BENCHES := trim stability kick notch_block
COIL_CORNERS := ff_cold ss_hot

.PHONY: all netlists layout pictures typical crossings logic flow flow-picture test pytest signoff clean

all: netlists layout typical

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit, with a private home so xschem never exits early.
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist build/home/.xschem
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# The benches' copy of the sense resistor takes its size from the notch netlist.
build/netlist/notch_sense.spice: build/netlist/notch.spice baltrin/netlist.py
	@python3 -m baltrin.netlist $< $@

layout: $(LAYOUTS)

# Draw each leaf with the kit's PCells.
build/layout/%.gds: layout/%.py layout/common.py layout/draw.py
	@mkdir -p build/layout
	@LEAVES=$* $(KLAYOUT) -r layout/draw.py
	@test -s $@ || { echo "layout of $* was not written"; exit 1; }

# The notch layout draws the sense resistor at its size in the netlist.
build/layout/notch.gds: build/netlist/notch.spice baltrin/netlist.py

# Pictures of the drawn leaves for the documents
pictures: $(LAYOUTS)
	@LEAVES="$(LEAVES)" $(KLAYOUT) -r layout/picture.py

# Run the typical benches eight at a time, each in its own signoff folder.
typical: netlists layout
	@$(MAKE) --no-print-directory -j8 --output-sync=target $(TYPICAL_BENCHES:%=typical-%)

typical-%:
	@echo "running $* at tt"
	@signoff sim $(CONFIG) $* --corner tt

# The search logic's bench around the model, and the stock flow on it, outside signoff
logic:
	python3 -m baltrin.logic_bench

flow:
	python3 -m baltrin.flow

# Picture of the routed search logic, after make flow
flow-picture:
	@LEAVES=search PICTURE_WIDTH=600 $(KLAYOUT) -r layout/picture.py

# Crossings outside CI: each bench runs its corners one after another, the benches side by side.
crossings: netlists layout
	@mkdir -p build/crossings
	@$(MAKE) --no-print-directory -j8 --output-sync=target $(CROSSING_BENCHES:%=crossing-%) $(COIL_BENCHES:%=coil-%)
	python3 -m baltrin.crossings doc/crossings.md build/crossings/*.log

# A failed run is kept in the log, so the report shows it.
crossing-%:
	@for corner in $(CROSSING_CORNERS); do echo "running $* at $$corner"; \
	  signoff sim benches/crossings/crossings.toml $* --corner $$corner --samples 0; done | tee build/crossings/$*.log

# signoff sim prints a cut-short line, so each run's own log is kept for the report.
coil-%:
	@mkdir -p build/crossings/runs
	@for corner in $(COIL_CORNERS); do echo "running $* at $$corner with aluminium coils"; \
	  signoff sim benches/crossings/coil.toml $* --corner $$corner --samples 0; \
	  cp build/signoff/coil.sim.$*/spec/$*/$$corner/run.log build/crossings/runs/$*_$$corner.log 2>/dev/null; \
	  done | tee build/crossings/coil_$*.log

DATASHEET_BENCHES := sparam noise trim wakeup model
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: datasheet model-parameters

# Datasheet curves and Touchstone files: two benches side by side, each bench's corners one after another,
# since signoff sim empties the bench's run folder.
datasheet: netlists layout
	@rm -rf build/datasheet build/touchstone
	@$(MAKE) --no-print-directory -j2 $(DATASHEET_BENCHES:%=datasheet-%)
	python3 -m baltrin.plots build/datasheet doc

# signoff sim exits 1 on a missed row as well, and the noise figure at the hot corners is one, so each run is
# judged by the data it leaves: the copy fails on a missing file, the plots on a missing or garbled one. The old
# run folder goes first, so a run that never starts leaves nothing to copy.
datasheet-%:
	@mkdir -p $(DATASHEET_CORNERS:%=build/datasheet/%) build/touchstone
	@for corner in $(DATASHEET_CORNERS); do echo "running $* at $$corner"; \
	  run=build/signoff/baltrin.sim.$*/spec/$*/$$corner; rm -rf $$run; \
	  signoff sim $(CONFIG) $* --corner $$corner --samples 0 -j 1; \
	  cp $$run/*.txt build/datasheet/$$corner/ && cp $$run/cells.spice build/datasheet/$$corner/$*_cells.spice \
	    || { echo "$* at $$corner left no data"; exit 1; }; \
	  if [ $* = sparam ]; then cp $$run/baltrin.s2p build/touchstone/baltrin_$$corner.s2p \
	    || { echo "sparam at $$corner wrote no Touchstone file"; exit 1; }; fi; \
	  if [ $* = model ]; then cp $$run/parameters.json build/datasheet/$$corner/model_parameters.json \
	    || { echo "model at $$corner wrote no parameters"; exit 1; }; fi; \
	done

# The logic bench's parameter sets: the model bench at each corner, one after another, since signoff sim empties
# the bench's run folder.
model-parameters: netlists layout
	@for corner in $(DATASHEET_CORNERS); do echo "running model at $$corner"; \
	  run=build/signoff/baltrin.sim.model/spec/model/$$corner; rm -rf $$run; \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1; \
	  python3 -m baltrin.search_levels store $$corner $$run/parameters.json benches/logic/parameters/$$corner.json \
	    || { echo "model at $$corner wrote no parameters"; exit 1; }; \
	done

test: netlists layout pytest signoff

pytest:
	python3 -m pytest -q tests

# Every configuration runs, whatever another gave; the worst status is kept. The six run side by side, since each
# leaf's configuration alone keeps few cores busy and the whole LNA's leaves some idle at its end. Each prints its
# whole output when it ends.
signoff: netlists layout
	@status=0; $(MAKE) --no-print-directory -k -j$(words $(CONFIGS)) --output-sync=target \
	  $(CONFIGS:signoff/%.toml=signoff-run-%) || status=1; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

signoff-run-%:
	@echo "signoff run signoff/$*.toml"; status=0; signoff run signoff/$*.toml || status=$$?; echo; exit $$status

clean:
	rm -rf build
