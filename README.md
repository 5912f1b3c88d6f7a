# algorn

algorn sizes, draws and signs off the baseband of a mixer-first receiver on
SKY130 (1.8 V devices, `cap_mim_m3_1`, `res_high_po`). The first release is the
I/Q slice: a 4-phase 25 % passive mixer, four MiM baseband capacitors and two
fully differential IF amplifiers, laid out whole and signed off after
extraction. The design follows Switched-RC Beamforming Receivers in Advanced
CMOS, sections 3.1 and 3.2.1.

Today the mixer switch cell `iq_mixer` is built and runs through sign-off, and
the kernel command is built and proven against ngspice. Every other cell,
bench and command of the release stands as a row in `signoff/pending`.

## Commands

| what | command |
| --- | --- |
| main job: emit every view and run the whole sign-off | `make signoff` |
| tests that `.ci/run` calls | `make check` |
| the kernel proof alone, with its tables | `make kernel-proof` |

`.ci/run` installs what is missing, runs `make check`, then `make signoff`,
prints the pending list and its own total CPU time.

The command line of the tool itself:

    algorn kernel --rs 50 --ron 5 --duty 0.25 --c 65p [--flo 200M] [--kind di|se]
    algorn emit [--spec specs/if_slice.toml] --spice --gds DIR

`kernel` prints the pole, region, loss and noise factor of one switched-RC
kernel (doc/kernel.rst). `emit` writes `DIR/spice/iq_mixer.spice` and
`DIR/gds/iq_mixer.gds`. A wrong or garbled value in the spec or on the command
line is refused with a message naming the field or argument, and nothing is
written. `--lef` is refused, because the LEF writer is not built yet. The
commands `size` and `verify` are not built yet.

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
| `cm_loop_margin` | `loop_gain.cm_pm_deg` | at least 45 deg |
| `cm_step_overshoot` | `cm_step.overshoot_pct` | at most 20 % |
| `switch_ron_sizing` | `switch.ron_sizing_error_pct`, at tt | at most 10 % |
| `startup` | `startup.out_cm_error_mv` | at most 30 mV |

## Tools

| tool | use |
| --- | --- |
| `signoff` | DRC (KLayout deck and Magic), LVS (Magic and Netgen), RC extraction and every bench |
| ngspice, Magic, Netgen, KLayout | run by `signoff`; ngspice also by `cargo test` for the kernel proof and the bench tests |
| Rust (cargo) | the crate; `.ci/run` finds the toolchain in `/root/.rustup` |
| sky130A under `$PDK_ROOT` | models, layers and rules |

The layout is drawn in Rust through the `gds21` crate, version 3.0.0-pre.2,
which is the version crates.io serves. No generator has needed the Magic Tcl
fallback so far.

## Layout

| folder | contents |
| --- | --- |
| `src/` | the crate: units, spec, kernel, netlists, SPICE emitter, layout generators, ngspice runs |
| `specs/if_slice.toml` | sizing inputs (the switch width is fixed here until the sizer exists) |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and cell notes |
| `tests/cases/` | golden views, refused inputs and the kernel proof decks written by the project |
