// The amplifier model's device terms against the kit

mod common;

use algorn::amplifier::loops::nfet_body_shift;
use common::{models, root, run_deck};

/// The body-effect fit of the model holds within 4 mV at every corner, and
/// a corner that prints no threshold fails.
#[test]
fn body_effect_fit_holds_at_every_corner() {
    let deck = std::fs::read_to_string(root().join("tests/cases/body_effect.sp")).unwrap();
    let (title, body) = deck.split_once('\n').unwrap();
    for (process, temp) in [("tt", 27), ("ss", 125), ("ff", -40)] {
        let text = format!(
            "{title}\n.lib \"{}\" {process}\n.temp {temp}\n{body}",
            models().display()
        );
        let figures = run_deck("body-effect", &text).unwrap();
        let base = figures.get("vth_0").unwrap();
        for step in 1..=4 {
            let vsb = 0.1 * f64::from(step);
            let rise = figures.get(&format!("vth_{step}")).unwrap() - base;
            let fitted = nfet_body_shift(vsb);
            println!(
                "{process} {temp} C: VSB {vsb:.1} V raises VTH by {:.1} mV, the fit by {:.1} mV",
                1e3 * rise,
                1e3 * fitted
            );
            assert!((rise - fitted).abs() < 4e-3, "{process} at {vsb} V");
        }
    }
}

#[test]
fn body_shift_is_zero_with_the_source_at_the_body() {
    assert_eq!(nfet_body_shift(0.0), 0.0);
    assert_eq!(nfet_body_shift(-0.1), 0.0);
    assert!(nfet_body_shift(0.3) > nfet_body_shift(0.2));
}
