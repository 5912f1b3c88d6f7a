# algorn

SHELL := /bin/bash
CARGO ?= cargo
VIEWS := build/views
SPEC := specs/if_slice.toml
TABLES_OUT ?= tables
TABLES_FLAGS ?= --plot doc

.PHONY: all build check kernel-proof refusals tables study study-emitted size views verify signoff clean

all: signoff

build:
	$(CARGO) build --release --locked

# Unit and integration tests of the crate
check:
	$(CARGO) test --release --locked

# The kernel command against ideal-switch ngspice transients, with the tables printed
kernel-proof:
	$(CARGO) test --release --locked --test kernel proof -- --nocapture --test-threads=1

# The refusal cases of the sizer, one line each with its outcome
refusals:
	$(CARGO) test --release --locked --test refusal cases_are_refused -- --nocapture --test-threads=1

# gm/ID and on-resistance tables from ngspice sweeps, with their plots
tables: build
	TIMEFORMAT='tables: CPU time %U s user and %S s system, %R s wall'; \
	time ./target/release/algorn tables --out $(TABLES_OUT) $(TABLES_FLAGS)

# Both candidates of the amplifier study at every corner, noise at tt only,
# and the table of predicted against simulated figures
STUDY_LOOPS := inverting series
STUDY_BENCHES := op closed_loop loop_gain tones cm_step start_from_vdd
study:
	ngspice -b study/amplifier/probe_check.sp | grep -E '^[a-z_]+ = '
	for loop in $(STUDY_LOOPS); do \
	    for bench in $(STUDY_BENCHES); do \
	        signoff sim study/amplifier/$$loop.toml $$bench --schematic || exit 1; \
	    done; \
	    signoff sim study/amplifier/$$loop.toml static_noise --schematic --corner tt || exit 1; \
	done
	mkdir -p build/study
	for loop in $(STUDY_LOOPS); do \
	    for bench in $(STUDY_BENCHES) static_noise; do \
	        for log in build/signoff/$$loop.sim.$$bench/spec/$$bench/*/run.log; do \
	            corner=$$(basename $$(dirname $$log)); \
	            grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$$' $$log | sed -e 's/ = / /' -e "s|^|$$loop $$bench $$corner |"; \
	        done; \
	    done; \
	done > build/study/figures.txt
	@echo "study: $$(wc -l < build/study/figures.txt) figures in build/study/figures.txt"
	$(CARGO) run --release --locked --example amplifier_study > build/study/predicted.txt
	$(CARGO) run --release --locked --example amplifier_study -- build/study/figures.txt > doc/amplifier_study_figures.inc

# The study's own figures, when no run of make study has left them
build/study/figures.txt:
	$(MAKE) study

# The series loop's decks on the emitted cells at the sizing's vcm and
# baseband capacitor, beside the study's own figures
study-emitted: views build/study/figures.txt
	study/amplifier/emitted.sh
	$(CARGO) run --release --locked --example amplifier_study -- --emitted \
	    build/study/figures.txt build/study_emitted/figures.txt build/study_emitted/cpu.txt \
	    > doc/amplifier_study_emitted.inc

# The sizing alone, with its table and predictions
size: build
	./target/release/algorn size --spec $(SPEC) --out $(VIEWS)

# The sizing, then every view of every cell drawn so far
views: build
	./target/release/algorn size --spec $(SPEC) --out $(VIEWS)
	./target/release/algorn emit --spice --gds $(VIEWS)

# The sizer's gm, unity-gain and bandwidth predictions against ngspice on
# the emitted schematics
verify: views
	./target/release/algorn verify $(VIEWS)

# The whole sign-off; its last line is the verdict
signoff: views
	signoff run signoff/iq_slice.toml

clean:
	rm -rf build out
