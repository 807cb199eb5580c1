# hadra build

PDK ?= sky130A
export PDK_ROOT PDK

# every folder under cells/ is a cell
CELLS := $(sort $(patsubst cells/%/,%,$(wildcard cells/*/)))
BUILD := build
CONFIG := signoff/hadra.toml

# print a stage's wall time and the cores it had
STAGE_END = echo "stage $@: $$(( $$(date +%s) - start )) s on $$(nproc) cores"

.PHONY: all cells extract lib test signoff check kit views clean

all: lib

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

# characterise every logic cell at every corner of the specification
lib: extract
	@start=$$(date +%s); \
	tclsh char/characterise.tcl || exit 1; \
	$(STAGE_END)

# the benches' tests simulate the extracted cells and read the Liberty
test: lib
	@start=$$(date +%s); \
	tclsh tests/all.tcl || exit 1; \
	$(STAGE_END)

signoff: lib
	@start=$$(date +%s); \
	signoff run $(CONFIG) || exit 1; \
	$(STAGE_END)

check: test signoff

# each hadra cell beside the kit's nearest cell at tt and ss, printed and not gated
kit: extract
	@start=$$(date +%s); \
	tclsh benches/kit.tcl || exit 1; \
	$(STAGE_END)

# copy the rebuilt LEF and Liberty over the committed views, and write the
# specify delays of each model from the committed typical Liberty
views: lib
	@for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef lef/$$cell.lef; done
	@mkdir -p lib && cp $(BUILD)/lib/hadra__*.lib lib/
	@tclsh char/specify.tcl lib/hadra__tt_025C_0v50.lib

clean:
	rm -rf $(BUILD)
