// Refusal cases of algorn size

mod common;

use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;
use std::process::Command;

use algorn::spec::{Class, ROWS};
use common::{root, splice, Scratch};

/// The refusal cases under tests/cases, each spliced into the slice's spec.
const CASES: [&str; 16] = [
    "refuse_gain_80db",
    "refuse_gain_garbled_table",
    "refuse_bandwidth_60mhz",
    "refuse_iip3_50dbm",
    "refuse_phase_margin_120deg",
    "refuse_phase_margin_garbled",
    "refuse_cm_error_1mv",
    "refuse_ota_current_0p3ma",
    "refuse_budget_amplifier_10_fingers",
    "refuse_budget_slice_10_fingers",
    "refuse_budget_slice_191_fingers",
    "refuse_swing_missing",
    "refuse_supply_1p2v",
    "refuse_supply_1p79v",
    "refuse_lo_edge_2ns",
    "refuse_lo_edge_834ps",
];

/// Key of a listed miss in signoff/pending, followed by the case's name.
const MISS_KEY: &str = "algorn:refusal:";

/// What became of one case.
#[derive(Debug, Clone, PartialEq)]
enum Outcome {
    /// Refused under the row that the case expects.
    Expected,
    Accepted,
    /// Refused under another row or field.
    Other(String),
    /// Ended without naming a row: an input error, a crash or a garbled message.
    Unnamed(Option<i32>),
}

impl fmt::Display for Outcome {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Outcome::Expected => f.write_str("refused as expected"),
            Outcome::Accepted => f.write_str("accepted"),
            Outcome::Other(row) => write!(f, "refused under another row, {row}"),
            Outcome::Unnamed(Some(code)) => write!(f, "refused under no row, exit {code}"),
            Outcome::Unnamed(None) => f.write_str("stopped by a signal"),
        }
    }
}

/// A case file: the row its refusal must name, and the sections it splices.
struct Case {
    expected: String,
    text: String,
}

/// One case that ran.
struct Run {
    case: String,
    expected: String,
    outcome: Outcome,
}

fn read_case(path: &Path) -> Result<Case, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| format!("{}: cannot read: {error}", path.display()))?;
    let expected = text
        .lines()
        .next()
        .and_then(|line| line.strip_prefix("# expect: "))
        .map(str::trim)
        .filter(|row| !row.is_empty())
        .ok_or_else(|| format!("{}: the first line is not '# expect: ROW'", path.display()))?
        .to_string();
    Ok(Case { expected, text })
}

fn is_key(text: &str) -> bool {
    !text.is_empty()
        && text
            .chars()
            .all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_' || c == '.')
}

/// The row or field that a refusal of `spec` names on stderr. A missing
/// field is named under its table, as `targets.swing`.
fn named_row(stderr: &str, spec: &str) -> Option<String> {
    let prefix = format!("algorn size: {spec}: ");
    let refusal = stderr
        .lines()
        .find_map(|line| line.strip_prefix(prefix.as_str()))?;

    // Take the row of a sizing refusal
    if let Some(rest) = refusal.strip_prefix("cannot meet ") {
        let (row, _) = rest.split_once(": ")?;
        return is_key(row).then(|| row.to_string());
    }

    // Take the field of a spec refusal
    let (field, message) = match refusal.split_once(": ") {
        Some((field, message)) if is_key(field) => (Some(field), message),
        _ => (None, refusal),
    };
    let missing = message
        .strip_prefix("missing field `")
        .and_then(|rest| rest.split_once('`'))
        .map(|(name, _)| name);
    match (field, missing) {
        (Some(field), Some(name)) => Some(format!("{field}.{name}")),
        (None, Some(name)) => Some(name.to_string()),
        (field, None) => field.map(str::to_string),
    }
}

/// The outcome of a run that ended with `code` and printed `stderr`. Only
/// exit 2 is a refusal, because exit 1 is an input error such as a missing
/// table, whatever its message names.
fn outcome(code: Option<i32>, stderr: &str, spec: &str, expected: &str) -> Outcome {
    match code {
        Some(0) => Outcome::Accepted,
        Some(2) => match named_row(stderr, spec) {
            Some(row) if row == expected => Outcome::Expected,
            Some(row) => Outcome::Other(row),
            None => Outcome::Unnamed(code),
        },
        _ => Outcome::Unnamed(code),
    }
}

/// The listed misses of a pending list, by case, with their reasons.
fn listed_misses(pending: &str) -> BTreeMap<String, String> {
    pending
        .lines()
        .filter_map(|line| {
            let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
            let case = key.strip_prefix(MISS_KEY)?;
            Some((case.to_string(), reason.trim().to_string()))
        })
        .collect()
}

/// What is wrong with the runs against the listed misses.
fn verdict(runs: &[Run], listed: &BTreeMap<String, String>) -> Vec<String> {
    let mut problems = Vec::new();
    for run in runs {
        let case = &run.case;
        match (run.outcome == Outcome::Expected, listed.get(case)) {
            (true, Some(_)) => problems.push(format!(
                "{case} is refused as expected, so its row {MISS_KEY}{case} in signoff/pending is stale"
            )),
            (false, None) => problems.push(format!(
                "{case} is {}, and signoff/pending has no row {MISS_KEY}{case}",
                run.outcome
            )),
            (false, Some(reason)) if reason.is_empty() => problems.push(format!(
                "{MISS_KEY}{case} in signoff/pending gives no reason"
            )),
            _ => {}
        }
    }
    for case in listed.keys() {
        if !runs.iter().any(|run| &run.case == case) {
            problems.push(format!(
                "signoff/pending lists {MISS_KEY}{case}, but no such case ran"
            ));
        }
    }
    problems
}

/// Size each case of `folder` and print its outcome. A case that cannot be
/// read is a problem, never a pass.
fn run_cases(
    folder: &Path,
    names: &[&str],
    listed: &BTreeMap<String, String>,
    scratch: &Scratch,
) -> (Vec<Run>, Vec<String>) {
    let base = std::fs::read_to_string(root().join("specs/if_slice.toml")).unwrap();
    let mut runs = Vec::new();
    let mut problems = Vec::new();
    for name in names {
        let case = match read_case(&folder.join(format!("{name}.toml"))) {
            Ok(case) => case,
            Err(problem) => {
                println!("refusal: {name:<36} {:<26} not run", "?");
                problems.push(problem);
                continue;
            }
        };

        // Splice the case and size it
        let spec = scratch.write(&format!("{name}.toml"), &splice(&base, &case.text));
        let spec = spec.to_str().unwrap();
        let out = scratch.join(name);
        let output = Command::new(env!("CARGO_BIN_EXE_algorn"))
            .args(["size", "--spec", spec, "--out", out.to_str().unwrap()])
            .current_dir(root())
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        let outcome = outcome(output.status.code(), &stderr, spec, &case.expected);

        let note = if outcome != Outcome::Expected && listed.contains_key(*name) {
            ", listed miss"
        } else {
            ""
        };
        println!("refusal: {name:<36} {:<26} {outcome}{note}", case.expected);
        runs.push(Run {
            case: name.to_string(),
            expected: case.expected,
            outcome,
        });
    }
    (runs, problems)
}

#[test]
fn cases_are_refused_under_their_rows() {
    let folder = root().join("tests/cases");
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    let listed = listed_misses(&pending);
    println!(
        "refusal: {} cases spliced into specs/if_slice.toml, {} listed in signoff/pending",
        CASES.len(),
        listed.len()
    );
    println!("refusal: {:<36} {:<26} outcome", "case", "expected row");
    let scratch = Scratch::new("refusal");
    let (runs, mut problems) = run_cases(&folder, &CASES, &listed, &scratch);

    // Find case files left out of the list
    for entry in std::fs::read_dir(&folder).unwrap() {
        let file = entry.unwrap().file_name().to_string_lossy().into_owned();
        if let Some(name) = file
            .strip_suffix(".toml")
            .filter(|name| name.starts_with("refuse_"))
        {
            if !CASES.contains(&name) {
                problems.push(format!("tests/cases/{file} is not in the list of cases"));
            }
        }
    }

    // Require a case for every binding row
    for kind in ROWS.iter().filter(|kind| kind.class == Class::Binding) {
        if !runs.iter().any(|run| run.expected == kind.name) {
            problems.push(format!("no case expects the binding row {}", kind.name));
        }
    }

    problems.extend(verdict(&runs, &listed));
    let expected = runs
        .iter()
        .filter(|run| run.outcome == Outcome::Expected)
        .count();
    println!(
        "refusal: {expected} of {} refused as expected, {} listed misses, {} problems",
        CASES.len(),
        listed.len(),
        problems.len()
    );
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn outcome_is_picked_from_exit_code_and_row() {
    let refusal =
        "algorn size: s.toml: cannot meet gain: predicted 13.1 at tt, against 80 to 86 dB\n";
    let cases = [
        (Some(0), "", "gain", Outcome::Accepted),
        (Some(0), refusal, "gain", Outcome::Accepted),
        (Some(2), refusal, "gain", Outcome::Expected),
        (Some(2), refusal, "iip3", Outcome::Other("gain".into())),
        (Some(1), refusal, "gain", Outcome::Unnamed(Some(1))),
        (Some(101), refusal, "gain", Outcome::Unnamed(Some(101))),
        (None, refusal, "gain", Outcome::Unnamed(None)),
        (
            Some(2),
            "algorn size: s.toml: cannot meet budget.amplifier_fingers: no finger plan keeps one amplifier within 10 fingers\n",
            "budget.amplifier_fingers",
            Outcome::Expected,
        ),
        (
            Some(2),
            "algorn size: s.toml: rows.phase_margin.min: expected an angle (such as 55 or 55deg), got \"55.5.5deg\"\n",
            "rows.phase_margin.min",
            Outcome::Expected,
        ),
        (
            Some(2),
            "algorn size: s.toml: targets: missing field `swing` (line 33)\n",
            "targets.swing",
            Outcome::Expected,
        ),
        (
            Some(2),
            "algorn size: s.toml: targets: missing field `swing` (line 33)\n",
            "targets",
            Outcome::Other("targets.swing".into()),
        ),
        (
            Some(2),
            "algorn size: s.toml: invalid inline table\nexpected `}` (line 6)\n",
            "rows.gain",
            Outcome::Unnamed(Some(2)),
        ),
    ];
    for (code, stderr, expected, picked) in cases {
        let found = outcome(code, stderr, "s.toml", expected);
        println!("{code:?} {expected}: {found}");
        assert_eq!(found, picked, "{stderr}");
    }
}

#[test]
fn garbled_stderr_names_no_row() {
    let garbled = [
        "",
        "\u{fffd}\u{fffd}\u{fffd}cannot meet gain: x",
        "algorn size: s.toml: cannot meet gain",
        "algorn size: s.toml: cannot meet Gain!: predicted",
        "algorn size: other.toml: cannot meet gain: predicted 13.1 at tt",
        "algorn siz: s.toml: cannot meet gain: predicted 13.1 at tt",
        "thread 'main' panicked at src/sizer/mod.rs:1:1:\ncannot meet gain: x",
        "algorn size: s.toml: cannot read: No such file or directory (os error 2)",
    ];
    for stderr in garbled {
        println!("{stderr:?}");
        assert_eq!(named_row(stderr, "s.toml"), None, "{stderr}");
        assert_eq!(
            outcome(Some(2), stderr, "s.toml", "gain"),
            Outcome::Unnamed(Some(2))
        );
    }
}

#[test]
fn listed_misses_must_match_the_outcomes() {
    let pending = "algorn:size                 over the budget\n\
                   algorn:refusal              the bare row is no listed miss\n\
                   algorn:refusal:refuse_a     accepted, for a reason\n\
                   algorn:refusal:refuse_b     refused under another row\n\
                   algorn:refusal:refuse_gone  a case that no longer exists\n\
                   algorn:refusal:refuse_bare\n";
    let listed = listed_misses(pending);
    println!("{listed:?}");
    assert_eq!(
        listed.keys().collect::<Vec<_>>(),
        ["refuse_a", "refuse_b", "refuse_bare", "refuse_gone"]
    );
    let run = |case: &str, outcome: Outcome| Run {
        case: case.to_string(),
        expected: "gain".to_string(),
        outcome,
    };
    let runs = [
        run("refuse_a", Outcome::Accepted),
        run("refuse_b", Outcome::Expected),
        run("refuse_bare", Outcome::Accepted),
        run("refuse_c", Outcome::Other("iip3".into())),
        run("refuse_d", Outcome::Expected),
    ];
    let problems = verdict(&runs, &listed);
    for problem in &problems {
        println!("{problem}");
    }
    assert_eq!(problems.len(), 4, "{problems:?}");
    assert!(
        problems[0].starts_with("refuse_b is refused as expected") && problems[0].contains("stale")
    );
    assert!(problems[1].ends_with("gives no reason"));
    assert!(problems[2].starts_with("refuse_c is refused under another row, iip3"));
    assert!(problems[3].contains("refuse_gone, but no such case ran"));
}

#[test]
fn missing_or_unreadable_case_is_a_problem() {
    let scratch = Scratch::new("refusal_unreadable");
    std::fs::write(scratch.join("refuse_binary.toml"), [0xff, 0xfe, 0x00, 0x80]).unwrap();
    scratch.write(
        "refuse_no_header.toml",
        "[budget]\namplifier_fingers = 10\n",
    );
    scratch.write("refuse_empty_row.toml", "# expect: \n[budget]\n");
    let names = [
        "refuse_absent",
        "refuse_binary",
        "refuse_no_header",
        "refuse_empty_row",
    ];
    let (runs, problems) = run_cases(scratch.path(), &names, &BTreeMap::new(), &scratch);
    for problem in &problems {
        println!("{problem}");
    }
    assert!(runs.is_empty());
    assert_eq!(problems.len(), names.len(), "{problems:?}");
    for (name, problem) in names.iter().zip(&problems) {
        assert!(problem.contains(name), "{problem}");
    }
}
