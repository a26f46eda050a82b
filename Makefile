# zinc-rowguard

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
export TMPDIR ?= /tmp

PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
# cells as sign-off lists them, which a test holds equal to tcl/zi/library.tcl
CELLS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('signoff/zi_lib.toml', 'rb'))['library']['cells']))")
ifeq ($(strip $(CELLS)),)
$(error no cells read from signoff/zi_lib.toml)
endif
# cells with logic, which the characteriser measures; the bias cell and the
# row cells have a bench or nothing in its place
LOGIC_CELLS := $(shell $(PYTHON) -c "import tomllib; t = tomllib.load(open('signoff/zi_lib.toml', 'rb')); logic = {c['name'] for c in t.get('cell', []) if 'legal' in c}; print(' '.join(c for c in t['library']['cells'] if c in logic))")
# row cells whose Liberty entry is area and power pins, from their intent
PHYSICAL_CELLS := $(shell tclsh scripts/physical_cells.tcl)
STAMP = tclsh scripts/stage.tcl

.PHONY: all lib liberty npn cells views cell-views test ci signoff pending clean template

all: lib

# kit PCells for every npn13G2 size
npn: build/npn13g2/.done
build/npn13g2/.done: klayout/npn13g2.py tcl/zi/devices.tcl
	@$(STAMP) start npn
	mkdir -p build/npn13g2
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/npn13g2 -r klayout/npn13g2.py
	touch $@
	@$(STAMP) end npn

# every cell and its views, into build/views
cells: npn
	@$(STAMP) start cells
	mkdir -p build/views build/gds build/mag
	cd build/mag && ZI_VIEWS=$(CURDIR)/build/views $(MAGIC) $(CURDIR)/scripts/build_cells.tcl </dev/null
	@$(STAMP) end cells

# extracted netlists and Liberty of one corner
LIB_CORNER ?= tt
liberty: cells
	@$(STAMP) start liberty
	signoff extract signoff/zi_lib.toml $(CELLS)
	for cell in $(LOGIC_CELLS); do \
	    tclsh char/characterise.tcl $$cell $(LIB_CORNER) build/extracted/$$cell.spice build/char/$(LIB_CORNER) || exit 1; \
	done
	tclsh char/write_lib.tcl $(LIB_CORNER) build/views/lib/zi_rowguard_$(LIB_CORNER).lib build/views/lef \
	    $(foreach cell,$(LOGIC_CELLS),build/char/$(LIB_CORNER)/$(cell).facts) \
	    $(foreach cell,$(PHYSICAL_CELLS),physical:$(cell))
	if [ "$(LIB_CORNER)" = tt ]; then \
	    tclsh scripts/write_verilog.tcl build/views/lib/zi_rowguard_tt.lib build/views/verilog $(CELLS) || exit 1; \
	fi
	@$(STAMP) end liberty

lib: liberty

# refresh the committed views from a fresh build
views: liberty cell-views
	mkdir -p views/lib views/verilog
	cp build/views/lib/* views/lib/
	cp build/views/verilog/* views/verilog/

# layout views alone, which the fault runs rebuild
cell-views: cells
	for kind in mag cdl lef; do cp build/views/$$kind/* views/$$kind/; done

test:
	@$(STAMP) start test
	$(PYTHON) -m pytest -v tests
	@$(STAMP) end test

signoff:
	@$(STAMP) start signoff
	signoff run signoff/zi_lib.toml
	@$(STAMP) end signoff

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

ci:
	@$(STAMP) reset
	$(MAKE) lib
	$(MAKE) test
	$(MAKE) pending
	$(MAKE) signoff
	@$(STAMP) report

clean:
	rm -rf build

# the row template against the kit's LEF and GDS
template:
	$(PYTHON) klayout/template.py
