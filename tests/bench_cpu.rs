// CPU timing script on a small sign-off tree

mod common;

use std::path::Path;
use std::process::{Command, Output};

use common::{root, Scratch};

const CONFIG: &str = r#"include = "limits.toml"

[[bench]]
name = "divider"
deck = "divider.sp"

[[bench]]
name = "charge"
deck = "charge.sp"

[[spec]]
name = "level"
figure = "divider.level_v"
max = 1

[[spec]]
name = "charged"
figure = "charge.end_v"
min = 0.5
samples = 2
"#;

const LIMITS: &str = r#"[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_hot"
process = "ss"
"#;

const DIVIDER: &str = "* divider
v1 in 0 1.8
r1 in out 1k
r2 out 0 1k
.control
op
let level = v(out)
echo \"level_v = $&level\"
.endc
.end
";

const CHARGE: &str = "* charge
v1 in 0 1.8
r1 in out 1k
c1 out 0 1n
.tran 10n 2u
.control
run
let last = out[length(out) - 1]
echo \"end_v = $&last\"
.endc
.end
";

/// A sign-off tree as `signoff run` leaves it: the configuration, the
/// values, the .spiceinit and each run folder with its deck and log.
fn tree(scratch: &Scratch) {
    let signoff = scratch.join("signoff");
    std::fs::create_dir_all(signoff.join("spice")).unwrap();
    std::fs::write(signoff.join("spice/.spiceinit"), "set num_threads=1\n").unwrap();
    scratch.write("config.toml", CONFIG);
    scratch.write("limits.toml", LIMITS);

    // Sign-off writes the values with CRLF line ends
    let mut values = String::from("row,where,value,unit,netlist\r\n");
    let runs: [(&str, &str, &str); 6] = [
        ("divider", "tt", DIVIDER),
        ("divider", "ss_hot", DIVIDER),
        ("charge", "tt_sample_1", CHARGE),
        ("charge", "tt_sample_2", CHARGE),
        ("charge", "ss_hot_sample_1", CHARGE),
        ("charge", "ss_hot_sample_2", CHARGE),
    ];
    for (bench, folder, deck) in runs {
        let run = signoff.join("spec").join(bench).join(folder);
        std::fs::create_dir_all(&run).unwrap();
        std::fs::write(run.join("run.sp"), deck).unwrap();
        let output = Command::new("ngspice")
            .args(["-b", "run.sp"])
            .current_dir(&run)
            .output()
            .unwrap();
        assert!(output.status.success(), "{bench} {folder} failed");
        std::fs::write(run.join("run.log"), &output.stdout).unwrap();
        let (row, unit) = if bench == "divider" {
            ("level", "V")
        } else {
            ("charged", "V")
        };
        let place = folder.replace("_sample_", " sample ");
        values.push_str(&format!("{row},{place},0.9,{unit},schematic\r\n"));
    }
    std::fs::create_dir_all(signoff.join("spec")).unwrap();
    std::fs::write(signoff.join("spec/values.csv"), values).unwrap();
}

/// Run the script on the tree, with ngspice or a stand-in.
fn bench_cpu(scratch: &Scratch, ngspice: &Path) -> Output {
    let output = Command::new(root().join("tools/bench_cpu.sh"))
        .env("BENCH_CPU_CONFIG", scratch.join("config.toml"))
        .env("BENCH_CPU_RUNS", scratch.join("signoff"))
        .env("BENCH_CPU_OUT", scratch.join("out"))
        .env("NGSPICE", ngspice)
        .current_dir(scratch.path())
        .output()
        .unwrap();
    println!(
        "bench_cpu.sh -> {:?}\n{}{}",
        output.status.code(),
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    output
}

fn refused(output: &Output, message: &str) {
    assert!(!output.status.success(), "the script passed");
    let said = String::from_utf8_lossy(&output.stderr);
    assert!(said.contains(message), "no \"{message}\" in: {said}");
}

#[test]
fn bench_cpu_times_each_corner_and_the_first_samples() {
    let scratch = Scratch::new("bench-cpu-clean");
    tree(&scratch);
    let output = bench_cpu(&scratch, Path::new("ngspice"));
    assert!(output.status.success());

    let table = std::fs::read_to_string(scratch.join("out/table.txt")).unwrap();
    let row = |bench: &str| -> Vec<String> {
        let line = table
            .lines()
            .find(|line| line.starts_with(bench))
            .unwrap_or_else(|| panic!("no {bench} in {table}"));
        line.split_whitespace().map(str::to_string).collect()
    };
    let divider = row("divider");
    assert_eq!(divider[1..4], ["schematic", "2", "2"]);
    assert_eq!(divider[6..], ["no", "transient"]);

    // Two samples at each corner, every one timed, and a rate per 2 us
    let charge = row("charge");
    assert_eq!(charge[1..4], ["schematic", "4", "4"]);
    let rate: f64 = charge[6].parse().unwrap();
    assert!(rate >= 0.0 && rate < 10.0, "{rate} CPU-s per simulated us");
    let runs = std::fs::read_to_string(scratch.join("out/runs.txt")).unwrap();
    for line in runs.lines().filter(|line| line.starts_with("charge ")) {
        let simulated: f64 = line.split_whitespace().nth(5).unwrap().parse().unwrap();
        println!("{line}");
        assert!((simulated - 2.0).abs() < 1e-9, "{simulated} us simulated");
    }
}

#[test]
fn bench_cpu_fails_on_a_missing_corner_folder() {
    let scratch = Scratch::new("bench-cpu-missing");
    tree(&scratch);
    std::fs::remove_dir_all(scratch.join("signoff/spec/divider/ss_hot")).unwrap();
    refused(
        &bench_cpu(&scratch, Path::new("ngspice")),
        "no run folder of divider at ss_hot",
    );
}

#[test]
fn bench_cpu_fails_on_missing_values() {
    let scratch = Scratch::new("bench-cpu-values");
    tree(&scratch);
    std::fs::remove_file(scratch.join("signoff/spec/values.csv")).unwrap();
    refused(
        &bench_cpu(&scratch, Path::new("ngspice")),
        "values.csv is missing",
    );
}

#[test]
fn bench_cpu_fails_on_an_unparsed_transient_time() {
    let scratch = Scratch::new("bench-cpu-garbled");
    tree(&scratch);
    let stand_in = scratch.write(
        "ngspice",
        "#!/bin/bash\nngspice \"$@\" | sed 's/^Transient analysis time = .*/Transient analysis time = none/'\n",
    );
    Command::new("chmod")
        .arg("+x")
        .arg(&stand_in)
        .status()
        .unwrap();
    refused(&bench_cpu(&scratch, &stand_in), "unparsed transient time");
}

#[test]
fn bench_cpu_fails_when_a_copy_prints_other_figures() {
    let scratch = Scratch::new("bench-cpu-figures");
    tree(&scratch);
    let log = scratch.join("signoff/spec/divider/tt/run.log");
    let text = std::fs::read_to_string(&log).unwrap();
    assert!(text.contains("level_v = 0.9\n"), "{text}");
    std::fs::write(&log, text.replace("level_v = 0.9\n", "level_v = 0.8\n")).unwrap();
    refused(
        &bench_cpu(&scratch, Path::new("ngspice")),
        "printed other figures than sign-off's run",
    );
}
