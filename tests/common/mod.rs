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

/// The kit's model library under PDK_ROOT, /opt/pdk where it is unset.
pub fn models() -> PathBuf {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    sweep::models_library(Some(&pdk)).unwrap()
}

/// Run a deck in a scratch folder of its own, because ngspice drops files there.
pub fn run_deck(name: &str, deck: &str) -> Result<Figures, SimError> {
    let scratch = Scratch::new(name);
    ngspice::run("ngspice", deck, scratch.path())
}
