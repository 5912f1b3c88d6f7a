// Extraction and hand check of the feedback network

mod common;

use std::path::{Path, PathBuf};

use algorn::cells::amplifier::{if_feedback, FEEDBACK_PORTS};
use algorn::netlist::Device;
use algorn::sizing::Sizing;
use algorn::sweep;
use algorn::verify;
use common::{emit_and_extract, models, root, run_deck, Scratch};

const SIZING: &str = "tests/cases/sizing.toml";
const CELL: &str = "if_feedback";

/// Largest gap between the simulated unit and its closed form, the tolerance of LVS.
const HAND_TOLERANCE: f64 = 0.01;

/// One res_high_po of an extracted netlist, lengths in nm.
#[derive(Clone, Debug, PartialEq)]
struct Resistor {
    ends: [String; 2],
    body: String,
    width_nm: i64,
    length_nm: i64,
}

fn nanometres(text: &str, line: &str) -> Result<i64, String> {
    let microns: f64 = text
        .parse()
        .map_err(|_| format!("unreadable size {text:?} in {line:?}"))?;
    if !microns.is_finite() || microns <= 0.0 {
        return Err(format!("size {text:?} in {line:?} is not a length"));
    }
    Ok((microns * 1e3).round() as i64)
}

/// Every res_high_po of an extracted netlist, its width from the model's name or from w.
fn resistors(netlist: &str) -> Result<Vec<Resistor>, String> {
    let mut found = Vec::new();
    for line in netlist.lines().map(str::trim) {
        if !line.to_ascii_lowercase().contains("res_high_po") {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 6 || !words[0].starts_with(['X', 'x']) {
            return Err(format!("unreadable resistor line {line:?}"));
        }
        let model = words[4];
        let parameter = |name: &str| {
            words[5..]
                .iter()
                .find_map(|word| word.strip_prefix(&format!("{name}=")))
        };
        let length_nm = nanometres(
            parameter("l").ok_or_else(|| format!("no l in {line:?}"))?,
            line,
        )?;
        let width_nm = match model.strip_prefix("sky130_fd_pr__res_high_po") {
            Some("") => nanometres(
                parameter("w").ok_or_else(|| format!("no w in {line:?}"))?,
                line,
            )?,
            Some(suffix) => {
                let size = suffix
                    .strip_prefix('_')
                    .map(|size| size.replace('p', "."))
                    .ok_or_else(|| format!("unknown model {model} in {line:?}"))?;
                nanometres(&size, line)?
            }
            None => return Err(format!("unknown model {model} in {line:?}")),
        };
        found.push(Resistor {
            ends: [words[1].to_string(), words[2].to_string()],
            body: words[3].to_string(),
            width_nm,
            length_nm,
        });
    }
    if found.is_empty() {
        return Err("the netlist holds no res_high_po".to_string());
    }
    Ok(found)
}

/// The ends of a resistor with every inner net written as "*", in order.
fn signature(ends: [&str; 2]) -> [String; 2] {
    let mut named = ends.map(|net| {
        if FEEDBACK_PORTS.contains(&net) {
            net.to_string()
        } else {
            "*".to_string()
        }
    });
    named.sort();
    named
}

/// Each resistor of the schematic with its extracted match, found by the ports it touches, and
/// the dummies. Sizes that differ by a nanometre or more fail.
fn match_sizes<'a>(
    schematic: &[(String, [String; 2], i64, i64)],
    extracted: &'a [Resistor],
    dummy_length_nm: i64,
) -> Result<Vec<(String, &'a Resistor)>, String> {
    let mut matched = Vec::new();
    let mut dummies = 0;
    for resistor in extracted {
        if resistor.body != "vss" {
            return Err(format!("{resistor:?} has its body off vss"));
        }
        if resistor.ends == ["vss", "vss"] {
            if resistor.length_nm != dummy_length_nm {
                return Err(format!(
                    "a dummy is {} nm long, not {dummy_length_nm}",
                    resistor.length_nm
                ));
            }
            dummies += 1;
            continue;
        }
        let key = signature([&resistor.ends[0], &resistor.ends[1]]);
        let candidates: Vec<_> = schematic
            .iter()
            .filter(|(_, ends, _, _)| signature([&ends[0], &ends[1]]) == key)
            .collect();
        let [(name, _, width, length)] = candidates[..] else {
            return Err(format!(
                "{} schematic resistors touch {key:?}",
                candidates.len()
            ));
        };
        if (resistor.width_nm, resistor.length_nm) != (*width, *length) {
            return Err(format!(
                "{name} is sized {width} x {length} nm and extracted {} x {} nm",
                resistor.width_nm, resistor.length_nm
            ));
        }
        matched.push((name.clone(), resistor));
    }
    if matched.len() != schematic.len() || dummies != 2 {
        return Err(format!(
            "{} of {} resistors matched, {dummies} dummies",
            matched.len(),
            schematic.len()
        ));
    }
    Ok(matched)
}

/// The schematic's resistors as (name, ends, width, length).
fn schematic(sizing: &Sizing) -> Vec<(String, [String; 2], i64, i64)> {
    if_feedback(sizing)
        .unwrap()
        .devices
        .iter()
        .filter_map(|device| match device {
            Device::Passive(passive) => Some((
                passive.name.clone(),
                [
                    passive.plus.name().to_string(),
                    passive.minus.name().to_string(),
                ],
                passive.width_nm,
                passive.length_nm,
            )),
            _ => None,
        })
        .collect()
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))
}

/// Emit the views of a sizing and extract the network with sign-off's extraction.
fn extract(scratch: &Scratch, sizing: &Path) -> String {
    let (_, netlist) = emit_and_extract(scratch, sizing, CELL);
    for line in netlist.lines().filter(|line| line.contains("res_high_po")) {
        println!("  {line}");
    }
    netlist
}

fn sizing_with_rfn1(scratch: &Scratch, length: &str) -> PathBuf {
    let text = read(&root().join(SIZING)).unwrap();
    let mut inside = false;
    let mut edited = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if line.starts_with("name = ") {
                inside = line == "name = \"xrfn1\"";
            }
            if inside && line.starts_with("length = ") {
                edited += 1;
                return format!("length = \"{length}\"");
            }
            line.to_string()
        })
        .collect();
    assert_eq!(edited, 1, "the sizing holds no single xrfn1 length");
    scratch.write("sizing.toml", &(lines.join("\n") + "\n"))
}

fn check_extraction(sizing_path: &Path, netlist: &str) -> Vec<(String, Resistor)> {
    let sizing = Sizing::load(sizing_path).unwrap();
    let schematic = schematic(&sizing);
    let longest = schematic
        .iter()
        .map(|(_, _, _, length)| *length)
        .max()
        .unwrap();
    let extracted = resistors(netlist).unwrap();
    let matched = match_sizes(&schematic, &extracted, longest).unwrap();
    for (name, resistor) in &matched {
        println!(
            "{name}: extracted {} x {} nm, as sized",
            resistor.width_nm, resistor.length_nm
        );
    }
    matched
        .into_iter()
        .map(|(name, resistor)| (name, resistor.clone()))
        .collect()
}

#[test]
fn extracted_lengths_are_the_sized_ones() {
    let scratch = Scratch::new("feedback-lengths");
    let sizing = root().join(SIZING);
    let netlist = extract(&scratch, &sizing);
    check_extraction(&sizing, &netlist);
}

#[test]
fn a_longer_rfn1_extracts_at_its_length() {
    let scratch = Scratch::new("feedback-rfn1");
    let sizing = sizing_with_rfn1(&scratch, "10um");
    let netlist = extract(&scratch, &sizing);
    let matched = check_extraction(&sizing, &netlist);
    let rfn1 = matched.iter().find(|(name, _)| name == "rfn1").unwrap();
    assert_eq!(rfn1.1.length_nm, 10_000);
}

/// One res_high_po of the kit's continuous model at tt: the head and the body in series, the
/// body's temperature coefficients taken about 30 C.
fn unit_by_hand(width_um: f64, length_um: f64, celsius: f64) -> f64 {
    let rhead_ps = 345.8312;
    let sheet = 325.0;
    let weff = width_um - 0.001;
    let leff = length_um + 0.247;
    let head = rhead_ps / (weff + 0.1558);
    let delta = celsius - 30.0;
    let body = sheet * leff / weff * (1.0 + 0.514e-3 * delta + 0.122e-5 * delta * delta);
    head + body
}

/// Whether a simulated figure lies within the tolerance of its hand figure.
fn agrees(simulated: f64, hand: f64) -> bool {
    simulated.is_finite() && hand > 0.0 && ((simulated - hand) / hand).abs() <= HAND_TOLERANCE
}

#[test]
fn rf_unit_meets_the_sheet_resistance() {
    let scratch = Scratch::new("feedback-hand");
    let sizing_path = root().join(SIZING);
    let netlist = extract(&scratch, &sizing_path);
    let matched = check_extraction(&sizing_path, &netlist);
    let (_, rfp1) = matched.iter().find(|(name, _)| name == "rfp1").unwrap();
    let inner = rfp1
        .ends
        .iter()
        .find(|net| net.as_str() != "out_p")
        .unwrap();
    let extracted = scratch.write("if_feedback_extracted.spice", &netlist);

    // tt as sign-off and algorn verify load it
    let corners = sweep::read_corners(&root().join("signoff/iq_slice.limits.toml")).unwrap();
    let corner = corners
        .iter()
        .find(|corner| corner.name == verify::TYPICAL)
        .expect("the limits file has no tt corner");
    let library = models().parent().map(Path::to_path_buf).unwrap();
    let header = verify::corner_header(&library, corner).unwrap();

    // Push 100 uA into out_p with the other ports at ground, so only Rf of the p half carries it
    let deck = format!(
        "* rf unit of the extracted network\n{header}.include {}\n\
         xfb src_p src_n out_p out_n vss {CELL}\n\
         vsrc_p src_p 0 0\nvsrc_n src_n 0 0\nvout_n out_n 0 0\nvvss vss 0 0\n\
         iout_p 0 out_p 100u\n\
         .control\nop\n\
         let unit = (v(out_p) - v(xfb.{inner})) / 100u\n\
         let half = v(out_p) / 100u\n\
         echo \"unit_ohm = $&unit\"\necho \"half_ohm = $&half\"\n\
         .endc\n.end\n",
        extracted.display()
    );
    let figures = run_deck("feedback-hand", &deck).unwrap();
    let simulated = figures.get("unit_ohm").unwrap();
    let half = figures.get("half_ohm").unwrap();

    // Hand figure from the sizing, not from the extracted sizes
    let sizing = Sizing::load(&sizing_path).unwrap();
    let (_, _, width, length) = schematic(&sizing)
        .into_iter()
        .find(|(name, _, _, _)| name == "rfp1")
        .expect("the schematic has rfp1");
    let hand = unit_by_hand(width as f64 / 1e3, length as f64 / 1e3, corner.temp);
    println!(
        "rfp1 at tt: {simulated:.2} ohm simulated, {hand:.2} ohm in closed form ({:+.3} %), Rf {half:.2} ohm",
        (simulated / hand - 1.0) * 100.0
    );
    assert!(agrees(simulated, hand), "{simulated} against {hand}");
    assert!(agrees(half, 2.0 * hand), "Rf {half} against {}", 2.0 * hand);
}

#[test]
fn hand_figure_follows_size_and_temperature() {
    // A longer body reads more, a wider one less, and the body rises with temperature
    let base = unit_by_hand(1.41, 5.0, 27.0);
    println!("1.41 x 5 um at 27 C: {base:.2} ohm");
    assert!(unit_by_hand(1.41, 10.0, 27.0) > 1.8 * base);
    assert!(unit_by_hand(2.85, 5.0, 27.0) < 0.6 * base);
    assert!(unit_by_hand(1.41, 5.0, 125.0) > base);
    assert!((base - 1429.4).abs() < 0.1);
}

#[test]
fn agreement_stops_at_the_tolerance() {
    for (simulated, hand) in [(1000.0, 1009.0), (1009.0, 1000.0)] {
        assert!(agrees(simulated, hand), "{simulated} and {hand}");
    }
    for (simulated, hand) in [
        (1000.0, 1011.0),
        (1011.0, 1000.0),
        (2000.0, 1000.0),
        (f64::NAN, 1.0),
    ] {
        assert!(!agrees(simulated, hand), "{simulated} and {hand}");
    }
    println!("agreement holds to 1 % and no further");
}

const NETLIST: &str = "\
X0 net_a out_n vss sky130_fd_pr__res_high_po_1p41 l=5
X1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=5
X2 src_p src_n vss sky130_fd_pr__res_high_po w=1.41 l=5
X3 out_p net_b vss sky130_fd_pr__res_high_po_1p41 l=5
X4 net_a src_n vss sky130_fd_pr__res_high_po_1p41 l=5
X5 vss vss vss sky130_fd_pr__res_high_po_1p41 l=5
X6 src_p net_b vss sky130_fd_pr__res_high_po_1p41 l=5
Cw0 net_a out_n 1.975e-17
";

fn committed_schematic() -> Vec<(String, [String; 2], i64, i64)> {
    schematic(&Sizing::load(&root().join(SIZING)).unwrap())
}

#[test]
fn a_written_netlist_matches() {
    let extracted = resistors(NETLIST).unwrap();
    assert_eq!(extracted.len(), 7);
    let matched = match_sizes(&committed_schematic(), &extracted, 5000).unwrap();
    println!("matched {} resistors of the written netlist", matched.len());
}

#[test]
fn a_nanometre_off_fails() {
    for length in ["5.001", "4.999"] {
        let text = NETLIST.replace(
            "X3 out_p net_b vss sky130_fd_pr__res_high_po_1p41 l=5",
            &format!("X3 out_p net_b vss sky130_fd_pr__res_high_po_1p41 l={length}"),
        );
        let error =
            match_sizes(&committed_schematic(), &resistors(&text).unwrap(), 5000).unwrap_err();
        println!("l = {length}: {error}");
        assert!(error.contains("rfp1"));
    }
    let error =
        match_sizes(&committed_schematic(), &resistors(NETLIST).unwrap(), 5010).unwrap_err();
    assert!(error.contains("dummy"));
}

#[test]
fn missing_and_garbled_netlists_fail() {
    assert!(read(Path::new("/nonexistent/if_feedback.spice")).is_err());
    let cases = [
        ("", "no res_high_po"),
        ("X0 a b vss sky130_fd_pr__res_high_po_1p41\n", "unreadable"),
        ("X0 a b vss sky130_fd_pr__res_high_po_1p41 w=1\n", "no l"),
        (
            "X0 a b vss sky130_fd_pr__res_high_po_1p41 l=five\n",
            "unreadable size",
        ),
        (
            "X0 a b vss sky130_fd_pr__res_high_po_1p41 l=-5\n",
            "not a length",
        ),
        ("X0 a b vss sky130_fd_pr__res_high_po l=5\n", "no w"),
        (
            "X0 a b vss sky130_fd_pr__res_high_poly l=5\n",
            "unknown model",
        ),
    ];
    for (text, expected) in cases {
        let error = resistors(text).unwrap_err();
        println!("{text:?}: {error}");
        assert!(error.contains(expected), "{error} lacks {expected}");
    }

    // A missing resistor and a body off vss
    let short: String = NETLIST
        .lines()
        .filter(|line| !line.starts_with("X2"))
        .map(|line| format!("{line}\n"))
        .collect();
    assert!(match_sizes(&committed_schematic(), &resistors(&short).unwrap(), 5000).is_err());
    let floating = NETLIST.replace("X2 src_p src_n vss", "X2 src_p src_n sub");
    assert!(
        match_sizes(&committed_schematic(), &resistors(&floating).unwrap(), 5000)
            .unwrap_err()
            .contains("body")
    );
}
