// Spec reading and refusal

use std::path::{Path, PathBuf};

use algorn::spec::{Spec, SpecError, SwitchSize};

fn manifest_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// Refusal cases in tests/cases, each with its expected message on the first line.
pub fn refusal_cases() -> Vec<(PathBuf, String)> {
    let mut cases: Vec<(PathBuf, String)> = std::fs::read_dir(manifest_path("tests/cases"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| {
            let name = path.file_name().unwrap().to_string_lossy();
            name.starts_with("spec_") && name.ends_with(".toml")
        })
        .map(|path| {
            let text = std::fs::read_to_string(&path).unwrap();
            let expected = text
                .lines()
                .next()
                .and_then(|line| line.strip_prefix("# expect: "))
                .unwrap_or_else(|| panic!("{} has no '# expect:' line", path.display()))
                .to_string();
            (path, expected)
        })
        .collect();
    cases.sort();
    cases
}

#[test]
fn slice_spec_reads() {
    let spec = Spec::load(&manifest_path("specs/if_slice.toml")).unwrap();
    assert_eq!(
        spec.mixer,
        SwitchSize {
            finger_width_nm: 7000,
            length_nm: 150,
            fingers: 18,
        }
    );
}

#[test]
fn refused_specs_name_the_field() {
    let cases = refusal_cases();
    assert!(
        cases.len() >= 10,
        "only {} refusal cases found",
        cases.len()
    );

    for (path, expected) in cases {
        let relative = path.strip_prefix(env!("CARGO_MANIFEST_DIR")).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let error = Spec::parse(&text, relative).expect_err(&relative.display().to_string());
        let message = error.to_string();
        println!("{message}");

        assert!(matches!(error, SpecError::Refused { .. }), "{message}");
        let prefix = format!("{}: ", relative.display());
        assert!(message.starts_with(&prefix), "{message}");
        assert!(
            message.contains(&expected),
            "{message}\n  lacks: {expected}"
        );
    }
}

#[test]
fn missing_spec_is_a_read_failure() {
    let error = Spec::load(&manifest_path("tests/cases/no_such_spec.toml")).unwrap_err();
    assert!(matches!(error, SpecError::Read { .. }), "{error}");
    assert!(error.to_string().contains("no_such_spec.toml"), "{error}");
}
