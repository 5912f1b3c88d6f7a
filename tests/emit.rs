// algorn emit from the command line

mod common;

use std::path::{Path, PathBuf};
use std::process::Output;

use common::{algorn, algorn_in, cases, root, splice, Scratch};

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

    // Carry vcm and the predictions of every corner to the benches
    let predicted = std::fs::read_to_string(dir.join("spice/predicted.spice")).unwrap();
    println!("{predicted}");
    assert!(predicted.contains("\n.param vcm_level = 0.91\n"));
    for corner in ["tt", "ss_hot", "ff_cold"] {
        assert!(
            predicted.contains(&format!(".param ron_predicted_{corner} = ")),
            "{corner}"
        );
        for figure in algorn::emit::BENCH_PREDICTIONS {
            assert!(
                predicted.contains(&format!(".param {figure}_predicted_{corner} = ")),
                "{figure} at {corner}"
            );
        }
    }
    assert!(predicted.contains(".param pm_deg_predicted_tt = 87.4804\n"));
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
fn gds_views_hold_every_drawn_cell() {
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

    // The baseband capacitor, its array cell last
    let library = gds21::GdsLibrary::load(dir.join("gds/bb_cap.gds")).unwrap();
    let names: Vec<&str> = library
        .structs
        .iter()
        .map(|cell| cell.name.as_str())
        .collect();
    println!("bb_cap.gds holds {names:?}");
    assert_eq!(names, ["bb_cap_unit", "bb_cap"]);

    // The feedback network, its row under its top cell
    let library = gds21::GdsLibrary::load(dir.join("gds/if_feedback.gds")).unwrap();
    let names: Vec<&str> = library
        .structs
        .iter()
        .map(|cell| cell.name.as_str())
        .collect();
    println!("if_feedback.gds holds {names:?}");
    assert_eq!(names.last(), Some(&"if_feedback"));
}

#[test]
fn lef_alone_writes_only_the_abstracts() {
    let scratch = Scratch::new("lef-alone");
    let dir = scratch.join("views");
    let output = algorn(&["emit", "--sizing", SIZING, "--lef", dir.to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));
    let folders: Vec<String> = std::fs::read_dir(&dir)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    assert_eq!(folders, ["lef"]);
    let text = std::fs::read_to_string(dir.join("lef/iq_mixer.lef")).unwrap();
    assert!(text.contains("\nMACRO iq_mixer\n"));
    assert!(text.contains("\n    FOREIGN iq_mixer  ;\n"));
}

/// The user's first two commands on a fresh clone: size into the default
/// out/ and emit every view from it. The clone is stood in for by a copy of
/// what the two commands read, the spec, the locked limits and the tables.
#[test]
fn size_then_emit_runs_in_a_fresh_clone() {
    let scratch = Scratch::new("fresh-clone");
    let clone = scratch.path();
    for folder in ["specs", "tables", "signoff"] {
        std::fs::create_dir_all(clone.join(folder)).unwrap();
    }
    std::fs::copy(
        root().join("specs/if_slice.toml"),
        clone.join("specs/if_slice.toml"),
    )
    .unwrap();
    std::fs::copy(
        root().join("signoff/iq_slice.limits.toml"),
        clone.join("signoff/iq_slice.limits.toml"),
    )
    .unwrap();
    let mut tables = 0;
    for entry in std::fs::read_dir(root().join("tables")).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|extension| extension == "csv") {
            std::fs::copy(&path, clone.join("tables").join(path.file_name().unwrap())).unwrap();
            tables += 1;
        }
    }
    println!("copied the spec, the limits and {tables} tables");

    let output = algorn_in(clone, &["size", "--spec", "specs/if_slice.toml"]);
    assert!(output.status.success(), "{}", stderr(&output));
    let output = algorn_in(clone, &["emit", "--spice", "--gds", "--lef", "out/"]);
    assert!(output.status.success(), "{}", stderr(&output));

    // Check every expected view
    let sizing = algorn::sizing::Sizing::load(&clone.join("out/sizing.toml")).unwrap();
    let mut expected = vec![
        "sizing.toml".to_string(),
        "spice/predicted.spice".to_string(),
    ];
    for cell in ["iq_mixer"].iter().chain(&AMPLIFIER_CELLS) {
        expected.push(format!("spice/{cell}.spice"));
    }
    for cell in algorn::cells::drawn(&sizing).unwrap() {
        expected.push(format!("gds/{}.gds", cell.name()));
        expected.push(format!("lef/{}.lef", cell.name()));
    }
    let printed = String::from_utf8_lossy(&output.stdout);
    for file in &expected {
        let path = clone.join("out").join(file);
        let size = std::fs::metadata(&path)
            .unwrap_or_else(|_| panic!("{} was not written", path.display()))
            .len();
        println!("{file}: {size} bytes");
        assert!(size > 0, "{file} is empty");
        if file != "sizing.toml" {
            assert!(
                printed.contains(&format!("wrote out/{file}\n")),
                "{file} not reported"
            );
        }
    }
    assert_eq!(printed.lines().count(), expected.len() - 1);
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
            "--lef",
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

const AMPLIFIER_CELLS: [&str; 6] = [
    "if_ota",
    "if_cmfb",
    "if_feedback",
    "if_amp",
    "bb_cap",
    "iq_slice",
];

#[test]
fn amplifier_views_match_golden() {
    let scratch = Scratch::new("amplifier");
    let dir = scratch.join("views");
    let output = algorn(&["emit", "--sizing", SIZING, "--spice", dir.to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));

    for cell in AMPLIFIER_CELLS {
        let written = std::fs::read_to_string(dir.join(format!("spice/{cell}.spice"))).unwrap();
        let golden =
            std::fs::read_to_string(root().join(format!("tests/cases/{cell}.spice"))).unwrap();
        assert_eq!(written, golden, "{cell}");
        assert!(written.contains(&format!("\n.subckt {cell} ")), "{cell}");
    }

    // Every sized device is placed once, and if_cmfb has no bias of its own
    let ota = std::fs::read_to_string(dir.join("spice/if_ota.spice")).unwrap();
    let cmfb = std::fs::read_to_string(dir.join("spice/if_cmfb.spice")).unwrap();
    let instances = |text: &str| text.lines().filter(|line| line.starts_with('x')).count();
    assert_eq!(instances(&ota), 26);
    assert_eq!(instances(&cmfb), 11);
    assert!(cmfb.contains("\nxeb ibias_cm ibias_cm vss vss "));
    assert!(!cmfb.contains(" ibias "));
    assert!(ota.contains(
        "\nxip d1_p in_p src_p src_p sky130_fd_pr__pfet_01v8 w=59.02 l=0.5 mult=2 m=2\n"
    ));
    assert!(ota.contains("\nxccp zp out_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1 m=1\n"));

    // The baseband capacitor has its top plate on the mixer's output
    let cap = std::fs::read_to_string(dir.join("spice/bb_cap.spice")).unwrap();
    assert!(cap.contains("\nxc top bot sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=16 m=16\n"));
    let slice = std::fs::read_to_string(dir.join("spice/iq_slice.spice")).unwrap();
    assert!(slice.contains("\nxc90 bb_90 vss bb_cap\n"));
}

// The sizing with the block of device `name` given to `edit`
fn edit_device(base: &str, name: &str, edit: impl Fn(&str) -> String) -> String {
    let marker = format!("\nname = \"{name}\"\n");
    let at = base
        .find(&marker)
        .unwrap_or_else(|| panic!("no {name} in the sizing"));
    let start = base[..at].rfind("\n\n").unwrap() + 2;
    let end = at + base[at..].find("\n\n").unwrap() + 2;
    format!(
        "{}{}{}",
        &base[..start],
        edit(&base[start..end]),
        &base[end..]
    )
}

#[test]
fn cell_sizing_faults_are_refused() {
    let scratch = Scratch::new("amplifier-faults");
    let base = std::fs::read_to_string(root().join(SIZING)).unwrap();
    let set = |name: &'static str, from: &'static str, to: &'static str| {
        edit_device(&base, name, move |block: &str| {
            assert!(block.contains(from), "{name} lacks {from:?}");
            block.replacen(from, to, 1)
        })
    };
    let cases: Vec<(&str, String, &str)> = vec![
        (
            "missing",
            edit_device(&base, "xdn", |_| String::new()),
            "if_ota: the sizing has no device xdn",
        ),
        (
            "extra",
            edit_device(&base, "xdn", |block| {
                format!("{block}{}", block.replace("\"xdn\"", "\"xdx\""))
            }),
            "if_ota: the sizing's xdx has no place in the cell",
        ),
        (
            "twice",
            edit_device(&base, "xip", |block| format!("{block}{block}")),
            "if_ota: the sizing holds xip more than once",
        ),
        (
            "polarity",
            set("xip", "pfet_01v8", "nfet_01v8"),
            "xip is sized as sky130_fd_pr__nfet_01v8, but its place takes sky130_fd_pr__pfet_01v8",
        ),
        (
            "kind",
            set("xcc", "cap_mim_m3_1", "res_high_po"),
            "if_cmfb: xcc is sized as sky130_fd_pr__res_high_po",
        ),
        (
            "narrow",
            set(
                "xes",
                "finger_width = \"6.19um\"",
                "finger_width = \"0.41um\"",
            ),
            "if_cmfb: xes.finger_width: 410nm is narrower than the 420nm minimum",
        ),
        (
            "wide",
            set(
                "xip",
                "finger_width = \"59.02um\"",
                "finger_width = \"100.01um\"",
            ),
            "if_ota: xip.finger_width: 100.01um is wider than 100um",
        ),
        (
            "short",
            set("xdp", "length = \"500nm\"", "length = \"140nm\""),
            "if_ota: xdp.length: 140nm is shorter than the 150nm minimum",
        ),
        (
            "no fingers",
            set("xtp", "fingers = 2", "fingers = 0"),
            "if_ota: xtp.fingers: 0 is outside 1 to 64",
        ),
        (
            "many fingers",
            set("xtp", "fingers = 2", "fingers = 65"),
            "if_ota: xtp.fingers: 65 is outside 1 to 64",
        ),
        (
            "resistor width",
            set("xrg", "width = \"1.41um\"", "width = \"1.4um\""),
            "if_feedback: xrg: width 1.4um is not one the kit draws",
        ),
        (
            "resistor length",
            set("xrzp", "length = \"6.82um\"", "length = \"1.4um\""),
            "xrzp: length 1.4um is shorter than its width",
        ),
        (
            "large plate",
            set("xcc", "width = \"24um\"", "width = \"30.01um\""),
            "xcc: width 30.01um is outside",
        ),
        (
            "small plate",
            set("xcsp", "length = \"4.8um\"", "length = \"1.99um\""),
            "xcsp: length 1.99um is outside",
        ),
        (
            "no units",
            set("xccn", "units = 1", "units = 0"),
            "xccn: 0 units",
        ),
        (
            "no feedback",
            edit_device(
                &edit_device(&base, "xrfp1", |_| String::new()),
                "xrfp2",
                |_| String::new(),
            ),
            "if_feedback: the sizing has no device xrfp1",
        ),
        (
            "short half",
            edit_device(&base, "xrfn2", |_| String::new()),
            "if_feedback: the sizing has no device xrfn2",
        ),
        (
            "wide baseband plate",
            base.replacen("unit_width = \"30um\"", "unit_width = \"30.01um\"", 1),
            "bb_cap: xc: width 30.01um is outside 2um to 30um",
        ),
        (
            "no baseband units",
            base.replacen("units = 16", "units = 0", 1),
            "bb_cap: xc: 0 units is outside 1 to 64",
        ),
        (
            "no bench prediction",
            base.replacen("pm_deg = 88.4704\n", "", 1),
            "the prediction at ss_hot has no pm_deg, which the benches print",
        ),
    ];
    for (name, text, expected) in cases {
        println!("case {name}");
        assert_ne!(text, base, "{name} changed nothing");
        let sizing = write_sizing(&scratch, &format!("{}.toml", name.replace(' ', "_")), &text);
        let dir = scratch.join(&format!("{}_views", name.replace(' ', "_")));
        let output = algorn(&[
            "emit",
            "--sizing",
            sizing.to_str().unwrap(),
            "--spice",
            dir.to_str().unwrap(),
        ]);
        assert_refused(&output, 2, expected, &dir);
    }
}

// Emit the sizing `text` and run `bench` on if_feedback and if_cmfb
fn passive_figures(scratch: &Scratch, name: &str, text: &str) -> algorn::ngspice::Figures {
    let sizing = write_sizing(scratch, &format!("{name}.toml"), text);
    let dir = scratch.join(&format!("{name}_views"));
    let output = algorn(&[
        "emit",
        "--sizing",
        sizing.to_str().unwrap(),
        "--spice",
        dir.to_str().unwrap(),
    ]);
    assert!(output.status.success(), "{}", stderr(&output));
    let deck = format!(
        "* passive units\n.lib \"{}\" tt\n.include {}\n.include {}\n\
         xfb sp sn op on 0 if_feedback\n\
         ifb 0 sp 1m\nvsn sn 0 0\nrop op 0 1g\nron on 0 1g\n\
         xcm 0 0 0 cmc 0 0 0 if_cmfb\n\
         icm 0 cmc dc 0 ac 1\n\
         .control\nop\nlet rg = v(sp) / 1m\necho \"rg_ohm = $&rg\"\n\
         ac lin 1 1meg 1meg\nlet c = real(imag(1 / v(cmc)) / (2 * pi * 1e6))\n\
         echo \"cmc_f = $&c\"\n.endc\n.end\n",
        common::models().display(),
        dir.join("spice/if_feedback.spice").display(),
        dir.join("spice/if_cmfb.spice").display()
    );
    common::run_deck(name, &deck).unwrap()
}

/// The kit's passives take mult into their mismatch only, so a unit count
/// written as mult alone would leave the value as one unit's.
#[test]
fn passive_units_reach_the_simulator() {
    let scratch = Scratch::new("units");
    let base = std::fs::read_to_string(root().join(SIZING)).unwrap();
    let doubled = edit_device(&base, "xrg", |block| {
        block.replace("units = 1", "units = 2")
    });
    let doubled = edit_device(&doubled, "xcc", |block| {
        block.replace("units = 1", "units = 2")
    });

    let one = passive_figures(&scratch, "one", &base);
    let two = passive_figures(&scratch, "two", &doubled);
    let rg_ratio = two.get("rg_ohm").unwrap() / one.get("rg_ohm").unwrap();
    println!("Rg with two units over one: {rg_ratio:.4}");
    assert!((rg_ratio - 0.5).abs() < 0.005, "{rg_ratio}");

    // One unit more adds one 24 x 24 um plate, 2 fF/um2 by the kit's area term
    let added = two.get("cmc_f").unwrap() - one.get("cmc_f").unwrap();
    let corners =
        algorn::sweep::read_corners(&root().join("signoff/iq_slice.limits.toml")).unwrap();
    let tt = corners.iter().find(|corner| corner.name == "tt").unwrap();
    let typical = algorn::amplifier::Corner::new(tt).unwrap();
    let plate = typical.mim(24.0, 24.0);
    println!("one more xcc unit adds {added:.4e} F against {plate:.4e} F");
    assert!((added / plate - 1.0).abs() < 0.05, "{added} {plate}");
}
