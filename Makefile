# noofuse build and checks

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
MAIN := signoff/noofuse.toml

RTL := rtl/noofuse_seq.sv
COSIM := build/rtl/noofuse_seq_cosim

.PHONY: all build fixtures test check signoff read pending clean

all: build

build: $(COSIM) fixtures

# d_cosim loads the compiled file by this exact name, so no .vvp suffix
$(COSIM): $(RTL) tb/noofuse_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the fixtures are committed; rebuilding them must leave them unchanged
fixtures:
	tclsh benches/gen_fixture.tcl
	git diff --exit-code -- benches/read_fixture.spi benches/trim_fixture.spi

test: build
	tclsh tests/run.tcl

# every configuration in signoff/, whole
signoff: build
	@set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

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

clean:
	rm -rf build
