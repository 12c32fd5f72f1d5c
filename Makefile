# icsv library build

CARGO ?= cargo
GENERATOR := target/release/icsv-gen
CHARACTERISER := target/release/icsv-char
COMPARE := target/release/icsv-compare
TRACKS := target/release/icsv-tracks
ICSIEVE := target/release/icsieve
KIT_LIB ?= $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SOURCES := $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock

.PHONY: all views extract characterise copies compare kit-tap netgen-lvs sieve block-wells hd-report test platform block check clean

all: characterise

$(GENERATOR) $(CHARACTERISER) $(COMPARE) $(TRACKS) $(ICSIEVE) &: $(SOURCES)
	$(CARGO) build --release --locked

views: $(GENERATOR) template/icsv.toml cells/library.toml
	$(GENERATOR) --out build

extract: views
	signoff extract signoff/icsv.toml

characterise: extract $(CHARACTERISER) cells/characterise.toml
	$(CHARACTERISER) --out build

# Copy the built views over the committed ones, which sign-off compares
copies: characterise
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Delay at 50 ps and 9.6 fF beside the kit's cell of the same function
compare: $(COMPARE)
	$(COMPARE) --icsv lib/icsv_tt_025C_1v80.lib --kit $(KIT_LIB) --transition 0.05 --load 0.0096 \
		--pair icsv_inv_1=sky130_fd_sc_hd__inv_1 \
		--pair icsv_nand2_1=sky130_fd_sc_hd__nand2_1 \
		--pair icsv_aoi21_1=sky130_fd_sc_hd__a21oi_1 \
		--pair icsv_buf_2=sky130_fd_sc_hd__buf_2

# The kit's one-site tap through the tap's bench, whose drops are the tie bounds
KIT_TAP := sky130_fd_sc_hd__tapvpwrvgnd_1

kit-tap:
	mkdir -p build/kit_tap
	{ echo "* $(KIT_TAP) through the tap's bench, written by make kit-tap"; \
		echo ".param vdd=1.8"; \
		echo ".include $(CURDIR)/benches/$(KIT_TAP).rc.spice"; \
		sed '1d;s/ icsv_tap$$/ $(KIT_TAP)/' benches/tap_ties.sp; } > build/kit_tap/tap_ties.sp
	cd build/kit_tap && ngspice -b tap_ties.sp > tap_ties.log 2>&1
	@test "$$(grep -cE '^(vpb|vnb)_drop_mv += +[0-9]' build/kit_tap/tap_ties.log)" = 2 || \
		{ echo "kit-tap: the bench did not measure both drops, see build/kit_tap/tap_ties.log"; exit 1; }
	grep -E "^(vpb|vnb)_drop_mv" build/kit_tap/tap_ties.log

# Every cell of cells/library.toml extracted by Magic and compared in netgen under the kit's setup
LVS_CELLS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' cells/library.toml)

netgen-lvs: views
	bash tests/lvs/compare.sh $(LVS_CELLS)

# icsieve on the built library. The tap's schematic ties its wells through ntap1 and ptap1, which
# no sky130 extraction names, so models reads the other schematics. The row icsieve:models:icsv_tap
# of signoff/pending says why the tap keeps them.
SCHEMATICS := $(filter-out cells/icsv_tap.cdl,$(wildcard cells/*.cdl))

# access reads the tracks that icsv-tracks writes for the platform, and the vias of the
# technology LEF that block/platform.sh copies from sky130hs.
PLATFORM_SOURCE := $(FLOW_HOME)/platforms/sky130hs

sieve: views $(ICSIEVE) $(TRACKS)
	$(ICSIEVE) names build/icsv.gds --cells cells/library.toml
	$(ICSIEVE) grid build/gds
	$(ICSIEVE) models $(SCHEMATICS)
	$(ICSIEVE) abut build/gds --site icsv_333 --write build/rows.gds
	$(ICSIEVE) wells build/rows.gds
	$(ICSIEVE) lefgds build/lef build/gds
	$(TRACKS) --platform $(PLATFORM_SOURCE)/make_tracks.tcl --out build/tracks
	$(ICSIEVE) access build/lef --tracks build/tracks/tracks.info \
		--tech-lef $(PLATFORM_SOURCE)/lef/sky130_fd_sc_hs.tlef

# Tap reach on the routed block
block-wells: block $(ICSIEVE)
	$(ICSIEVE) wells build/block/6_final.gds

# icsieve on sky130_fd_sc_hd, written to doc/hd_findings.txt; its findings gate nothing
hd-report: $(ICSIEVE)
	ICSIEVE=$(ICSIEVE) bash crates/icsieve/hd_report.sh doc/hd_findings.txt

# Some tests read the characterised views and the routed block, so they run after both. The
# guide's links, make targets and paths are checked with them.
test: block
	$(CARGO) test --release --locked
	python3 tests/docs/check_links.py
	bash tests/docs/test_check_links.sh

# The sky130hs platform with the icsv cells and tracks, in build/platform/icsv
platform: characterise $(TRACKS)
	block/platform.sh

# Route the block afresh into build/block, with the seed that block/config.mk fixes. The flow's
# own lvs target fails as installed and is never called, and Yosys's abc hangs with a long
# TMPDIR, so TMPDIR is /tmp.
BLOCK_CORES := $(shell nproc)
BLOCK_WORK := $(CURDIR)/build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/icsv/icsv_block/base

block: platform
	rm -rf $(BLOCK_WORK)
	@echo "block: running the flow on $(BLOCK_CORES) cores into build/block"
	@start=$$(date +%s); \
	env TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(BLOCK_WORK) FLOW_VARIANT=base \
		NUM_CORES=$(BLOCK_CORES) finish || exit 1; \
	echo "block: flow took $$(( $$(date +%s) - start )) s"
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_WORK)/
	@echo "block: wrote build/block/6_final.odb and build/block/6_final.gds"

# Tests, icsieve on icsv and its routed block, the netgen LVS test and the deck script's tests, then
# sign-off. Sign-off prints SIGNOFF PASS, OPEN or FAIL last, and exits non-zero only on FAIL or ERROR.
check: test sieve block-wells netgen-lvs
	bash tests/lvs/test_compare.sh
	$(PYTHON_EXE) crates/icsieve/test_deck_seams.py
	signoff run signoff/icsv.toml
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
