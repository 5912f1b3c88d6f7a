// algorn verify against ngspice

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{root, Scratch};

const SIZING: &str = "tests/cases/sizing.toml";

// Run algorn from the project's root with PDK_ROOT as given
fn algorn(arguments: &[&str], pdk_root: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_algorn"));
    command.args(arguments).current_dir(root());
    match pdk_root {
        Some(pdk) => command.env("PDK_ROOT", pdk),
        None => command.env_remove("PDK_ROOT"),
    };
    let output = command.output().unwrap();
    println!(
        "algorn {} -> {:?}\n{}{}",
        arguments.join(" "),
        output.status.code(),
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr).trim_end()
    );
    output
}

fn pdk() -> String {
    std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string())
}

// Write the sizing `text` into a folder of the scratch and emit its views
fn views(scratch: &Scratch, name: &str, text: &str) -> PathBuf {
    let dir = scratch.join(name);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("sizing.toml"), text).unwrap();
    let output = algorn(&["emit", "--spice", dir.to_str().unwrap()], None);
    assert!(output.status.success());
    dir
}

fn verify(dir: &Path) -> Output {
    algorn(&["verify", dir.to_str().unwrap()], Some(&pdk()))
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn the_committed_sizing_holds() {
    let scratch = Scratch::new("verify-holds");
    let base = std::fs::read_to_string(root().join(SIZING)).unwrap();
    let dir = views(&scratch, "views", &base);
    let output = verify(&dir);
    assert!(output.status.success(), "{}", stderr(&output));
    let text = stdout(&output);
    assert!(
        text.ends_with("VERIFY PASS: 8 judged pairs within 20 %\n"),
        "{text}"
    );
    for line in [
        "tt       gm_xip_ms ",
        "tt       unity_mhz ",
        "ss_hot   bw_mhz ",
    ] {
        assert!(text.contains(line), "no line {line:?}");
    }
}

/// A prediction off by a factor of 2 fails the proof, whichever figure it is.
#[test]
fn a_prediction_off_by_two_fails() {
    let scratch = Scratch::new("verify-two");
    let base = std::fs::read_to_string(root().join(SIZING)).unwrap();
    let cases = [
        (
            "gm",
            "gm = \"2.06002mS\"",
            "gm = \"4.12004mS\"",
            "tt.gm_xip_ms",
        ),
        (
            "unity",
            "unity_mhz = 841.931",
            "unity_mhz = 420.97",
            "tt.unity_mhz",
        ),
        (
            "bandwidth",
            "bw_mhz = 30.1626",
            "bw_mhz = 60.33",
            "ss_hot.bw_mhz",
        ),
    ];
    for (name, from, to, failing) in cases {
        assert!(base.contains(from), "{from}");
        let dir = views(&scratch, name, &base.replacen(from, to, 1));
        let output = verify(&dir);
        assert_eq!(output.status.code(), Some(1), "{name}");
        let last = stdout(&output)
            .lines()
            .last()
            .unwrap_or_default()
            .to_string();
        assert!(last.starts_with("VERIFY FAIL: 1 of 8"), "{last}");
        assert!(last.ends_with(failing), "{last}");
    }
}

#[test]
fn a_proof_that_cannot_run_fails() {
    let scratch = Scratch::new("verify-broken");
    let base = std::fs::read_to_string(root().join(SIZING)).unwrap();
    let dir = views(&scratch, "views", &base);
    let dir_text = dir.to_str().unwrap();

    // No kit
    let output = algorn(&["verify", dir_text], None);
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(&output).contains("PDK_ROOT is not set"));

    // No simulator, and one that prints nothing
    let output = algorn(
        &["verify", "--ngspice", "/nonexistent/ngspice", dir_text],
        Some(&pdk()),
    );
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(&output).contains("cannot start /nonexistent/ngspice"));
    let silent = scratch.join("silent");
    std::fs::write(&silent, "#!/bin/sh\nexit 0\n").unwrap();
    Command::new("chmod")
        .args(["+x", silent.to_str().unwrap()])
        .status()
        .unwrap();
    let output = algorn(
        &["verify", "--ngspice", silent.to_str().unwrap(), dir_text],
        Some(&pdk()),
    );
    assert_eq!(output.status.code(), Some(1));
    assert!(
        stderr(&output).contains("corner tt: the run printed no figure gm_xip_ms"),
        "{}",
        stderr(&output)
    );

    // A limits file without the slow corner
    let limits = scratch.join("limits.toml");
    std::fs::write(
        &limits,
        "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n",
    )
    .unwrap();
    let output = algorn(
        &["verify", "--limits", limits.to_str().unwrap(), dir_text],
        Some(&pdk()),
    );
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(&output).contains("no corner ss_hot"));

    // A view missing, and no sizing
    std::fs::remove_file(dir.join("spice/if_cmfb.spice")).unwrap();
    let output = verify(&dir);
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(&output).contains("if_cmfb.spice does not exist"));
    let output = verify(&scratch.join("nothing"));
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(&output).contains("sizing.toml"));
}
