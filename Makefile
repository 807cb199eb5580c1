# hadra build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := hadra_xor2_1 hadra_xor2_2 hadra_tap_1
BUILD := build
CONFIG := signoff/hadra.toml

.PHONY: all cells extract test signoff check views clean

all: cells extract

# paint every cell and write its GDS, .mag and LEF
cells:
	@for cell in $(CELLS); do layout/paint.sh $$cell $(BUILD) || exit 1; done

# extract and match every cell as sign-off does
extract: cells
	signoff extract $(CONFIG) $(CELLS)

test:
	tclsh tests/all.tcl

signoff: extract
	signoff run $(CONFIG)

check: test signoff

# copy the rebuilt LEF over the committed views
views: cells
	@for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef lef/$$cell.lef; done

clean:
	rm -rf $(BUILD)
