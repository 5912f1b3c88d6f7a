// Helpers shared by the command-line tests

// Each test file uses some of them
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use algorn::ngspice::{self, Figures, SimError};
use algorn::sweep;

// One scratch folder type for the unit and the integration tests
#[path = "../../src/scratch.rs"]
mod scratch;
pub use scratch::Scratch;

pub fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Run the algorn binary from the project's root and echo what it said.
pub fn algorn(arguments: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_algorn"))
        .args(arguments)
        .current_dir(root())
        .output()
        .unwrap();
    println!(
        "algorn {} -> {:?}\n{}",
        arguments.join(" "),
        output.status.code(),
        String::from_utf8_lossy(&output.stderr).trim_end()
    );
    output
}

/// Run the algorn binary from `dir`, as a user would from a clone, and echo what it said.
pub fn algorn_in(dir: &Path, arguments: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_algorn"))
        .args(arguments)
        .current_dir(dir)
        .output()
        .unwrap();
    println!(
        "{}: algorn {} -> {:?}\n{}",
        dir.display(),
        arguments.join(" "),
        output.status.code(),
        String::from_utf8_lossy(&output.stderr).trim_end()
    );
    output
}

/// Emit the views of `sizing` into `scratch` and extract `cell` from them with
/// sign-off's extraction, returning the path and text of the netlist.
pub fn emit_and_extract(scratch: &Scratch, sizing: &Path, cell: &str) -> (PathBuf, String) {
    let views = std::path::absolute(scratch.join("views")).unwrap();
    let output = algorn(&[
        "emit",
        "--sizing",
        sizing.to_str().unwrap(),
        "--spice",
        "--gds",
        views.to_str().unwrap(),
    ]);
    assert!(output.status.success(), "emit failed");

    // Extract into the scratch folder, away from build/
    let views_var = format!("views={}", views.display());
    extract(scratch, "signoff/iq_slice.toml", cell, &["-D", &views_var])
}

/// Sign-off's extraction of `cell` under `config` into the scratch folder,
/// returning the path and text of the netlist.
pub fn extract(scratch: &Scratch, config: &str, cell: &str, extra: &[&str]) -> (PathBuf, String) {
    let to = scratch.join("extracted");
    println!("extracting {cell} under {config}");
    let output = Command::new("signoff")
        .args(["extract", config, cell, "-j", "1"])
        .args(extra)
        .arg("--out")
        .arg(scratch.join("signoff"))
        .arg("--to")
        .arg(&to)
        .current_dir(root())
        .output()
        .unwrap_or_else(|error| panic!("signoff extract cannot start: {error}"));
    println!("{}", String::from_utf8_lossy(&output.stdout).trim_end());
    assert!(
        output.status.success(),
        "signoff extract failed:\n{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let netlist = to.join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&netlist)
        .unwrap_or_else(|error| panic!("{}: {error}", netlist.display()));
    (netlist, text)
}

/// The kit's model library under PDK_ROOT, /opt/pdk where it is unset.
pub fn models() -> PathBuf {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    sweep::models_library(Some(&pdk)).unwrap()
}

/// Run a deck in a scratch folder of its own, because ngspice drops files
/// there. Tests run side by side and may run the same deck, so each run
/// takes a number.
pub fn run_deck(name: &str, deck: &str) -> Result<Figures, SimError> {
    static RUNS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let run = RUNS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let scratch = Scratch::new(&format!("{name}-{run}"));
    ngspice::run("ngspice", deck, scratch.path())
}

/// A refusal case: the base file with the case's sections put in place of
/// the base's sections of the same header, the sections named on a
/// `# without: HEADER` line dropped, and new sections added at the end.
/// The case's first line reads `# expect: MESSAGE`.
pub fn splice(base: &str, case: &str) -> String {
    fn sections(text: &str) -> Vec<(String, String)> {
        let mut sections: Vec<(String, String)> = vec![(String::new(), String::new())];
        for line in text.lines() {
            if line.starts_with('[') {
                sections.push((line.trim().to_string(), String::new()));
            }
            let body = &mut sections.last_mut().unwrap().1;
            body.push_str(line);
            body.push('\n');
        }
        sections
    }
    let dropped: Vec<String> = case
        .lines()
        .filter_map(|line| line.strip_prefix("# without: "))
        .map(|header| header.trim().to_string())
        .collect();
    let replacements = sections(case);
    let mut out = String::new();
    let mut used = Vec::new();
    for (header, body) in sections(base) {
        if dropped.contains(&header) {
            continue;
        }
        match replacements
            .iter()
            .find(|(name, _)| !name.is_empty() && *name == header)
        {
            Some((name, replacement)) => {
                out.push_str(replacement);
                used.push(name.clone());
            }
            None => out.push_str(&body),
        }
    }
    for (header, body) in &replacements[1..] {
        if !used.contains(header) {
            out.push_str(body);
        }
    }
    out
}

/// The refusal cases of one kind in tests/cases, as (name, text, expected).
pub fn cases(prefix: &str) -> Vec<(String, String, String)> {
    let mut cases: Vec<(String, String, String)> = std::fs::read_dir(root().join("tests/cases"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter_map(|path| {
            let name = path.file_name()?.to_string_lossy().into_owned();
            (name.starts_with(prefix) && name.ends_with(".toml")).then_some(name)
        })
        .map(|name| {
            let text = std::fs::read_to_string(root().join("tests/cases").join(&name)).unwrap();
            let expected = text
                .lines()
                .next()
                .and_then(|line| line.strip_prefix("# expect: "))
                .unwrap_or_else(|| panic!("{name} has no '# expect:' line"))
                .to_string();
            (name, text, expected)
        })
        .collect();
    cases.sort();
    cases
}
