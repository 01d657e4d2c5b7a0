# glideramp-pcells build

PYTHON ?= python3
SIGNOFF ?= signoff
OPENROAD ?= openroad
STA ?= sta
CONFIG := signoff/glideramp.toml
CELLS := $(basename $(notdir $(wildcard cells/pfal_*.toml)))
SPECS := $(addprefix cells/,$(addsuffix .toml,$(CELLS)))

.PHONY: all gds lef cdl verilog liberty datasheets update unit extract signoff block block-sim block-yosys sta test clean

all: gds lef cdl liberty datasheets verilog

gds:
	$(PYTHON) -m glideramp.build --to build/gds $(CELLS)

lef: gds
	$(PYTHON) -m glideramp.lef --site --gds build/gds --to build/lef $(SPECS)

cdl:
	mkdir -p build/cdl
	for name in $(CELLS); do $(PYTHON) -m glideramp.netlist cells/$$name.toml -o build/cdl/$$name.cdl || exit 1; done

verilog: liberty
	mkdir -p build/verilog
	for name in $(CELLS); do $(PYTHON) -m glideramp.verilog cells/$$name.toml --liberty build/lib/glideramp_tt.lib -o build/verilog/$$name.v || exit 1; done

# characterise the netlists that signoff extracts and simulates
liberty: extract lef
	mkdir -p build/lib
	$(PYTHON) -m glideramp.liberty --corner tt --netlist 'build/extracted/{cell}.spice' --lef build/lef -o build/lib/glideramp_tt.lib $(SPECS)
	$(PYTHON) -m glideramp.liberty --corner ss --netlist 'build/extracted/{cell}.spice' --lef build/lef -o build/lib/glideramp_ss.lib $(SPECS)

# write the datasheets from the committed LEF and Liberty and the netlists of make extract
datasheets: extract
	$(PYTHON) -m glideramp.datasheet --to build/doc/cells $(SPECS)

# copy the built views over the committed ones
update: all
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cells/
	cp build/verilog/*.v verilog/
	cp build/lib/*.lib lib/
	$(MAKE) datasheets
	mkdir -p doc/cells
	cp build/doc/cells/*.rst build/doc/cells/*.svg doc/cells/

unit:
	$(PYTHON) -m pytest -q -s tests

# the kit's gates that the energy bench and the datasheets set beside the PFAL cells
KIT_CELLS := sg13g2_buf_1 sg13g2_and2_1 sg13g2_xor2_1 sg13g2_or2_1 sg13g2_and3_1 sg13g2_nand2_1 sg13g2_nand3_1 sg13g2_mux2_1

extract: gds
	$(SIGNOFF) extract $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)

signoff: extract
	$(SIGNOFF) run $(CONFIG)

# place and route the block on the built cells, then merge its GDS
block: gds lef
	$(OPENROAD) -exit -no_init blocks/every_cell/route.tcl
	$(PYTHON) blocks/every_cell/merge.py build/block/every_cell.def --site lef/glideramp_site.lef --cells build -o build/block/every_cell.gds

# run random words through the block on the Verilog models, and elaborate it in Yosys
block-sim:
	sh blocks/every_cell/icarus.sh

block-yosys:
	sh blocks/every_cell/yosys_check.sh

# time the routed block at both corners, at 2.5 ns and at each corner's shortest ramp
sta: block
	$(STA) -no_init -exit blocks/every_cell/sta.tcl
	$(PYTHON) blocks/every_cell/sta_report.py build/block/sta -o build/block/sta.rpt

test: unit all block block-sim block-yosys sta
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
