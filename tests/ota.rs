// Extraction and matching of the OTA

mod common;

use std::collections::BTreeMap;
use std::path::Path;

use algorn::cells::ota::{self, TOP};
use algorn::cells::rows::DUMMY;
use algorn::layout::geometry::Rect;
use algorn::layout::layers::Layer;
use algorn::layout::rules::{M2_SPACE, M3_SPACE};
use algorn::netlist::Device;
use algorn::sizing::Sizing;
use common::{emit_and_extract, root, Scratch};

const SIZING: &str = "tests/cases/sizing.toml";

/// Largest distance between the centroids of the pair's two sides, nm.
const CENTROID_TOLERANCE: f64 = 5.0;

fn sizing() -> Sizing {
    Sizing::load(&root().join(SIZING)).unwrap()
}

/// Devices of an extracted netlist by model, each finger one device.
fn count_by_model(netlist: &str) -> Result<BTreeMap<String, usize>, String> {
    let mut counts = BTreeMap::new();
    for line in netlist.lines().map(str::trim) {
        if !line.starts_with(['X', 'x']) {
            continue;
        }
        let model = line
            .split_whitespace()
            .find(|word| word.starts_with("sky130_fd_pr__"))
            .ok_or_else(|| format!("no kit model in {line:?}"))?;
        let kind = ["nfet_01v8", "pfet_01v8", "res_high_po", "cap_mim_m3_1"]
            .into_iter()
            .find(|kind| model.contains(kind))
            .ok_or_else(|| format!("unknown model {model} in {line:?}"))?;
        *counts.entry(kind.to_string()).or_insert(0) += 1;
    }
    if counts.is_empty() {
        return Err("the netlist holds no devices".to_string());
    }
    Ok(counts)
}

/// Mean centre of some gates, nm.
fn centroid(gates: &[Rect]) -> Option<(f64, f64)> {
    if gates.is_empty() {
        return None;
    }
    let count = gates.len() as f64;
    let x = gates
        .iter()
        .map(|gate| (gate.x0 + gate.x1) as f64 / 2.0)
        .sum::<f64>()
        / count;
    let y = gates
        .iter()
        .map(|gate| (gate.y0 + gate.y1) as f64 / 2.0)
        .sum::<f64>()
        / count;
    Some((x, y))
}

/// Distance in x and in y between the centroids of two sets of gates, or why there is none.
fn centroid_gap(first: &[Rect], second: &[Rect]) -> Result<(f64, f64), String> {
    let a = centroid(first).ok_or("the first side has no gates")?;
    let b = centroid(second).ok_or("the second side has no gates")?;
    Ok(((a.0 - b.0).abs(), (a.1 - b.1).abs()))
}

fn within(gap: (f64, f64)) -> bool {
    gap.0 <= CENTROID_TOLERANCE && gap.1 <= CENTROID_TOLERANCE
}

#[test]
fn extracted_devices_follow_the_row_plans() {
    let sizing = sizing();
    let drawn = ota::draw(&sizing).unwrap();

    // Fingers and dummies of every row, resistors with their two dummies, capacitors
    let mut expected: BTreeMap<String, usize> = BTreeMap::new();
    for plan in &drawn.plans {
        let kind = match plan.kind {
            algorn::cells::amplifier::Kind::Nfet => "nfet_01v8",
            algorn::cells::amplifier::Kind::Pfet => "pfet_01v8",
            _ => panic!("row {} holds no transistors", plan.name),
        };
        let slots = plan.slots().count();
        println!("{}: {} ({slots} fingers)", plan.name, plan.pattern);
        *expected.entry(kind.to_string()).or_insert(0) += slots;
    }
    for device in &drawn.schematic.devices {
        if let Device::Passive(passive) = device {
            let kind = if passive.model.contains("res_high_po") {
                "res_high_po"
            } else {
                "cap_mim_m3_1"
            };
            *expected.entry(kind.to_string()).or_insert(0) += passive.units as usize;
        }
    }
    *expected.get_mut("res_high_po").unwrap() += 2;

    let scratch = Scratch::new("ota-extract");
    let (path, netlist) = emit_and_extract(&scratch, Path::new(SIZING), TOP);
    let found = count_by_model(&netlist).unwrap();
    println!("{}: {found:?}", path.display());
    println!("expected from the plans: {expected:?}");
    assert_eq!(found, expected);

    // Every dummy is shorted to one net
    let dummies: usize = drawn
        .plans
        .iter()
        .map(|plan| plan.slots().filter(|&slot| slot == DUMMY).count())
        .sum();
    let shorted = netlist
        .lines()
        .filter(|line| line.contains("fet_01v8"))
        .filter(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words[1..5].iter().all(|net| *net == words[1])
        })
        .count();
    println!("{shorted} shorted transistors, {dummies} dummies in the plans");
    assert_eq!(shorted, dummies);
}

#[test]
fn counting_refuses_a_garbled_netlist() {
    for (netlist, expected) in [
        ("", "no devices"),
        ("X1 a b c d nfet w=1 l=1\n", "no kit model"),
        (
            "X1 a b sky130_fd_pr__cap_mim_m3_2 w=1 l=1\n",
            "unknown model",
        ),
    ] {
        let error = count_by_model(netlist).unwrap_err();
        println!("{netlist:?}: {error}");
        assert!(error.contains(expected), "{error}");
    }
}

#[test]
fn pair_sides_share_one_centroid() {
    let drawn = ota::draw(&sizing()).unwrap();
    let positive = drawn.gates("xip");
    let negative = drawn.gates("xin");
    let fingers = |name: &str| {
        drawn
            .schematic
            .devices
            .iter()
            .find_map(|device| match device {
                Device::Mosfet(mosfet) if mosfet.name == name => Some(mosfet.multiplier as usize),
                _ => None,
            })
            .unwrap()
    };
    println!(
        "{} gates of xip and {} of xin drawn",
        positive.len(),
        negative.len()
    );
    assert_eq!(positive.len(), fingers("ip"));
    assert_eq!(negative.len(), fingers("in"));
    for gate in positive.iter().chain(&negative) {
        assert_eq!(gate.width(), 500, "{gate:?}");
    }
    let gap = centroid_gap(&positive, &negative).unwrap();
    println!(
        "centroids {:.1} nm apart in x and {:.1} nm in y",
        gap.0, gap.1
    );
    assert!(within(gap), "{gap:?}");

    // The upper row alone holds each side in one well, so its centroids part
    let top = positive
        .iter()
        .chain(&negative)
        .map(|gate| gate.y1)
        .max()
        .unwrap();
    let upper = |gates: &[Rect]| -> Vec<Rect> {
        gates
            .iter()
            .filter(|gate| gate.y1 == top)
            .copied()
            .collect()
    };
    let gap = centroid_gap(&upper(&positive), &upper(&negative)).unwrap();
    println!("upper row alone: {:.1} nm apart in x", gap.0);
    assert!(!within(gap));
}

#[test]
fn centroid_gap_is_judged_in_both_directions() {
    let gate = |x: i64, y: i64| Rect::new(x, y, x + 500, y + 1000);
    let base = [gate(0, 0), gate(2000, 5000)];
    for (dx, dy, inside) in [(5, 0, true), (0, 5, true), (6, 0, false), (0, -6, false)] {
        let shifted = [gate(dx, dy), gate(2000 + dx, 5000 + dy)];
        for (first, second) in [(&base, &shifted), (&shifted, &base)] {
            let gap = centroid_gap(first, second).unwrap();
            println!("shift ({dx}, {dy}): {gap:?}");
            assert_eq!(within(gap), inside);
        }
    }
    assert!(centroid_gap(&[], &base).is_err());
    assert!(centroid_gap(&base, &[]).is_err());
}

#[test]
fn every_port_is_labelled_once_at_the_edge() {
    let drawn = ota::draw(&sizing()).unwrap();
    let top = drawn.library.cell(TOP).unwrap();
    let bounds = drawn.bounds;
    println!(
        "{TOP}: {:.2} x {:.2} um",
        bounds.width() as f64 / 1e3,
        bounds.height() as f64 / 1e3
    );
    for port in algorn::cells::amplifier::OTA_PORTS {
        let pin = top.port_pin(port).unwrap();
        println!("{port} on {} at {:?}", pin.layer.name(), pin.rect);
        assert!(
            pin.rect.reaches_edge_of(&bounds),
            "{port} is not at the cell edge"
        );
    }
    assert_eq!(top.labels.len(), algorn::cells::amplifier::OTA_PORTS.len());
}

#[test]
fn routing_keeps_nets_apart() {
    let drawn = ota::draw(&sizing()).unwrap();
    for (index, (net, layer, rect)) in drawn.wiring.iter().enumerate() {
        for (other, other_layer, other_rect) in &drawn.wiring[index + 1..] {
            if net != other && layer == other_layer {
                let space = match layer {
                    Layer::Met2 => M2_SPACE.nm,
                    _ => M3_SPACE.nm,
                };
                assert!(
                    rect.grow(space).intersection(other_rect).is_none(),
                    "{net} and {other} on {} at {rect:?} and {other_rect:?}",
                    layer.name()
                );
            }
        }
    }
    let mut lengths: BTreeMap<&str, i64> = BTreeMap::new();
    for (net, _, rect) in &drawn.wiring {
        *lengths.entry(net.as_str()).or_insert(0) += rect.width().max(rect.height());
    }
    for (net, length) in &lengths {
        println!("{net}: {:.1} um of met2 and met3", *length as f64 / 1e3);
    }
    println!(
        "{} wires of {} nets keep their spaces",
        drawn.wiring.len(),
        lengths.len()
    );
}

/// Largest spread of a p/n pair's capacitance, or of a coupling and its mirror, over their mean.
const PAIR_SPREAD: f64 = 0.05;

/// Wiring capacitances of a netlist's `C` lines, in fF, by the two nets sorted.
fn couplings(netlist: &str) -> Result<BTreeMap<(String, String), f64>, String> {
    let mut found = BTreeMap::new();
    for line in netlist.lines().map(str::trim) {
        if !line.starts_with(['C', 'c']) {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let [_, first, second, value, ..] = words.as_slice() else {
            return Err(format!("unreadable capacitor line {line:?}"));
        };
        let farads: f64 = value
            .parse()
            .map_err(|_| format!("unreadable value in {line:?}"))?;
        let mut key = [first.to_string(), second.to_string()];
        key.sort();
        let [a, b] = key;
        *found.entry((a, b)).or_insert(0.0) += farads * 1e15;
    }
    if found.is_empty() {
        return Err("the netlist holds no wiring capacitance".to_string());
    }
    Ok(found)
}

/// The partner of a p or n net among `nets`, if it has one.
fn partner(net: &str, nets: &[&str]) -> Option<String> {
    let (stem, last) = net.split_at(net.len().checked_sub(1)?);
    let other = match last {
        "p" => format!("{stem}n"),
        "n" => format!("{stem}p"),
        _ => return None,
    };
    nets.contains(&other.as_str()).then_some(other)
}

/// Every p/n pair whose total capacitance, or any coupling whose mirror, lies more than
/// `PAIR_SPREAD` from their mean, with both figures in fF.
fn pair_misses(couplings: &BTreeMap<(String, String), f64>) -> Vec<String> {
    let mut nets: Vec<&str> = couplings
        .keys()
        .flat_map(|(a, b)| [a.as_str(), b.as_str()])
        .collect();
    nets.sort();
    nets.dedup();
    let mirror = |net: &str| partner(net, &nets).unwrap_or_else(|| net.to_string());
    let spread = |a: f64, b: f64| (a - b).abs() / ((a + b) / 2.0);
    let mut misses = Vec::new();

    // Totals of each pair
    let total = |net: &str| -> f64 {
        couplings
            .iter()
            .filter(|((a, b), _)| a == net || b == net)
            .map(|(_, value)| value)
            .sum()
    };
    for net in nets.iter().filter(|net| net.ends_with('p')) {
        if let Some(other) = partner(net, &nets) {
            let (p, n) = (total(net), total(&other));
            if spread(p, n) > PAIR_SPREAD {
                misses.push(format!("{net} {p:.3} and {other} {n:.3} in total"));
            }
        }
    }

    // Each coupling against its mirror, once a pair
    let mut seen = std::collections::BTreeSet::new();
    for ((a, b), value) in couplings {
        let mut key = [mirror(a), mirror(b)];
        key.sort();
        let [ma, mb] = key;
        if (&ma, &mb) == (a, b) || seen.contains(&(a.clone(), b.clone())) {
            continue;
        }
        seen.insert((ma.clone(), mb.clone()));
        let other = couplings
            .get(&(ma.clone(), mb.clone()))
            .copied()
            .unwrap_or(0.0);
        if spread(*value, other) > PAIR_SPREAD {
            misses.push(format!("{a}-{b} {value:.3} and {ma}-{mb} {other:.3}"));
        }
    }
    misses
}

/// Row of signoff/pending that lists the spread of the extracted halves as a miss.
const PAIRS_MISS: &str = "algorn:test:paired_nets_match_their_partners";

#[test]
fn paired_nets_match_their_partners() {
    let scratch = Scratch::new("ota-pairs");
    let (path, netlist) = emit_and_extract(&scratch, Path::new(SIZING), TOP);
    let found = couplings(&netlist).unwrap();
    println!("{}: {} wiring capacitances", path.display(), found.len());
    let misses = pair_misses(&found);
    for miss in &misses {
        println!("  {miss}");
    }

    // A miss must stand in the pending list, and a listed miss must still miss
    let pending = std::fs::read_to_string("signoff/pending").expect("signoff/pending");
    let listed = pending
        .lines()
        .any(|line| line.split_whitespace().next() == Some(PAIRS_MISS));
    println!(
        "{} p/n pairs more than 5 % apart, {}",
        misses.len(),
        if listed {
            "listed in signoff/pending"
        } else {
            "not listed"
        }
    );
    if misses.is_empty() {
        assert!(
            !listed,
            "every pair matches, so the row {PAIRS_MISS} is stale"
        );
    } else {
        assert!(
            listed,
            "{} p/n pairs more than 5 % apart and no row {PAIRS_MISS}",
            misses.len()
        );
    }
}

#[test]
fn pair_spread_is_judged_both_ways() {
    let netlist = |total_p: f64, total_n: f64, cross_p: f64, cross_n: f64| {
        format!(
            "Cw0 in_p vss {total_p}e-15\nCw1 in_n vss {total_n}e-15\n\
             Cw2 in_p src_n {cross_p}e-15\nCw3 src_p in_n {cross_n}e-15\n\
             Cw4 src_p vss 10e-15\nCw5 src_n vss 10e-15\n"
        )
    };

    // Just under 5 % passes and just over fails, with either half larger
    for (low, high, caught) in [(9.76, 10.24, false), (9.75, 10.26, true)] {
        for (p, n) in [(low, high), (high, low)] {
            let found = couplings(&netlist(p, n, 1.0, 1.0)).unwrap();
            let misses = pair_misses(&found);
            println!("in_p {p} fF and in_n {n} fF to vss: {misses:?}");
            assert_eq!(!misses.is_empty(), caught);
            let found = couplings(&netlist(10.0, 10.0, p / 10.0, n / 10.0)).unwrap();
            let misses = pair_misses(&found);
            println!(
                "in_p-src_n {} fF and in_n-src_p {} fF: {misses:?}",
                p / 10.0,
                n / 10.0
            );
            assert_eq!(!misses.is_empty(), caught);
        }
    }

    // A coupling without its mirror is a miss
    let found =
        couplings("Cw0 in_p src_n 1e-15\nCw1 in_n vss 1e-15\nCw2 in_p vss 1e-15\n").unwrap();
    let misses = pair_misses(&found);
    println!("lone coupling: {misses:?}");
    assert!(misses.iter().any(|miss| miss.contains("in_p-src_n")));
}

#[test]
fn couplings_refuse_a_garbled_netlist() {
    for netlist in ["", "Cw0 a b\n", "Cw0 a b many\n"] {
        let error = couplings(netlist).unwrap_err();
        println!("{netlist:?}: {error}");
    }
}
