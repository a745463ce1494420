# noofuse build and checks

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
MAIN := signoff/noofuse.toml

RTL := rtl/noofuse_pkg.sv rtl/noofuse_seq.sv
COSIM := build/rtl/noofuse_seq_cosim

DRAWN := sccm_mirror ref_leg strongarm fuse_mux
GDS := $(DRAWN:%=build/gds/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build layout layout-png fixtures test check signoff read crossings flow noise offset plots model-record pending clean ref-leg-wiring

all: build

build: $(COSIM) fixtures layout

# each script draws its block from the kit's generators and writes build/gds/CELL.gds, and the
# core, placed from the blocks' GDS, gets its abstract too
layout: $(GDS) build/gds/noofuse_core.gds build/lef/noofuse_core.lef

# the layout pictures in doc/, committed
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
layout-png: $(GDS) build/gds/noofuse_core.gds
	for cell in $(DRAWN); do \
	  klayout -zz -rd gds=build/gds/$$cell.gds -rd png=doc/layout-$$cell.png \
	    -rd lyp=$(LYP) -r layout/snapshot.py || exit 1; \
	done
	klayout -zz -rd gds=build/gds/noofuse_core.gds -rd png=doc/layout-noofuse_core.png \
	  -rd lyp=$(LYP) -rd height=260 -r layout/snapshot.py

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds build/mag/$*
	$(MAGIC) $< </dev/null >build/gds/$*.log 2>&1 || { tail -30 build/gds/$*.log; exit 1; }
	test -s $@

# the reference leg and the mux draw their gates from one file
build/gds/ref_leg.gds build/gds/fuse_mux.gds: layout/gate_row.tcl

build/gds/noofuse_core.gds: $(GDS)

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p build/lef
	CELL=$* $(MAGIC) layout/lef.tcl </dev/null >build/lef/$*.log 2>&1 || { tail -30 build/lef/$*.log; exit 1; }
	test -s $@

# d_cosim loads the compiled file by this exact name, so no .vvp suffix
$(COSIM): $(RTL) tb/noofuse_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the fixtures are committed; rebuilding them must leave them unchanged
fixtures:
	tclsh benches/gen_fixture.tcl
	tclsh rtl/gen_trim_map.tcl
	git diff --exit-code -- benches/read_fixture.spi benches/trim_fixture.spi rtl/noofuse_pkg.sv benches/lib/trim_map.tcl

test: build
	tclsh tests/run.tcl

# every configuration in signoff/, whole
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# the pending list is printed whatever the verdict
check:
	@status=0; $(MAKE) --no-print-directory test && $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# whole-circuit read at typical, printing the word
read: build
	$(SIGNOFF) sim $(MAIN) read --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI; the trim at 6 samples
CROSSINGS := ss_1v98_m40,ff_1v62_85,sf_1v62_m40,fs_hot,ff_rchigh_1v98_85,ss_rclow_1v62_m40
crossings: build
	mkdir -p build/crossings
	status=0; \
	$(SIGNOFF) sim signoff/crossings/crossings.toml mirror powerdown read --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings/blocks >build/crossings/blocks.txt 2>&1 || status=$$?; \
	$(SIGNOFF) sim signoff/crossings/crossings.toml trim --corner $(CROSSINGS) \
	  --samples 6 --out build/crossings/trim >build/crossings/trim.txt 2>&1 || status=$$?; \
	cat build/crossings/blocks.txt build/crossings/trim.txt; exit $$status

# the datasheet plots in doc/, committed. VALUES is a signoff run's spec/values.csv, and VALUES_RUN
# and VALUES_COMMIT name that run. An empty VALUES_COMMIT stands for the checkout's own commit.
PLOT_MIRROR := $(SIGNOFF) sim -j 2 $(MAIN) mirror --corner tt,slow,fast --out build/plots/mirror
PLOT_READ := $(SIGNOFF) sim -j 2 $(MAIN) read --corner slow --out build/plots/read
VALUES_RUN ?= signoff run $(MAIN)
VALUES_COMMIT ?=

plots: build
	@test -n "$(VALUES)" || { echo "plots: VALUES=path/to/spec/values.csv is needed"; exit 1; }
	$(PLOT_MIRROR)
	tclsh doc/plots/bench_plots.tcl mirror build/plots/mirror doc/mirror-current.png "$(PLOT_MIRROR)"
	$(PLOT_READ)
	tclsh doc/plots/bench_plots.tcl read build/plots/read doc/read-slow.png "$(PLOT_READ)"
	tclsh doc/plots/bench_plots.tcl threshold $(VALUES) doc/trimmed-threshold.png "$(VALUES_RUN)" -commit "$(VALUES_COMMIT)"

# the model's long record at every corner of the main configuration, outside CI: thresholds against
# trim code, and 1,000 model parts a corner trimmed from 40 mismatch samples; plots in doc/
model-record: build
	tclsh model/record.tcl build/model_record

# the comparator's input offset, its sigma over 40 mismatch samples and its drift from the trim point
offset: build
	$(SIGNOFF) sim signoff/records/offset.toml strongarm_offset --corner tt,slow,fast,fs_hot --samples 40 -j 3 --out build/offset

# the comparator's input noise, an estimate from .noise, for the datasheet
noise:
	$(SIGNOFF) sim signoff/records/noise.toml strongarm_noise --corner tt,slow,fast --out build/noise

# the sequencer through the stock OpenROAD flow, in build/flow
flow:
	tclsh flow/run.tcl

clean:
	rm -rf build

# the reference leg's normal tap against trim code, extracted with capacitance only and with
# resistance too, and the drop on its vss bus; outside CI, recorded in doc/
ref-leg-wiring: build
	$(SIGNOFF) sim signoff/records/ref_leg_wiring.toml ref_leg_wiring --corner tt,slow,fast --out build/wiring/c
	$(SIGNOFF) sim signoff/records/ref_leg_rc.toml ref_leg_wiring --corner tt,slow,fast --out build/wiring/rc
