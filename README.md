# algorn

algorn sizes, draws and signs off the baseband of a mixer-first receiver on
SKY130 (1.8 V devices, `cap_mim_m3_1`, `res_high_po`). The first release is the
I/Q slice: a 4-phase 25 % passive mixer, four MiM baseband capacitors and two
fully differential IF amplifiers, laid out whole and signed off after
extraction. The design follows Switched-RC Beamforming Receivers in Advanced
CMOS, sections 3.1 and 3.2.1.

Today the sizer sizes the whole slice from `specs/if_slice.toml`: the mixer
switches, the baseband capacitors and the series-feedback IF amplifier that the
amplifier study (doc/amplifier_study.rst) chose, with a predicted figure for
every row at every corner (doc/sizer.rst). Five cells are drawn from that
sizing and pass DRC, LVS, extraction and the LEF check of sign-off: the mixer
switches `iq_mixer` (doc/iq_mixer.rst), the baseband capacitor `bb_cap`
(doc/bb_cap.rst), the feedback network `if_feedback` (doc/if_feedback.rst),
the OTA `if_ota` (doc/if_ota.rst) and the common-mode cell `if_cmfb`
(doc/if_cmfb.rst). The schematics of the amplifier `if_amp` and of the slice
`iq_slice` are emitted from it too, and `algorn verify` holds the sizer's
gm, unity-gain and bandwidth predictions to ngspice on the emitted
schematics (doc/amplifier_cells.rst). The loop-gain bench meets its rows
after extraction at every corner (doc/loop_gain.rst), and the common-mode, vcm-step, start-up
and closed-loop gain benches meet theirs on the schematics, which they hold
until `if_amp` and `iq_slice` are drawn (doc/amplifier_benches.rst). The kernel
command is built and proven against ngspice, and the gm/ID tables that the
sizer reads are committed with the command that makes them. Every other cell,
bench and command of the release stands as a row in `signoff/pending`.

## Commands

| what | command |
| --- | --- |
| main job: emit every view and run the whole sign-off | `make signoff` |
| tests that `.ci/run` calls | `make check` |
| size the slice into `build/views` and print the sizing table | `make size` |
| the kernel proof alone, with its tables | `make kernel-proof` |
| the sizer's refusal cases alone, one line each with its outcome | `make refusals` |
| size, emit and prove the predictions against ngspice | `make verify` |
| regenerate every gm/ID and on-resistance table and its plots | `make tables` |
| run both candidates of the amplifier study and write its table | `make study` |
| run the study's series-loop decks on the emitted cells and write the table beside the study's | `make study-emitted` |
| run the amplifier benches on the schematics at every corner, time them and write their table | `make bench-figures` |
| run `loop_gain` at ff_cold on a copy of the sizing with `Cc` cut to a quarter | `make faulted-margin` |
| run `amp_gain` at every corner on a copy of the sizing with one `Rf` unit (`xrfn1`, or `RF_UNIT`) at twice its length (or `RF_FACTOR` times) | `make faulted-gain` |
| apply the compensation fault to a copy of the sources and check its views | `make fault-comp-cap` |
| time one run of each bench at each corner of the last sign-off and print the table | `make bench-cpu` |
| rerun the extracted `loop_gain` with one group of parasitics added or taken away at a time, and with gate resistors | `make loop-gain-parasitics` |
| the same on the views of the compensation fault, at tt and ff_cold | `make loop-gain-parasitics-fault` |
| the tests of that tool | `make test-loop-gain-parasitics` |

`.ci/run` installs what is missing, runs `make check`, prints the refusal
cases with `make refusals`, runs the prediction proof with `make verify`,
regenerates the `pfet_01v8` table at tt and 0.5 um and fails if the committed
copy is stale, then runs `make signoff`, prints the pending list and its own
total CPU time.

The command line of the tool itself:

    algorn kernel --rs 50 --ron 5 --duty 0.25 --c 65p [--flo 200M] [--kind di|se]
    algorn size --spec specs/if_slice.toml [--out DIR] [--limits FILE] [--tables DIR]
    algorn emit [--sizing FILE] [--spice] [--gds] [--lef] DIR
    algorn verify [--limits FILE] [--ngspice PROGRAM] DIR
    algorn tables [--out tables] [--only NAME]... [--against DIR] [--plot DIR] [--jobs N]

`kernel` prints the pole, region, loss and noise factor of one switched-RC
kernel (doc/kernel.rst). `size` prints the sizing table and the predictions and
writes `DIR/sizing.toml` (`out` by default); a spec whose row, target or budget
the sizing cannot meet is refused with exit code 2 and its name (doc/sizer.rst).
`emit` reads `DIR/sizing.toml`, or the file `--sizing` names, and writes the
views asked for: the schematic of every cell in `DIR/spice` (`iq_mixer`,
`bb_cap`, `if_ota`, `if_cmfb`, `if_feedback`, `if_amp` and `iq_slice`), the
layout and LEF of every drawn cell in `DIR/gds` and `DIR/lef` (`iq_mixer`,
`bb_cap`, `if_ota`, `if_feedback` and `if_cmfb`), and
`DIR/spice/predicted.spice`, which carries `vcm` and the sizer's predictions
of every corner to the benches. Every drawn cell gets a GDS and a LEF abstract,
which is one `CLASS BLOCK` macro of the layout's bounding box. Its pins are the
schematic's ports, each on the metal under its label in the top cell, and the
rest of the metal from `li1` to `met5` is obstruction. A wrong
or garbled value in the spec, the sizing or on the command line is refused with
a message naming the field or argument, and so is a layout whose port has no
label or whose label lies on no metal. In every case nothing is written.
`tables` runs the device sweeps and writes the tables described in
doc/tables.rst. `verify` runs
`verify/amplifier.sp` on the views in `DIR` at every corner of the limits file
(PDK_ROOT must be set), prints each predicted figure beside its simulated
value, and exits with 1 when a judged pair is more than 20 % apart or a figure
cannot be read. It does not read a sign-off report yet.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project
needs but does not contain. `make signoff` runs
`signoff run signoff/iq_slice.toml`, whose last line is the verdict. Only
SIGNOFF PASS on that last line is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending`, which `.ci/run` prints.

`signoff/iq_slice.limits.toml` is the locked specification, copied unchanged
from the project's lock. `signoff/iq_slice.toml` adds the cells, the benches
and the project's own rows:

| row | figure | limit |
| --- | --- | --- |
| `switch_ron` | `switch.ron_ohm`, largest switch on-resistance | at most 14 ohm |
| `switch_ron_spread` | `switch.ron_spread_pct` | at most 2 % |
| `mixer_loss` (stretch) | `mixer.loss_db` | at most 1 dB |
| `cm_loop_margin` | `loop_gain.cm_pm_deg`, the lower of the network's and the error amplifier's common-mode margins | at least 45 deg |
| `input_cm_prediction` | `loop_gain.input_cm_error_mv`, OTA input common mode against the sizer's | at most 20 mV |
| `cm_step_overshoot` | `cm_step.overshoot_pct` | at most 20 % |
| `switch_ron_sizing` | `switch.ron_sizing_error_pct`, extracted against the sizer's prediction, at tt | at most 10 % |
| `startup` | `startup.out_cm_error_mv` | at most 30 mV |
| `amp_gain_prediction` | `amp_gain.gain_error_db`, closed-loop gain of `if_amp` at 1 MHz against the sizer's | at most 0.5 dB |

Each fault the specification names is a `[[fault]]` entry of
`signoff/iq_slice.toml`, which sign-off plants in a copy of the project after
every other check. `comp_cap_quarter` applies `tests/faults/comp_cap_quarter.patch`,
which cuts both Miller capacitors of `if_ota` to 5.9 um plates where the
emitters read the sizing, remakes the views and must fail `phase_margin`.

## Tools

| tool | use |
| --- | --- |
| `signoff` | DRC (KLayout deck and Magic), LVS (Magic and Netgen), RC extraction, the LEF check and every bench; `cargo test` also calls `signoff extract` for the extracted netlists of `bb_cap`, `if_feedback`, `if_ota`, `if_cmfb` and the row generator's test cell |
| ngspice, Magic, Netgen, KLayout | run by `signoff`, which also runs the amplifier study's decks for `make study` and `make study-emitted`; ngspice also by `cargo test` for the kernel proof, the bench tests, the table checks and the hand checks of `bb_cap` and `if_feedback`, and by `make tables`; every run has one thread (`set num_threads=1`) |
| Rust (cargo) | the crate; `.ci/run` finds the toolchain in `/root/.rustup` |
| sky130A under `$PDK_ROOT` | models, layers and rules |
| DejaVu Sans (Debian's `fonts-dejavu-core`) | lettering of the plots that `make tables` draws through the `plotters` crate |

The layout is drawn in Rust through the `gds21` crate, version 3.0.0-pre.2,
which is the version crates.io serves, and the LEF abstracts are written
through `lef21` of the same version. That `lef21` writes a semicolon after
the MACRO name, which its own reader refuses, so the writer takes it out. No
generator has needed the Magic Tcl fallback so far.

## Layout

| folder | contents |
| --- | --- |
| `src/` | the crate: units, spec, sizer and sizing file, amplifier model, kernel, device sweeps and table reader, netlists, SPICE and LEF emitters, ngspice runs |
| `src/layout/` | device generators (the nfet, the matched row of nfet or pfet fingers, the MiM array, the resistor row), geometry, contacts, layers and rules |
| `src/cells/` | each cell's topology with its drawing beside it |
| `specs/if_slice.toml` | the specification that `algorn size` reads: rows, slice, design targets and device budget |
| `tables/` | gm/ID and on-resistance tables, generated by `make tables` |
| `benches/` | ngspice decks that `signoff` runs |
| `verify/` | the ngspice deck of `algorn verify`, built into the binary |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, sizer notes and cell notes |
| `tools/` | the scripts of `make bench-figures` and `make bench-cpu`, and the table writer of the first |
| `tests/faults/` | the patches of sign-off's planted faults, each applied to a copy of the project |
| `tests/cases/` | the golden sizing and views, refused specs and sizings, the kernel proof decks and the finger-width and gate-delay decks, written by the project |
