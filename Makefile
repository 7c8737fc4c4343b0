# ucslew build, characterisation and checks

UCSLEW := target/release/ucslew
JOBS ?= $(shell nproc)

.PHONY: all build test characterise checks signoff check bench samples clean

all: characterise

build:
	cargo build --release --locked

test: build
	cargo test --release --locked
	python3 scripts/bench_sta.py --self-test --ucslew $(UCSLEW)

characterise: build
	$(UCSLEW) -j $(JOBS) characterise

checks: build
	$(UCSLEW) -j $(JOBS) check all

signoff:
	signoff run signoff/ucslew.toml

# Run everything CI runs, in order, and print the open rows last
check: test characterise checks
	signoff run signoff/ucslew.toml; status=$$?; \
	$(UCSLEW) -j $(JOBS) check kit-tables || status=1; \
	echo "== signoff/pending (what is not met yet)"; cat signoff/pending; exit $$status

bench: build
	$(UCSLEW) -j $(JOBS) bench

# Characterise into lib/ and write the full sensitivity report to doc/; commit both
samples: build
	$(UCSLEW) -j $(JOBS) characterise
	cp build/lib/ucslew_*_tt.lib lib/
	$(UCSLEW) -j $(JOBS) sense --sample full
	cp build/reports/sensitivity_tt.md doc/sensitivity_tt.md

# Time ucslew sta against OpenSTA on a generated netlist of 100 000 instances
.PHONY: bench-sta
bench-sta: build
	python3 scripts/bench_sta.py --ucslew $(UCSLEW)

clean:
	rm -rf build
