PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PACKAGE := $(wildcard tcl/mcml/*.tcl)

# drawn cells, in the order of the architecture
CELLS := mcml_buf_1

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/mcml_site.lef
BUILT_CDL := $(CELLS:%=build/cdl/%.cdl)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
BUILT_SIZES := $(CELLS:%=build/sizes/%.tcl)
CONFIG := signoff/sg13g2_mcml.toml signoff/sg13g2_mcml.limits.toml

.PHONY: all views block signoff test accuracy clean commit-views sizes
.DELETE_ON_ERROR:
.SECONDARY:

all: views block signoff

views: $(GDS) $(BUILT_LEF) $(BUILT_CDL) build/standin/vn_standin.sp build/characterise.done $(BUILT_SIZES)

block: build/block/mcml_block.gds

signoff: views block
	signoff run signoff/sg13g2_mcml.toml

test:
	python3 -m pytest -q tests

# every grid point of the rebuilt Liberty against single edges at a fine step
accuracy: views
	python3 scripts/liberty_check.py signoff/sg13g2_mcml.toml build/accuracy --points all --lib-dir build/lib

# Magic draws the cell and writes its GDS and LEF; KLayout adds EXTBlock.
build/magic/%.done: cells/%.tcl sizes/%.tcl sizes/library.tcl $(PACKAGE) scripts/build_cell.tcl
	rm -rf build/magic/$*
	mkdir -p build/magic/$*
	MCML_ROOT=. MCML_CELL=$* MCML_BUILD=build/magic/$* \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/build_cell.tcl > build/magic/$*.log 2>&1 \
	    || { tail -20 build/magic/$*.log; exit 1; }
	touch $@

build/gds/%.gds: build/magic/%.done scripts/gds_extblock.py
	mkdir -p build/gds
	$(PYTHON_EXE) scripts/gds_extblock.py build/magic/$*/gds/$*.gds $@

build/lef/%.lef: build/magic/%.done
	mkdir -p build/lef
	cp build/magic/$*/lef/$*.lef $@

build/lef/mcml_site.lef: $(PACKAGE) scripts/write_site_lef.tcl
	mkdir -p build/lef
	tclsh scripts/write_site_lef.tcl . $@

build/cdl/%.cdl: cells/%.tcl sizes/%.tcl sizes/library.tcl $(PACKAGE) scripts/write_cdl.tcl
	tclsh scripts/write_cdl.tcl . $* $@

# the stand-in for mcml_bias, from the library's replica and shifter
build/standin/vn_standin.sp: sizes/library.tcl $(PACKAGE) scripts/write_standin.tcl
	tclsh scripts/write_standin.tcl . $@

# signoff's own extraction: the netlist that its checks simulate
build/extracted/%.spice: build/gds/%.gds cdl/%.cdl $(CONFIG)
	signoff extract signoff/sg13g2_mcml.toml $*

# The sizing loop (doc/sizing.rst): each drawn cell's sizes from the library's
# values against ngspice, with the wiring of its extracted layout. The sign-off
# checks that the committed sizes are the ones that the loop writes. A cell
# with no sizes yet has no layout, so its first sizing goes without wiring.
.SECONDEXPANSION:
build/sizes/%.tcl: $$(if $$(wildcard sizes/$$*.tcl),build/extracted/$$*.spice) cells/%.tcl sizes/library.tcl $(PACKAGE) \
        scripts/size_cell.tcl $(wildcard benches/sizing/*.sp) benches/noise_margin.sp benches/gain.sp \
        benches/cmrr.sp benches/vn_standin.sp $(CONFIG)
	mkdir -p build/sizes
	tclsh scripts/size_cell.tcl . signoff/sg13g2_mcml.toml $* $@

# Size every drawn cell anew and put the sizes in sizes/, round by round:
# each round's layout gives the wiring of the next, until no cell's sizes
# move. From no sizes at all the first round goes without wiring.
SIZE_ROUNDS := 6
sizes:
	@for round in $$(seq $(SIZE_ROUNDS)); do \
	    $(MAKE) --no-print-directory $(BUILT_SIZES) || exit 1; \
	    moved=0; \
	    for cell in $(CELLS); do \
	        cmp -s build/sizes/$$cell.tcl sizes/$$cell.tcl || { cp build/sizes/$$cell.tcl sizes/; moved=1; }; \
	    done; \
	    if [ $$moved = 0 ]; then echo "sizes: no cell moved in round $$round"; exit 0; fi; \
	    $(MAKE) --no-print-directory $(BUILT_CDL) && cp $(BUILT_CDL) cdl/ || exit 1; \
	done; \
	echo "sizes: still moving after $(SIZE_ROUNDS) rounds"; exit 1

# Liberty of every corner and the Verilog models, from the extracted cells
build/characterise.done: $(EXTRACTED) $(BUILT_LEF) $(CELLS:%=cells/%.tcl) sizes/library.tcl \
        $(PACKAGE) scripts/characterise.tcl $(CONFIG)
	rm -rf build/lib build/verilog build/characterise
	tclsh scripts/characterise.tcl . signoff/sg13g2_mcml.toml build
	touch $@

# The block: netlist from the drawn row cells, OpenROAD on the committed
# LEF, then the cells' GDS placed by the routed database.
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK_LEFS := lef/mcml_site.lef $(CELLS:%=lef/%.lef)
BLOCK_LIBS := lib/sg13g2_mcml_typ_1p20V_25C.lib

build/block/mcml_block.v: block/netlist.tcl $(CONFIG) $(PACKAGE)
	mkdir -p build/block
	tclsh block/netlist.tcl signoff/sg13g2_mcml.toml $@

# OpenROAD only warns when a cell's LEF and Liberty pins differ, so the
# build stops on those warnings.
build/block/mcml_block.odb: build/block/mcml_block.v block/pnr.tcl $(BLOCK_LEFS) $(BLOCK_LIBS)
	BLOCK_NETLIST=$< BLOCK_LEFS="$(BLOCK_LEFS)" BLOCK_LIBS="$(BLOCK_LIBS)" BLOCK_OUT=build/block \
	    openroad -exit -no_init block/pnr.tcl > build/block/pnr.log 2>&1 \
	    || { tail -20 build/block/pnr.log; exit 1; }
	@if grep -E 'ORD-200[12]' build/block/pnr.log; then \
	    echo "block: the LEF and Liberty of a cell do not have the same pins"; rm -f $@; exit 1; fi
	grep '^pnr:' build/block/pnr.log

build/block/mcml_block.gds: build/block/mcml_block.odb block/gds.py $(GDS)
	$(PYTHON_EXE) block/gds.py build/block/mcml_block.def $@ $(TECH_LEF) $(BLOCK_LEFS) -- $(GDS)

# Copy the rebuilt views over the committed ones, after a change that moves them.
commit-views: views
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/standin/vn_standin.sp benches/

clean:
	rm -rf build
