// algorn emit from the command line

mod common;

use std::path::Path;
use std::process::Output;

use common::{algorn, root, Scratch};

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

// Check a refusal: the exit code, the message and an untouched output folder
fn assert_refused(output: &Output, code: i32, expected: &str, dir: &Path) {
    assert_eq!(output.status.code(), Some(code), "{}", stderr(output));
    assert!(
        stderr(output).contains(expected),
        "stderr lacks {expected:?}:\n{}",
        stderr(output)
    );
    assert!(!dir.exists(), "{} was created", dir.display());
}

#[test]
fn spice_view_matches_golden() {
    let scratch = Scratch::new("spice");
    let dir = scratch.join("views");
    let output = algorn(&["emit", "--spice", dir.to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));

    let written = std::fs::read(dir.join("spice/iq_mixer.spice")).unwrap();
    let golden = std::fs::read(root().join("tests/cases/iq_mixer.spice")).unwrap();
    assert_eq!(written, golden);
    assert!(!dir.join("gds").exists());
}

#[test]
fn gds_view_holds_the_mixer() {
    let scratch = Scratch::new("gds");
    let dir = scratch.join("views");
    let output = algorn(&[
        "emit",
        "--spec",
        "specs/if_slice.toml",
        "--spice",
        "--gds",
        dir.to_str().unwrap(),
    ]);
    assert!(output.status.success(), "{}", stderr(&output));

    let library = gds21::GdsLibrary::load(dir.join("gds/iq_mixer.gds")).unwrap();
    let names: Vec<&str> = library
        .structs
        .iter()
        .map(|cell| cell.name.as_str())
        .collect();
    assert!(
        names.contains(&"iq_mixer"),
        "cells in the library: {names:?}"
    );
    assert!(dir.join("spice/iq_mixer.spice").exists());
}

#[test]
fn committed_refusal_cases_write_nothing() {
    let scratch = Scratch::new("cases");
    let mut count = 0;
    for entry in std::fs::read_dir(root().join("tests/cases")).unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_name().unwrap().to_string_lossy().into_owned();
        if !name.starts_with("spec_") || !name.ends_with(".toml") {
            continue;
        }

        // Expect the message on the case's first line
        let text = std::fs::read_to_string(&path).unwrap();
        let expected = text
            .lines()
            .next()
            .unwrap()
            .strip_prefix("# expect: ")
            .unwrap();
        let spec = format!("tests/cases/{name}");
        let dir = scratch.join(&name);
        let output = algorn(&[
            "emit",
            "--spec",
            &spec,
            "--spice",
            "--gds",
            dir.to_str().unwrap(),
        ]);
        assert_refused(&output, 2, &format!("{spec}: "), &dir);
        assert!(
            stderr(&output).contains(expected),
            "{name}: stderr lacks {expected:?}"
        );
        count += 1;
    }
    assert!(count >= 10, "only {count} refusal cases");
}

#[test]
fn written_bad_specs_leave_the_folder_untouched() {
    let scratch = Scratch::new("bad");
    let cases = [
        (
            "garbled",
            "[mixer]\nfinger_width = \"7x5u\"\nlength = \"150n\"\nfingers = 17\n",
            "mixer.finger_width",
        ),
        (
            "wrong_unit",
            "[mixer]\nfinger_width = \"7u\"\nlength = \"150pF\"\nfingers = 17\n",
            "mixer.length",
        ),
        (
            "too_wide",
            "[mixer]\nfinger_width = \"7.2u\"\nlength = \"150n\"\nfingers = 17\n",
            "mixer.finger_width",
        ),
        ("not_toml", "[mixer\n", "line 1"),
    ];
    for (name, text, expected) in cases {
        let spec = scratch.join(&format!("{name}.toml"));
        std::fs::write(&spec, text).unwrap();
        let dir = scratch.join(&format!("{name}_views"));
        let output = algorn(&[
            "emit",
            "--spec",
            spec.to_str().unwrap(),
            "--spice",
            "--gds",
            dir.to_str().unwrap(),
        ]);
        assert_refused(&output, 2, expected, &dir);
    }

    // Leave an existing folder as it was
    let spec = scratch.join("garbled.toml");
    let dir = scratch.join("existing");
    std::fs::create_dir_all(&dir).unwrap();
    let output = algorn(&[
        "emit",
        "--spec",
        spec.to_str().unwrap(),
        "--spice",
        dir.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(2), "{}", stderr(&output));
    assert_eq!(std::fs::read_dir(&dir).unwrap().count(), 0);
}

#[test]
fn view_flags_are_checked() {
    let scratch = Scratch::new("flags");
    let dir = scratch.join("views");
    let dir_text = dir.to_str().unwrap();

    let output = algorn(&["emit", "--spice", "--lef", dir_text]);
    assert_refused(&output, 2, "LEF writer is not built yet", &dir);

    let output = algorn(&["emit", dir_text]);
    assert_refused(&output, 2, "--spice, --gds", &dir);

    let output = algorn(&["emit", "--spice", "--spec", dir_text]);
    assert_refused(&output, 2, "DIR", &dir);

    let output = algorn(&["emit", "--spice", "--width=7u", dir_text]);
    assert_refused(&output, 2, "--width", &dir);
}

#[test]
fn io_failures_exit_with_one() {
    let scratch = Scratch::new("io");
    let dir = scratch.join("views");

    let output = algorn(&[
        "emit",
        "--spec",
        "tests/cases/no_such_spec.toml",
        "--spice",
        dir.to_str().unwrap(),
    ]);
    assert_refused(&output, 1, "no_such_spec.toml", &dir);

    // Block the output folder with a plain file
    let blocked = scratch.join("blocked");
    std::fs::write(&blocked, "not a folder").unwrap();
    let output = algorn(&["emit", "--spice", blocked.to_str().unwrap()]);
    assert_eq!(output.status.code(), Some(1), "{}", stderr(&output));
    assert!(
        stderr(&output).contains("cannot write"),
        "{}",
        stderr(&output)
    );
}
