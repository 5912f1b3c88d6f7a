// Spec reading and refusal

mod common;

use std::path::Path;

use algorn::spec::{Class, Spec, SpecError, ROWS};
use common::{cases, root, splice};

fn slice_spec() -> String {
    std::fs::read_to_string(root().join("specs/if_slice.toml")).unwrap()
}

#[test]
fn slice_spec_reads() {
    let spec = Spec::load(&root().join("specs/if_slice.toml")).unwrap();
    println!(
        "{} rows: {}",
        spec.rows.len(),
        spec.rows
            .iter()
            .map(|row| row.name())
            .collect::<Vec<_>>()
            .join(", ")
    );
    for kind in ROWS.iter().filter(|kind| kind.class == Class::Binding) {
        assert!(spec.row(kind.name).is_some(), "{} is missing", kind.name);
    }
    assert_eq!(spec.slice.duty, 0.25);
    assert_eq!(spec.budget.amplifier_fingers, 60);
}

/// Every row of the spec has the bounds and stretch flag of the row of the
/// same name in the limits files, in the unit that they give.
#[test]
fn rows_match_the_limits_files() {
    let spec = Spec::load(&root().join("specs/if_slice.toml")).unwrap();
    let mut limits = Vec::new();
    for file in ["signoff/iq_slice.limits.toml", "signoff/iq_slice.toml"] {
        let text = std::fs::read_to_string(root().join(file)).unwrap();
        let table: toml::Table = text.parse().unwrap();
        for row in table["spec"].as_array().unwrap() {
            limits.push(row.as_table().unwrap().clone());
        }
    }
    for row in &spec.rows {
        let limit = limits
            .iter()
            .find(|limit| limit["name"].as_str() == Some(row.name()))
            .unwrap_or_else(|| panic!("{} is in no limits file", row.name()));
        let bound = |key: &str| {
            limit.get(key).map(|value| {
                value
                    .as_float()
                    .or(value.as_integer().map(|n| n as f64))
                    .unwrap()
            })
        };
        let stretch = limit
            .get("stretch")
            .and_then(|value| value.as_bool())
            .unwrap_or(false);
        println!(
            "{}: spec {:?} to {:?}, limits {:?} to {:?} {}",
            row.name(),
            row.min,
            row.max,
            bound("min"),
            bound("max"),
            limit["unit"]
        );
        assert_eq!(
            limit["unit"].as_str(),
            Some(row.kind.unit.symbol()),
            "{}",
            row.name()
        );
        for (ours, theirs) in [(row.min, bound("min")), (row.max, bound("max"))] {
            match (ours, theirs) {
                (Some(ours), Some(theirs)) => {
                    assert!((ours - theirs).abs() < 1e-9, "{}", row.name())
                }
                (None, None) => {}
                _ => panic!("{}: bounds differ", row.name()),
            }
        }
        assert_eq!(row.stretch, stretch, "{}", row.name());
    }
}

#[test]
fn refused_specs_name_the_field() {
    let base = slice_spec();
    let cases = cases("spec_");
    assert!(cases.len() >= 10, "only {} spec cases", cases.len());
    for (name, case, expected) in cases {
        let path = Path::new("tests/cases").join(&name);
        let error =
            Spec::parse(&splice(&base, &case), &path).expect_err(&format!("{name} was accepted"));
        let message = error.to_string();
        println!("{name}: {message}");
        assert!(matches!(error, SpecError::Refused { .. }), "{message}");
        assert!(
            message.starts_with(&format!("{}: ", path.display())),
            "{message}"
        );
        assert!(
            message.contains(&expected),
            "{message}\n  lacks: {expected}"
        );
    }
}

#[test]
fn duty_is_taken_at_the_edge() {
    // A duty of 0.0001 is inside (0, 0.25] but leaves no pulse after the
    // 50 ps edge at 300 MHz, which needs a duty above 0.015
    let base = slice_spec();
    for (duty, refused_by) in [
        ("0.25", None),
        ("0.2501", Some("slice.duty")),
        ("0.016", None),
        ("0.0001", Some("slice.lo_edge")),
        ("0", Some("slice.duty")),
    ] {
        let text = base.replace("duty = 0.25", &format!("duty = {duty}"));
        let result = Spec::parse(&text, Path::new("duty.toml"));
        println!(
            "duty {duty}: {:?}",
            result.as_ref().err().map(|error| error.to_string())
        );
        match (result, refused_by) {
            (Ok(_), None) => {}
            (Err(error), Some(field)) => assert!(
                error
                    .to_string()
                    .starts_with(&format!("duty.toml: {field}: ")),
                "duty {duty}: {error}"
            ),
            (result, _) => panic!("duty {duty}: {:?}", result.err().map(|e| e.to_string())),
        }
    }
}

#[test]
fn phase_margin_target_stays_under_ninety() {
    let base = slice_spec();
    for (margin, accepted) in [("89.99deg", true), ("90deg", false)] {
        let text = base.replace(
            "phase_margin = \"62deg\"",
            &format!("phase_margin = \"{margin}\""),
        );
        let result = Spec::parse(&text, Path::new("margin.toml"));
        assert_eq!(result.is_ok(), accepted, "margin {margin}");
    }
}

#[test]
fn missing_spec_is_a_read_failure() {
    let error = Spec::load(&root().join("tests/cases/no_such_spec.toml")).unwrap_err();
    assert!(matches!(error, SpecError::Read { .. }), "{error}");
    assert!(error.to_string().contains("no_such_spec.toml"), "{error}");
}

#[test]
fn splice_replaces_adds_and_drops_sections() {
    let base = "top = 1\n[a]\nx = 1\n[b]\ny = 2\n";
    let case = "# expect: nothing\n# without: [b]\n[a]\nx = 3\n[c]\nz = 4\n";
    assert_eq!(splice(base, case), "top = 1\n[a]\nx = 3\n[c]\nz = 4\n");
}
