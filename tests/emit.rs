// algorn emit from the command line

mod common;

use std::path::{Path, PathBuf};
use std::process::Output;

use common::{algorn, cases, root, splice, Scratch};

const SIZING: &str = "tests/cases/sizing.toml";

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

// Write a sizing into the scratch folder and return its path
fn write_sizing(scratch: &Scratch, name: &str, text: &str) -> PathBuf {
    let path = scratch.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn spice_view_matches_golden() {
    let scratch = Scratch::new("spice");
    let dir = scratch.join("views");
    let output = algorn(&["emit", "--sizing", SIZING, "--spice", dir.to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));

    let written = std::fs::read(dir.join("spice/iq_mixer.spice")).unwrap();
    let golden = std::fs::read(root().join("tests/cases/iq_mixer.spice")).unwrap();
    assert_eq!(written, golden);
    assert!(!dir.join("gds").exists());

    // Carry the predicted on-resistance of every corner to the benches
    let predicted = std::fs::read_to_string(dir.join("spice/predicted.spice")).unwrap();
    println!("{predicted}");
    for corner in ["tt", "ss_hot", "ff_cold"] {
        assert!(
            predicted.contains(&format!(".param ron_predicted_{corner} = ")),
            "{corner}"
        );
    }
}

#[test]
fn sizing_in_the_output_folder_is_read_by_default() {
    let scratch = Scratch::new("default");
    let dir = scratch.join("views");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(root().join(SIZING), dir.join("sizing.toml")).unwrap();
    let output = algorn(&["emit", "--spice", dir.to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(dir.join("spice/iq_mixer.spice").exists());
}

#[test]
fn gds_view_holds_the_mixer() {
    let scratch = Scratch::new("gds");
    let dir = scratch.join("views");
    let output = algorn(&[
        "emit",
        "--sizing",
        SIZING,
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
    let base = std::fs::read_to_string(root().join(SIZING)).unwrap();
    let cases = cases("sizing_");
    assert!(cases.len() >= 10, "only {} sizing cases", cases.len());
    for (name, case, expected) in cases {
        let sizing = write_sizing(&scratch, &name, &splice(&base, &case));
        let dir = scratch.join(&format!("{name}_views"));
        let output = algorn(&[
            "emit",
            "--sizing",
            sizing.to_str().unwrap(),
            "--spice",
            "--gds",
            dir.to_str().unwrap(),
        ]);
        assert_refused(&output, 2, &format!("{}: ", sizing.display()), &dir);
        assert!(
            stderr(&output).contains(&expected),
            "{name}: stderr lacks {expected:?}"
        );
    }
}

#[test]
fn a_refused_sizing_leaves_an_existing_folder_as_it_was() {
    let scratch = Scratch::new("existing");
    let base = std::fs::read_to_string(root().join(SIZING)).unwrap();
    let sizing = write_sizing(
        &scratch,
        "garbled.toml",
        &base.replacen("fingers = ", "fingers = -", 1),
    );
    let dir = scratch.join("existing");
    std::fs::create_dir_all(&dir).unwrap();
    let output = algorn(&[
        "emit",
        "--sizing",
        sizing.to_str().unwrap(),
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

    let output = algorn(&["emit", "--sizing", SIZING, "--spice", "--lef", dir_text]);
    assert_refused(&output, 2, "LEF writer is not built yet", &dir);

    let output = algorn(&["emit", "--sizing", SIZING, dir_text]);
    assert_refused(&output, 2, "--spice, --gds", &dir);

    let output = algorn(&["emit", "--spice", "--sizing", dir_text]);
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
        "--sizing",
        "tests/cases/no_such_sizing.toml",
        "--spice",
        dir.to_str().unwrap(),
    ]);
    assert_refused(&output, 1, "no_such_sizing.toml", &dir);

    // An output folder with no sizing in it
    let output = algorn(&["emit", "--spice", dir.to_str().unwrap()]);
    assert_refused(&output, 1, "sizing.toml", &dir);

    // Block the output folder with a plain file
    let blocked = scratch.join("blocked");
    std::fs::write(&blocked, "not a folder").unwrap();
    let output = algorn(&[
        "emit",
        "--sizing",
        SIZING,
        "--spice",
        blocked.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(1), "{}", stderr(&output));
    assert!(
        stderr(&output).contains("cannot write"),
        "{}",
        stderr(&output)
    );
}
