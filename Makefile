# algorn

SHELL := /bin/bash
CARGO ?= cargo
VIEWS := build/views
SPEC := specs/if_slice.toml
TABLES_OUT ?= tables
TABLES_FLAGS ?= --plot doc

.PHONY: all build check kernel-proof refusals tables study study-emitted size views verify faulted-margin faulted-gain fault-comp-cap bench-figures bench-cpu loop-gain-parasitics loop-gain-parasitics-fault test-loop-gain-parasitics signoff clean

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
	./target/release/algorn emit --spice --gds --lef $(VIEWS)

# The sizer's gm, unity-gain and bandwidth predictions against ngspice on
# the emitted schematics
verify: views
	./target/release/algorn verify $(VIEWS)

# The amplifier benches at every corner on the schematics, beside the
# sizer's predictions, with the CPU time of one run of each
bench-figures: views
	tools/bench_figures.sh
	$(CARGO) run --release --locked --example bench_table -- $(VIEWS)/sizing.toml \
	    build/bench_figures/figures.txt build/bench_figures/samples.csv \
	    build/bench_figures/cpu.txt > doc/amplifier_benches.inc

# loop_gain at ff_cold on a copy of the sizing with both halves of Cc cut to
# a quarter: 5.9 um plates hold 0.248 of the 12 um plates' capacitance at tt
QUARTER_CC := build/quarter_cc
faulted-margin: views
	mkdir -p $(QUARTER_CC)
	awk '/^name = "xcc[pn]"$$/ { cc = 1 } /^$$/ { cc = 0 } \
	    cc && /^(width|length) = / { sub(/"[^"]*"/, "\"5.9um\"") } { print }' \
	    $(VIEWS)/sizing.toml > $(QUARTER_CC)/sizing.toml
	diff $(VIEWS)/sizing.toml $(QUARTER_CC)/sizing.toml | grep -c '^>' | grep -qx 4
	./target/release/algorn emit --sizing $(QUARTER_CC)/sizing.toml --spice $(QUARTER_CC)
	grep -c 'cap_mim_m3_1 w=5.9 l=5.9 ' $(QUARTER_CC)/spice/if_ota.spice | grep -qx 2
	@# The rows are meant to miss here, so the figures are checked instead
	signoff sim signoff/iq_slice.toml loop_gain --schematic --corner ff_cold \
	    -D views=$(QUARTER_CC) --out build/signoff/quarter_cc || true
	grep -E '^(pm_deg|cm_pm_deg|crossover_mhz) = ' \
	    build/signoff/quarter_cc/spec/loop_gain/ff_cold/run.log | grep -c . | grep -qx 3

# The sign-off fault comp_cap_quarter on a copy of the sources and the
# built crate: the emitted and the extracted if_ota must carry both cut
# plates while the sizing still holds the judged 12 um
FAULT_COPY := build/fault_comp_cap_quarter
fault-comp-cap:
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)
	git ls-files | tar -cf - -T - | tar -xf - -C $(FAULT_COPY)
	cp -a target $(FAULT_COPY)/
	cd $(FAULT_COPY) && patch -p1 < tests/faults/comp_cap_quarter.patch
	TIMEFORMAT='fault-comp-cap: rebuild and views took %U s user and %S s system, %R s wall'; \
	time $(MAKE) -C $(FAULT_COPY) views > $(FAULT_COPY)/views.log 2>&1
	grep -c 'cap_mim_m3_1 w=5.9 l=5.9 ' $(FAULT_COPY)/$(VIEWS)/spice/if_ota.spice | grep -qx 2
	grep -c 'cap_mim_m3_1 w=12 l=12 ' $(FAULT_COPY)/$(VIEWS)/spice/if_ota.spice | grep -qx 0
	awk '/^name = "xcc[pn]"$$/ { cc = 1 } /^$$/ { cc = 0 } cc && /^(width|length) = "12um"$$/' \
	    $(FAULT_COPY)/$(VIEWS)/sizing.toml | grep -c . | grep -qx 4
	@# The layout must carry the cut too, and still match its schematic
	cd $(FAULT_COPY) && signoff extract signoff/iq_slice.toml if_ota > extract.out 2>&1
	grep -cE '^X[0-9]+ (zp out_p|zn out_n) sky130_fd_pr__cap_mim_m3_1 l=5.9 w=5.9$$' \
	    $(FAULT_COPY)/build/extracted/if_ota.spice | grep -qx 2
	@echo "fault-comp-cap: if_ota's schematic and extracted layout have both Miller plates at 5.9 um, the sizing holds 12 um"

# amp_gain at every corner on a copy of the sizing with one Rf unit of
# if_feedback drawn at RF_FACTOR times its length, twice unless set, xrfn1
# unless RF_UNIT names another
RF_UNIT ?= xrfn1
RF_FACTOR ?= 2
SCALED_RF := build/scaled_$(RF_UNIT)_$(RF_FACTOR)
faulted-gain: views
	rm -rf $(SCALED_RF) build/signoff/scaled_$(RF_UNIT)_$(RF_FACTOR)
	mkdir -p $(SCALED_RF)
	awk -v factor=$(RF_FACTOR) '/^name = "$(RF_UNIT)"$$/ { rf = 1 } /^$$/ { rf = 0 } \
	    rf && /^length = "[0-9.]+um"$$/ { match($$0, /[0-9.]+/); \
	        sub(/[0-9.]+/, sprintf("%g", factor * substr($$0, RSTART, RLENGTH))) } { print }' \
	    $(VIEWS)/sizing.toml > $(SCALED_RF)/sizing.toml
	diff $(VIEWS)/sizing.toml $(SCALED_RF)/sizing.toml | grep -c '^> length = ' | grep -qx 1
	diff $(VIEWS)/sizing.toml $(SCALED_RF)/sizing.toml | grep -c '^[<>]' | grep -qx 2
	./target/release/algorn emit --sizing $(SCALED_RF)/sizing.toml --spice $(SCALED_RF)
	diff $(VIEWS)/spice/if_feedback.spice $(SCALED_RF)/spice/if_feedback.spice | grep -c '^> $(RF_UNIT) ' | grep -qx 1
	@# The row is meant to miss here, so the figures are checked instead
	signoff sim signoff/iq_slice.toml amp_gain --schematic \
	    -D views=$(SCALED_RF) --out build/signoff/scaled_$(RF_UNIT)_$(RF_FACTOR) || true
	for corner in tt ss_hot ff_cold; do \
	    log=build/signoff/scaled_$(RF_UNIT)_$(RF_FACTOR)/spec/amp_gain/$$corner/run.log; \
	    grep -E '^(amp_gain_db|gain_error_db) = ' $$log | grep -c . | grep -qx 2 || exit 1; \
	    echo "faulted-gain: $(RF_UNIT) at $(RF_FACTOR) times its length at $$corner" $$(grep -E '^(amp_gain_db|gain_error_db) = ' $$log); \
	done

# One run of each bench at each corner of the last sign-off, three samples
# of a Monte Carlo bench, timed again one at a time
bench-cpu:
	tools/bench_cpu.sh

# loop_gain on copies of the extracted cells with one group of parasitics
# added or taken away at a time, and with gate resistors on the pair, the
# drivers and the tails as drawn
loop-gain-parasitics: views
	tools/loop_gain_parasitics.sh

# The same on the views of the fault comp_cap_quarter, at tt and ff_cold
loop-gain-parasitics-fault: fault-comp-cap
	LOOP_GAIN_VIEWS=$(FAULT_COPY)/$(VIEWS) LOOP_GAIN_OUT=build/loop_gain_parasitics_fault \
	    LOOP_GAIN_CORNERS="tt ff_cold" tools/loop_gain_parasitics.sh

test-loop-gain-parasitics:
	tools/test_loop_gain_parasitics.sh

# The whole sign-off; its last line is the verdict
signoff: views
	signoff run signoff/iq_slice.toml

clean:
	rm -rf build out
