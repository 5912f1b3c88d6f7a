// Bench decks on schematic fixtures

mod common;

use algorn::ngspice::Figures;
use algorn::sizing::Sizing;
use algorn::tables::RonTable;
use algorn::units::Volt;
use common::{models, root, run_deck};

/// Run a bench deck at tt on a mixer netlist and return the figures it prints.
///
/// The deck gets the models, supply and temperature that sign-off would give
/// it, and a predicted switch on-resistance of 1 ohm at every corner.
fn run_bench(bench: &str, mixer: &str) -> Result<Figures, String> {
    run_bench_predicted(bench, mixer, 1.0)
}

fn run_bench_predicted(bench: &str, mixer: &str, predicted: f64) -> Result<Figures, String> {
    let body = std::fs::read_to_string(root().join("benches").join(bench))
        .map_err(|error| format!("{bench}: {error}"))?;
    let (title, rest) = body.split_once('\n').ok_or("bench has no title line")?;
    let deck = format!(
        "{title}\n.lib {} tt\n.temp 27\n.param vdd=1.8\n\
         .param ron_predicted_tt={predicted} ron_predicted_ss_hot=0 ron_predicted_ff_cold=0\n\
         .include {}\n{rest}",
        models().display(),
        root().join("tests/cases").join(mixer).display()
    );

    println!("running {bench} on {mixer}");
    let name = format!(
        "bench-{}-{}",
        bench.trim_end_matches(".sp"),
        mixer.trim_end_matches(".spice")
    );
    run_deck(&name, &deck).map_err(|error| format!("{bench} on {mixer}: {error}"))
}

fn figure(figures: &Figures, name: &str) -> f64 {
    figures
        .get(name)
        .unwrap_or_else(|error| panic!("{error}: {figures:?}"))
}

fn check_weak_switch(mixer: &str, weak: &str) {
    let figures = run_bench("switch.sp", mixer).unwrap();
    let largest = figure(&figures, "ron_ohm");
    let least = figure(&figures, "ron_least_ohm");

    // The half-width switch has twice the resistance of the others
    assert_eq!(largest, figure(&figures, &format!("ron_{weak}_ohm")));
    assert!(
        (largest / least - 2.0).abs() < 0.02,
        "largest {largest}, least {least}"
    );

    // Spread from one switch at 2R among seven at R
    let mean = (7.0 * least + largest) / 8.0;
    let spread = 100.0 * (largest - least) / mean;
    assert!((figure(&figures, "ron_spread_pct") - spread).abs() < 0.5);
}

#[test]
fn switch_bench_finds_a_weak_first_switch() {
    check_weak_switch("iq_mixer_weak_p0.spice", "p0");
}

#[test]
fn switch_bench_finds_a_weak_last_switch() {
    check_weak_switch("iq_mixer_weak_n270.spice", "n270");
}

#[test]
fn switch_bench_matches_the_plan_figure_and_the_table() {
    // 9.1 ohm for 100 um at tt with the source at 0.25 V, scaled to the
    // golden mixer's switch
    let sizing = Sizing::load(&root().join("tests/cases/sizing.toml")).unwrap();
    let width_um = sizing.switch().unwrap().total_width_nm() as f64 / 1e3;
    let plan = 9.1 * 100.0 / width_um;
    let table = RonTable::load(&root().join("tables/ron_nfet_01v8_w7_tt.csv")).unwrap();
    let from_table = table.at(Volt(0.25)).unwrap().0 * 7.0 / width_um;

    let figures = run_bench("switch.sp", "iq_mixer.spice").unwrap();
    let measured = figure(&figures, "ron_ohm");
    println!(
        "on-resistance {measured:.3} ohm against {plan:.3} ohm in the plan \
         and {from_table:.3} ohm from the table"
    );
    assert!(
        (measured / plan - 1.0).abs() < 0.05,
        "measured {measured} ohm, plan {plan} ohm"
    );
    assert!(
        (measured / from_table - 1.0).abs() < 0.02,
        "measured {measured} ohm, table {from_table} ohm"
    );
    assert!(figure(&figures, "ron_spread_pct") < 0.01);
}

#[test]
fn switch_bench_compares_the_largest_switch_with_the_prediction() {
    // The weak switch reads 2R; a prediction 10 % under it and one 10 %
    // over it give errors of +11.1 % and -9.1 %, and the row takes the size
    let weak = figure(
        &run_bench("switch.sp", "iq_mixer_weak_p0.spice").unwrap(),
        "ron_ohm",
    );
    for (scale, signed) in [(0.9, 100.0 / 9.0), (1.1, -100.0 / 11.0)] {
        let figures =
            run_bench_predicted("switch.sp", "iq_mixer_weak_p0.spice", weak * scale).unwrap();
        let error = figure(&figures, "ron_sizing_signed_pct");
        println!("prediction {scale} of {weak:.3} ohm: error {error:.3} %");
        assert!((error - signed).abs() < 0.01, "{error} against {signed}");
        assert_eq!(figure(&figures, "ron_sizing_error_pct"), error.abs());
        assert!((figure(&figures, "ron_predicted_ohm") - weak * scale).abs() < 1e-9);
    }
}

#[test]
fn switch_bench_refuses_an_open_switch() {
    // A missing switch must never read as a small resistance
    match run_bench("switch.sp", "iq_mixer_open_p90.spice") {
        Err(message) => println!(
            "refused as expected: {}",
            message.lines().next().unwrap_or("")
        ),
        Ok(figures) => {
            let largest = figures.get("ron_ohm").unwrap_or(f64::INFINITY);
            assert!(largest > 1e3, "open switch read as {largest} ohm");
        }
    }
}

#[test]
fn mixer_bench_loss_matches_sinc_of_the_duty() {
    // Each LO pulse is T/4 - 50 ps wide at half swing, so the duty is 0.24
    let duty: f64 = 0.24;
    let angle = std::f64::consts::PI * duty;
    let expected = -20.0 * (angle.sin() / angle).log10();
    let figures = run_bench("mixer.sp", "iq_mixer.spice").unwrap();
    let measured = figure(&figures, "loss_db");
    println!("loss {measured:.3} dB against {expected:.3} dB");
    assert!(
        (measured - expected).abs() < 0.1,
        "measured {measured} dB, expected {expected} dB"
    );
}
