# hadra build

PDK ?= sky130A
export PDK_ROOT PDK

# every folder under cells/ is a cell
CELLS := $(sort $(patsubst cells/%/,%,$(wildcard cells/*/)))
BUILD := build
CONFIG := signoff/hadra.toml

# print a stage's wall time and the cores it had
STAGE_END = echo "stage $@: $$(( $$(date +%s) - start )) s on $$(nproc) cores"

# every cell with loop settings under sizing/ is sized by the loop
SIZED := $(sort $(patsubst sizing/%.tcl,%,$(filter sizing/hadra_%.tcl,$(wildcard sizing/*.tcl))))

.PHONY: all cells extract lib block test signoff check kit views size resim clean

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

# place and route the sampler block and merge its GDS
PLATFORM := $(FLOW_HOME)/platforms/sky130hd
BLOCK_LEF := $(PLATFORM)/lef/sky130_fd_sc_hd.tlef $(PLATFORM)/lef/sky130_fd_sc_hd_merged.lef \
	lef/hadra_site.lef $(CELLS:%=$(BUILD)/lef/%.lef)
BLOCK_GDS := $(PLATFORM)/gds/sky130_fd_sc_hd.gds $(CELLS:%=$(BUILD)/gds/%.gds)

block: cells
	@start=$$(date +%s); \
	mkdir -p $(BUILD)/block; \
	for step in floorplan pdn place route; do \
		echo "block: $$step"; \
		openroad -exit -no_init block/$$step.tcl > $(BUILD)/block/$$step.log 2>&1 \
			|| { tail -n 20 $(BUILD)/block/$$step.log; echo "block: $$step failed"; exit 1; }; \
		grep '^block:' $(BUILD)/block/$$step.log; \
	done; \
	$(PYTHON_EXE) block/gds.py $(PLATFORM)/sky130hd.lyt $(BUILD)/block/6_final.def sampler \
		$(BUILD)/block/6_final.gds $(BLOCK_LEF) -- $(BLOCK_GDS) || exit 1; \
	$(STAGE_END)

# the benches' tests simulate the extracted cells and read the Liberty,
# and the block's tests read its databases
test: lib block
	@start=$$(date +%s); \
	tclsh tests/all.tcl || exit 1; \
	$(STAGE_END)

signoff: lib block
	@start=$$(date +%s); \
	signoff run $(CONFIG) || exit 1; \
	$(STAGE_END)

check: test resim signoff

# size one cell with the loop: make size CELL=NAME
size:
	@test -n "$(CELL)" || { echo "size: give CELL=NAME"; exit 1; }
	@start=$$(date +%s); \
	tclsh sizing/loop.tcl size $(CELL) || exit 1; \
	$(STAGE_END)

# measure the committed width vector of one sized cell, or of each, again
resim:
	@start=$$(date +%s); \
	for cell in $(or $(CELL),$(SIZED)); do tclsh sizing/loop.tcl resim $$cell || exit 1; done; \
	$(STAGE_END)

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
