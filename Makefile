# hadra build

PDK ?= sky130A
export PDK_ROOT PDK

# every folder under cells/ is a cell
CELLS := $(sort $(patsubst cells/%/,%,$(wildcard cells/*/)))
BUILD := build
CONFIG := signoff/hadra.toml

# print a stage's wall time and the cores it had
STAGE_END = echo "stage $@: $$(( $$(date +%s) - start )) s on $$(nproc) cores"

.PHONY: all cells extract test signoff check kit views clean

all: extract

# paint every cell and write its GDS, .mag and LEF
cells:
	@start=$$(date +%s); \
	for cell in $(CELLS); do layout/paint.sh $$cell $(BUILD) || exit 1; done; \
	$(STAGE_END)

# extract and match every cell as sign-off does
extract: cells
	@start=$$(date +%s); \
	signoff extract $(CONFIG) $(CELLS) || exit 1; \
	$(STAGE_END)

# the benches' tests simulate the extracted cells
test: extract
	@start=$$(date +%s); \
	tclsh tests/all.tcl || exit 1; \
	$(STAGE_END)

signoff: extract
	@start=$$(date +%s); \
	signoff run $(CONFIG) || exit 1; \
	$(STAGE_END)

check: test signoff

# each hadra cell beside the kit's nearest cell at tt and ss, printed and not gated
kit: extract
	@start=$$(date +%s); \
	tclsh benches/kit.tcl || exit 1; \
	$(STAGE_END)

# copy the rebuilt LEF over the committed views
views: cells
	@for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef lef/$$cell.lef; done

clean:
	rm -rf $(BUILD)
