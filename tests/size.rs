// algorn size from the command line

mod common;

use std::path::Path;

use algorn::sizer::{self, Kit};
use algorn::sizing::Sizing;
use algorn::spec::Spec;
use common::{algorn, root, Scratch};

fn stderr(output: &std::process::Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn slice_spec_is_sized_and_written() {
    let scratch = Scratch::new("size");
    let dir = scratch.join("out");
    let started = std::time::Instant::now();
    let output = algorn(&[
        "size",
        "--spec",
        "specs/if_slice.toml",
        "--out",
        dir.to_str().unwrap(),
    ]);
    let elapsed = started.elapsed();
    assert!(output.status.success(), "{}", stderr(&output));
    let printed = String::from_utf8_lossy(&output.stdout);
    println!("{printed}");
    println!("sized in {:.3} s", elapsed.as_secs_f64());

    // Print what it read, every row and the slice's count
    assert!(printed.contains("reading specs/if_slice.toml"));
    assert!(printed.contains("signoff/iq_slice.limits.toml"));
    for row in [
        "gain",
        "bandwidth",
        "iip3",
        "phase_margin",
        "cm_error",
        "ota_current",
    ] {
        assert!(printed.contains(&format!("\n  {row} ")), "no row {row}");
    }
    assert!(printed.contains("Slice: "));
    let sizing = Sizing::load(&dir.join("sizing.toml")).unwrap();
    assert_eq!(sizing.prediction.len(), 3);
}

/// The committed sizing is the one the sizer writes from the slice's spec,
/// so the golden views are emitted from the current sizing.
#[test]
fn committed_sizing_is_current() {
    let spec_path = Path::new("specs/if_slice.toml");
    let spec = Spec::load(&root().join(spec_path)).unwrap();
    let kit = Kit::load(
        &root().join("signoff/iq_slice.limits.toml"),
        &root().join("tables"),
    )
    .unwrap();
    let sized = sizer::size(&spec, spec_path, &kit).unwrap();
    let written = sizer::sizing(&sized).to_text();
    let committed = std::fs::read_to_string(root().join("tests/cases/sizing.toml")).unwrap();
    if written != committed {
        let first = written
            .lines()
            .zip(committed.lines())
            .position(|(ours, theirs)| ours != theirs)
            .unwrap_or(0);
        panic!(
            "tests/cases/sizing.toml is stale from line {}: regenerate it with \
             algorn size --spec specs/if_slice.toml --out tests/cases\n  now: {}\n  committed: {}",
            first + 1,
            written.lines().nth(first).unwrap_or(""),
            committed.lines().nth(first).unwrap_or("")
        );
    }
}

#[test]
fn refused_spec_exits_with_two_and_writes_nothing() {
    let scratch = Scratch::new("size_refused");
    let dir = scratch.join("out");
    let spec = scratch.join("spec.toml");
    let text = std::fs::read_to_string(root().join("specs/if_slice.toml")).unwrap();
    std::fs::write(&spec, text.replace("duty = 0.25", "duty = 0.3")).unwrap();
    let output = algorn(&[
        "size",
        "--spec",
        spec.to_str().unwrap(),
        "--out",
        dir.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(2), "{}", stderr(&output));
    assert!(stderr(&output).contains("slice.duty"));
    assert!(!dir.exists());
}

#[test]
fn missing_tables_fail_and_write_nothing() {
    let scratch = Scratch::new("size_tables");
    let dir = scratch.join("out");
    let output = algorn(&[
        "size",
        "--spec",
        "specs/if_slice.toml",
        "--tables",
        scratch.join("no_tables").to_str().unwrap(),
        "--out",
        dir.to_str().unwrap(),
    ]);
    assert_eq!(output.status.code(), Some(1), "{}", stderr(&output));
    assert!(stderr(&output).contains("no_tables"), "{}", stderr(&output));
    assert!(!dir.exists());
}
