# glideramp-pcells build

PYTHON ?= python3
SIGNOFF ?= signoff
OPENROAD ?= openroad
STA ?= sta
CONFIG := signoff/glideramp.toml
CELLS := $(basename $(notdir $(wildcard cells/pfal_*.toml)))
SPECS := $(addprefix cells/,$(addsuffix .toml,$(CELLS)))

# the cells whose signoff energy bench also judges the slope with alternating data
ENERGY_BENCHES := pfal_buf pfal_and2 pfal_xor2 pfal_or2 pfal_and3 pfal_maj3 pfal_mux2

.PHONY: all gds lef cdl verilog liberty energy datasheets update unit extract signoff block block-sim block-yosys sta \
	test clean

# print the wall time of a target at its end, and keep it in build/time/all
START = @mkdir -p build/time && date +%s > build/time/$@
TOOK = @echo "time: $@ took $$(( $$(date +%s) - $$(cat build/time/$@) )) s" | tee -a build/time/all

all: gds lef cdl liberty energy datasheets verilog

gds:
	$(START)
	$(PYTHON) -m glideramp.build --to build/gds $(CELLS)
	$(TOOK)

lef: gds
	$(START)
	$(PYTHON) -m glideramp.views.lef --site --gds build/gds --to build/lef $(SPECS)
	$(TOOK)

cdl:
	$(START)
	mkdir -p build/cdl
	for name in $(CELLS); do $(PYTHON) -m glideramp.views.netlist cells/$$name.toml -o build/cdl/$$name.cdl || exit 1; done
	$(TOOK)

verilog: liberty
	$(START)
	mkdir -p build/verilog
	for name in $(CELLS); do $(PYTHON) -m glideramp.views.verilog cells/$$name.toml --liberty build/lib/glideramp_tt.lib -o build/verilog/$$name.v || exit 1; done
	$(TOOK)

# characterise the netlists that signoff extracts and simulates, and record the figures that Liberty does not hold
liberty: extract lef
	$(START)
	mkdir -p build/lib
	$(PYTHON) -m glideramp.views.liberty --corner tt --netlist 'build/extracted/{cell}.spice' --lef build/lef -o build/lib/glideramp_tt.lib --record build/lib/measured_tt.json $(SPECS)
	$(PYTHON) -m glideramp.views.liberty --corner ss --netlist 'build/extracted/{cell}.spice' --lef build/lef -o build/lib/glideramp_ss.lib --record build/lib/measured_ss.json $(SPECS)
	$(TOOK)

# sweep the energy of every logic cell once, from the shortest working ramp of the characteriser's record
energy: liberty
	$(START)
	$(PYTHON) -m glideramp.sim.sweep --corner tt --corner ss $(addprefix --alternating ,$(ENERGY_BENCHES)) --to build/energy $(SPECS)
	$(TOOK)

# write the datasheets from the committed views and the records of make liberty and make energy; no simulation
datasheets: energy
	$(START)
	$(PYTHON) -m glideramp.views.datasheet --to build/doc/cells $(SPECS)
	$(TOOK)

# copy the built views over the committed ones
update: all
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cells/
	cp build/verilog/*.v verilog/
	cp build/lib/*.lib lib/
	$(PYTHON) -m glideramp.views.datasheet --to build/doc/cells $(SPECS)
	mkdir -p doc/cells
	cp build/doc/cells/*.rst build/doc/cells/*.svg doc/cells/

# run the tests side by side, one worker per core that this job may use
unit:
	$(START)
	$(PYTHON) -m pytest -q -n $$(nproc) --dist worksteal tests
	$(TOOK)

# the kit's gates that the energy bench and the datasheets set beside the PFAL cells
KIT_CELLS := sg13g2_buf_1 sg13g2_and2_1 sg13g2_xor2_1 sg13g2_or2_1 sg13g2_and3_1 sg13g2_nand2_1 sg13g2_nand3_1 sg13g2_mux2_1

extract: gds
	$(START)
	$(SIGNOFF) extract $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)
	$(TOOK)

signoff: extract
	$(SIGNOFF) run $(CONFIG)

# place and route the block on the built cells, then merge its GDS
block: gds lef
	$(START)
	$(OPENROAD) -exit -no_init blocks/every_cell/route.tcl
	$(PYTHON) blocks/every_cell/merge.py build/block/every_cell.def --site lef/glideramp_site.lef --cells build -o build/block/every_cell.gds
	$(TOOK)

# run random words through the block on the Verilog models, and elaborate it in Yosys
block-sim:
	$(START)
	sh blocks/every_cell/icarus.sh
	$(TOOK)

block-yosys:
	$(START)
	sh blocks/every_cell/yosys_check.sh
	$(TOOK)

# time the routed block at both corners, at 2.5 ns and at each corner's shortest ramp
sta: block
	$(START)
	$(STA) -no_init -exit blocks/every_cell/sta.tcl
	$(PYTHON) blocks/every_cell/sta_report.py build/block/sta -o build/block/sta.rpt
	$(TOOK)

test: unit all block block-sim block-yosys sta
	@mkdir -p build/time && date +%s > build/time/signoff
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "time: signoff took $$(( $$(date +%s) - $$(cat build/time/signoff) )) s" | tee -a build/time/all; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
