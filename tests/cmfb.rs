// Extraction of the common-mode cell

mod common;

use std::collections::BTreeMap;

use algorn::cells::amplifier::{if_cmfb, Kind};
use algorn::cells::cmfb::plans;
use algorn::cells::rows::RowPlan;
use algorn::sizing::Sizing;
use common::{emit_and_extract, root, Scratch};

const SIZING: &str = "tests/cases/sizing.toml";
const CELL: &str = "if_cmfb";

/// Largest difference between the outputs' wiring capacitances to `sense`, over their mean.
const SENSE_COUPLING_SPREAD: f64 = 0.05;

/// Kind of each model the cell holds.
const KINDS: [(&str, &str); 4] = [
    ("sky130_fd_pr__nfet_01v8", "nfet"),
    ("sky130_fd_pr__pfet_01v8", "pfet"),
    ("sky130_fd_pr__res_high_po", "res_high_po"),
    ("sky130_fd_pr__cap_mim_m3_1", "cap_mim_m3_1"),
];

/// One device of an extracted netlist: its kind and its nets.
#[derive(Debug, Clone, PartialEq)]
struct Extracted {
    kind: &'static str,
    nets: Vec<String>,
}

/// Every device of an extracted netlist, and the wiring capacitors as (net, net, farads).
fn read_netlist(netlist: &str) -> Result<(Vec<Extracted>, Vec<(String, String, f64)>), String> {
    let mut devices = Vec::new();
    let mut wiring = Vec::new();
    for line in netlist.lines().map(str::trim) {
        let lower = line.to_ascii_lowercase();
        if line.is_empty()
            || line.starts_with('*')
            || lower.starts_with(".subckt")
            || lower == ".ends"
            || lower.starts_with(".ends ")
        {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match line.chars().next() {
            Some('X' | 'x') => {
                let Some(at) = words
                    .iter()
                    .position(|word| word.starts_with("sky130_fd_pr__"))
                else {
                    return Err(format!("no model in {line:?}"));
                };
                let model = words[at];
                let Some((_, kind)) = KINDS.iter().find(|(prefix, _)| model.starts_with(prefix))
                else {
                    return Err(format!("unknown model {model} in {line:?}"));
                };
                if at < 3 {
                    return Err(format!("too few nets in {line:?}"));
                }
                devices.push(Extracted {
                    kind,
                    nets: words[1..at].iter().map(|net| net.to_string()).collect(),
                });
            }
            Some('C' | 'c') if words.len() == 4 => {
                let farads: f64 = words[3]
                    .parse()
                    .map_err(|_| format!("unreadable capacitance in {line:?}"))?;
                wiring.push((words[1].to_string(), words[2].to_string(), farads));
            }
            _ => return Err(format!("unparsed line {line:?}")),
        }
    }
    if devices.is_empty() {
        return Err("the netlist holds no device".to_string());
    }
    Ok((devices, wiring))
}

/// Devices and dummies by kind.
fn count(devices: &[Extracted]) -> BTreeMap<&'static str, (u32, u32)> {
    let mut counts = BTreeMap::new();
    for device in devices {
        let entry = counts.entry(device.kind).or_insert((0, 0));
        entry.0 += 1;
        if device.nets.iter().all(|net| *net == device.nets[0]) {
            entry.1 += 1;
        }
    }
    counts
}

/// Devices and dummies by kind that the cell must hold: every finger and dummy of its two rows,
/// each sense resistor with the row's two dummies, and the three capacitors.
fn expected(rows: &[RowPlan]) -> BTreeMap<&'static str, (u32, u32)> {
    let mut counts = BTreeMap::new();
    for row in rows {
        let kind = match row.kind {
            Kind::Nfet => "nfet",
            _ => "pfet",
        };
        counts.insert(kind, (row.slots().count() as u32, row.dummies()));
    }
    counts.insert("res_high_po", (4, 2));
    counts.insert("cap_mim_m3_1", (3, 0));
    counts
}

fn compare(
    found: &BTreeMap<&'static str, (u32, u32)>,
    expected: &BTreeMap<&'static str, (u32, u32)>,
) -> Result<(), String> {
    let mut misses = Vec::new();
    for (kind, want) in expected {
        let got = found.get(kind).copied().unwrap_or((0, 0));
        if got != *want {
            misses.push(format!(
                "{kind}: {} devices with {} dummies, not {} with {}",
                got.0, got.1, want.0, want.1
            ));
        }
    }
    for kind in found.keys().filter(|kind| !expected.contains_key(*kind)) {
        misses.push(format!("{kind} is not expected"));
    }
    if misses.is_empty() {
        Ok(())
    } else {
        Err(misses.join("; "))
    }
}

/// Wiring capacitance between two nets, in either order, which must be there.
fn between(wiring: &[(String, String, f64)], a: &str, b: &str) -> Result<f64, String> {
    let total: Vec<f64> = wiring
        .iter()
        .filter(|(x, y, _)| (x == a && y == b) || (x == b && y == a))
        .map(|(_, _, farads)| *farads)
        .collect();
    if total.is_empty() {
        return Err(format!("no wiring capacitance between {a} and {b}"));
    }
    Ok(total.iter().sum())
}

/// Spread of the outputs' wiring capacitances to `sense` over their mean.
fn sense_spread(wiring: &[(String, String, f64)]) -> Result<(f64, f64, f64), String> {
    let p = between(wiring, "out_p", "sense")?;
    let n = between(wiring, "out_n", "sense")?;
    let spread = (p - n).abs() / ((p + n) / 2.0);
    if spread > SENSE_COUPLING_SPREAD {
        return Err(format!(
            "out_p and out_n couple {:.3} and {:.3} fF to sense, {:.1} % apart",
            p * 1e15,
            n * 1e15,
            spread * 100.0
        ));
    }
    Ok((p, n, spread))
}

fn sizing() -> Sizing {
    Sizing::load(&root().join(SIZING)).unwrap()
}

fn rows() -> Vec<RowPlan> {
    let sizing = sizing();
    plans(&sizing, &if_cmfb(&sizing).unwrap()).unwrap().to_vec()
}

#[test]
fn extraction_holds_every_finger_and_dummy() {
    let scratch = Scratch::new("cmfb-devices");
    let (_, netlist) = emit_and_extract(&scratch, &root().join(SIZING), CELL);
    let (devices, wiring) = read_netlist(&netlist).unwrap();
    let found = count(&devices);
    let rows = rows();
    for row in &rows {
        println!("row {}: {}", row.name, row.pattern);
    }
    for (kind, (devices, dummies)) in &found {
        println!("extracted {kind}: {devices} devices, {dummies} of them dummies");
    }
    compare(&found, &expected(&rows)).unwrap();

    // Dummies lie on the body net of their place
    for device in devices
        .iter()
        .filter(|device| device.nets.iter().all(|net| *net == device.nets[0]))
    {
        let body = if device.kind == "pfet" { "vdd" } else { "vss" };
        assert_eq!(device.nets[0], body, "{device:?}");
    }

    let (p, n, spread) = sense_spread(&wiring).unwrap();
    println!(
        "out_p and out_n couple {:.3} and {:.3} fF to sense, {:.2} % apart",
        p * 1e15,
        n * 1e15,
        spread * 100.0
    );
}

const NETLIST: &str = "\
* if_cmfb
.subckt if_cmfb out_p out_n vcm cmc ibias_cm vdd vss
X0 cmc sense tail vss sky130_fd_pr__nfet_01v8 w=6.19 l=1
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6.19 l=1
X2 out_p sense vss sky130_fd_pr__res_high_po_1p41 l=98.1
X3 out_p sense sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
Cw0 out_p sense 3.00e-15
Cw1 sense out_n 3.10e-15
.ends
";

#[test]
fn counts_read_from_a_netlist() {
    let (devices, wiring) = read_netlist(NETLIST).unwrap();
    let found = count(&devices);
    println!("{found:?}");
    assert_eq!(found["nfet"], (2, 1));
    assert_eq!(found["res_high_po"], (1, 0));
    assert_eq!(found["cap_mim_m3_1"], (1, 0));
    assert_eq!(between(&wiring, "out_n", "sense").unwrap(), 3.10e-15);
}

#[test]
fn one_device_more_or_less_fails() {
    let rows = rows();
    let want = expected(&rows);
    for (kind, change) in [
        ("nfet", -1),
        ("pfet", 1),
        ("res_high_po", -1),
        ("cap_mim_m3_1", 1),
    ] {
        let mut found = want.clone();
        let entry = found.get_mut(kind).unwrap();
        entry.0 = entry.0.checked_add_signed(change).unwrap();
        let error = compare(&found, &want).unwrap_err();
        println!("{kind} {change:+}: {error}");
        assert!(error.contains(kind));
    }

    // A dummy drawn as a device, and a kind that is not expected
    let mut found = want.clone();
    found.get_mut("nfet").unwrap().1 -= 1;
    assert!(compare(&found, &want).is_err());
    found = want.clone();
    found.insert("extra", (1, 0));
    assert!(compare(&found, &want).unwrap_err().contains("extra"));
    compare(&want, &want).unwrap();
}

#[test]
fn garbled_or_empty_netlists_fail() {
    for (case, text, expected) in [
        ("no model", "X0 a b c d nfet w=1 l=1\n", "no model"),
        (
            "unknown model",
            "X0 a b c sky130_fd_pr__diode_pw2nd_05v5 a=1\n",
            "unknown model",
        ),
        (
            "too few nets",
            "X0 a sky130_fd_pr__nfet_01v8\n",
            "too few nets",
        ),
        ("resistor line", "R0 a b 10\n", "unparsed line"),
        (
            "bad capacitance",
            "X0 a b c d sky130_fd_pr__nfet_01v8\nC0 a b many\n",
            "unreadable",
        ),
        ("empty", "* nothing\n.subckt x a\n.ends\n", "no device"),
    ] {
        let error = read_netlist(text).unwrap_err();
        println!("{case}: {error}");
        assert!(error.contains(expected), "{case}: {error}");
    }
}

#[test]
fn sense_coupling_spread_holds_its_limit_both_ways() {
    let wiring = |p: f64, n: f64| {
        vec![
            ("out_p".to_string(), "sense".to_string(), p),
            ("sense".to_string(), "out_n".to_string(), n),
        ]
    };

    // Under 5 % of the mean passes, and a little over fails, with either output larger
    let (low, high) = (2.93e-15, 3.07e-15);
    for (p, n) in [(low, high), (high, low)] {
        let (_, _, spread) = sense_spread(&wiring(p, n)).unwrap();
        println!("{p:e} and {n:e}: {:.3} %", spread * 100.0);
    }
    let (low, high) = (2.92e-15, 3.08e-15);
    for (p, n) in [(low, high), (high, low)] {
        let error = sense_spread(&wiring(p, n)).unwrap_err();
        println!("{p:e} and {n:e}: {error}");
    }
    let missing = vec![("out_p".to_string(), "sense".to_string(), 3e-15)];
    assert!(sense_spread(&missing).unwrap_err().contains("out_n"));
}
