// Helpers shared by the command-line tests

// Each test file uses some of them
#![allow(dead_code)]

use std::path::Path;
use std::process::{Command, Output};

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
