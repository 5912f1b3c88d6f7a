# algorn

SHELL := /bin/bash
CARGO ?= cargo
VIEWS := build/views
SPEC := specs/if_slice.toml
TABLES_OUT ?= tables
TABLES_FLAGS ?= --plot doc

.PHONY: all build check kernel-proof tables views signoff clean

all: signoff

build:
	$(CARGO) build --release --locked

# Unit and integration tests of the crate
check:
	$(CARGO) test --release --locked

# The kernel command against ideal-switch ngspice transients, with the tables printed
kernel-proof:
	$(CARGO) test --release --locked --test kernel proof -- --nocapture --test-threads=1

# gm/ID and on-resistance tables from ngspice sweeps, with their plots
tables: build
	TIMEFORMAT='tables: CPU time %U s user and %S s system, %R s wall'; \
	time ./target/release/algorn tables --out $(TABLES_OUT) $(TABLES_FLAGS)

# Every view of every cell drawn so far
views: build
	./target/release/algorn emit --spec $(SPEC) --spice --gds $(VIEWS)

# The whole sign-off; its last line is the verdict
signoff: views
	signoff run signoff/iq_slice.toml

clean:
	rm -rf build out
