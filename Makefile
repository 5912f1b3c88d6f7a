# algorn

CARGO ?= cargo
VIEWS := build/views
SPEC := specs/if_slice.toml

.PHONY: all build check kernel-proof views signoff clean

all: signoff

build:
	$(CARGO) build --release --locked

# Unit and integration tests of the crate
check:
	$(CARGO) test --release --locked

# The kernel command against ideal-switch ngspice transients, with the tables printed
kernel-proof:
	$(CARGO) test --release --locked --test kernel proof -- --nocapture --test-threads=1

# Every view of every cell drawn so far
views: build
	./target/release/algorn emit --spec $(SPEC) --spice --gds $(VIEWS)

# The whole sign-off; its last line is the verdict
signoff: views
	signoff run signoff/iq_slice.toml

clean:
	rm -rf build out
