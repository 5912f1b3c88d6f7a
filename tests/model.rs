// The amplifier model's device terms against the kit

mod common;

use algorn::amplifier::loops::nfet_body_shift;
use algorn::ngspice::{Figures, SimError};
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

const WIDE_FINGERS: [&str; 12] = [
    "7", "14", "21", "28", "31_5", "35", "37_75", "42", "49", "56", "59_02", "63",
];
const NARROW_FINGERS: [&str; 5] = ["7", "14", "21", "28", "35"];
const GROUPS: [(&str, &[&str]); 3] = [
    ("input", &WIDE_FINGERS),
    ("driver", &WIDE_FINGERS),
    ("load", &NARROW_FINGERS),
];

/// Density of each finger over the 7 um finger's, by group, and the
/// mirror's tail and source ratios beside the same ratios of the densities.
fn densities(figures: &Figures) -> Result<Vec<(String, Vec<f64>)>, SimError> {
    let mut rows = Vec::new();
    for (group, labels) in GROUPS {
        let mut ratios = Vec::new();
        for label in labels {
            let width = figures.get(&format!("{group}_w{label}_width_um"))?;
            let drawn: f64 = label.replace('_', ".").parse().unwrap();
            assert!(
                (width - drawn).abs() < 1e-6,
                "{group} finger {label} reads back {width} um"
            );
            ratios.push(figures.get(&format!("{group}_w{label}_to_7um"))?);
        }
        rows.push((group.to_string(), ratios));
    }
    let input = |label: &str| {
        let index = WIDE_FINGERS.iter().position(|wide| *wide == label).unwrap();
        rows[0].1[index]
    };
    let (at_21, at_31_5, at_63) = (input("21"), input("31_5"), input("63"));
    rows.push((
        "mirror".to_string(),
        vec![
            figures.get("mirror_tail_63_to_21")?,
            at_63 / at_21,
            figures.get("mirror_source_31_5_to_21")?,
            at_31_5 / at_21,
        ],
    ));
    Ok(rows)
}

/// Wide fingers against the 7 um finger at every corner. The mirror's own
/// ratio of two 63 um tails to six 21 um ones must agree with the density
/// ratio at the table's VGS to 0.2 %, which a swapped sense or a factor of
/// 2 in the drift would break.
#[test]
fn finger_width_density_at_every_corner() {
    let deck = std::fs::read_to_string(root().join("tests/cases/finger_width.sp")).unwrap();
    let (title, body) = deck.split_once('\n').unwrap();
    for (corner, process, temp, index) in [
        ("tt", "tt", 27, 0),
        ("ss_hot", "ss", 125, 1),
        ("ff_cold", "ff", -40, 2),
    ] {
        let text = format!(
            "{title}\n.lib \"{}\" {process}\n.temp {temp}\n.param corner={index}\n{body}",
            models().display()
        );
        let figures = run_deck("finger-width", &text).unwrap();
        let rows = densities(&figures).unwrap();

        // Print each group's drift, which must stay within 15 %
        for ((group, ratios), (_, labels)) in rows.iter().zip(GROUPS) {
            let line: Vec<String> = labels
                .iter()
                .zip(ratios)
                .map(|(label, ratio)| format!("{} {ratio:.3}", label.replace('_', ".")))
                .collect();
            println!("{corner} {group} over 7 um: {}", line.join(", "));
            assert_eq!(ratios[0], 1.0, "{corner} {group}");
            for ratio in ratios {
                assert!((0.85..1.15).contains(ratio), "{corner} {group}: {ratio}");
            }
        }

        // Check the mirror against the densities
        let mirror = &rows[3].1;
        println!(
            "{corner} mirror: 2 x 63 over 6 x 21 um {:.4} (densities {:.4}), 2 x 31.5 over 3 x 21 um {:.4} (densities {:.4})",
            mirror[0], mirror[1], mirror[2], mirror[3]
        );
        assert!((mirror[0] - mirror[1]).abs() < 0.002, "{corner} tails");
        assert!((mirror[2] - mirror[3]).abs() < 0.002, "{corner} sources");
        assert!(mirror[0] < mirror[2] && mirror[2] < 1.0, "{corner}");
    }
}

#[test]
fn finger_width_figures_missing_fail() {
    let mut text = String::new();
    for (group, labels) in GROUPS {
        for label in labels {
            let width = label.replace('_', ".");
            text.push_str(&format!("{group}_w{label}_width_um = {width}\n"));
            text.push_str(&format!("{group}_w{label}_to_7um = 1\n"));
        }
    }
    text.push_str("mirror_tail_63_to_21 = 0.98\nmirror_source_31_5_to_21 = 0.99\n");
    assert!(densities(&Figures::parse(&text).unwrap()).is_ok());

    // Drop one line at a time
    for dropped in [
        "input_w63_to_7um",
        "driver_w59_02_width_um",
        "mirror_tail_63_to_21",
    ] {
        let kept: String = text
            .lines()
            .filter(|line| !line.starts_with(&format!("{dropped} ")))
            .map(|line| format!("{line}\n"))
            .collect();
        let result = densities(&Figures::parse(&kept).unwrap());
        println!("without {dropped}: {result:?}");
        assert!(matches!(result, Err(SimError::Missing { .. })), "{dropped}");
    }
    assert!(Figures::parse("input_w63_to_7um = 0.94.1\n").is_err());
}
