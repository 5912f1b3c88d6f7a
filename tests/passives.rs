// Hand checks of the baseband capacitor

mod common;

use std::path::{Path, PathBuf};

use algorn::amplifier::Corner;
use algorn::cells::bb_cap;
use algorn::layout::geometry::{Library, Rect};
use algorn::layout::layers::Layer;
use algorn::ngspice::{self, Figures};
use algorn::sizing::Sizing;
use algorn::sweep;
use algorn::verify;
use common::{emit_and_extract, root, Scratch};

const SIZING: &str = "tests/cases/sizing.toml";
const MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Gap allowed between the device part of the simulated capacitance and the
/// closed form. The perimeter term is 1 % of a 30 um unit, so a tenth of
/// that catches a model read without it.
const DEVICE_TOLERANCE: f64 = 1e-3;

/// Gap allowed between the bottom plate's substrate capacitance and its
/// area and perimeter terms.
const SUBSTRATE_TOLERANCE: f64 = 0.02;

/// Gap allowed between a simulated plate parasitic and the netlist's own sum.
const NETLIST_TOLERANCE: f64 = 0.01;

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the hand checks"))
}

/// The relative gap of `value` from `expected`, refused where the expected
/// value is not a positive finite number.
fn gap(value: f64, expected: f64) -> Result<f64, String> {
    if !(expected.is_finite() && expected > 0.0 && value.is_finite()) {
        return Err(format!("cannot compare {value} with {expected}"));
    }
    Ok((value - expected).abs() / expected)
}

fn assert_within(what: &str, value: f64, expected: f64, tolerance: f64) {
    let gap = gap(value, expected).unwrap_or_else(|error| panic!("{what}: {error}"));
    println!(
        "  {what}: {value:.6e} against {expected:.6e}, {:.3} % apart (limit {:.3} %)",
        gap * 100.0,
        tolerance * 100.0
    );
    assert!(gap <= tolerance, "{what} is {:.3} % off", gap * 100.0);
}

/// Whether `value` lies between two finite bounds, the lower one first.
fn between(value: f64, low: f64, high: f64) -> Result<bool, String> {
    if !(value.is_finite() && low.is_finite() && high.is_finite() && low <= high) {
        return Err(format!("cannot place {value} between {low} and {high}"));
    }
    Ok(low <= value && value <= high)
}

// Kit parameters

/// The nominal value of a `.param NAME = {VALUE+corner_factor*...}` line of
/// the kit's combined models, the ones sign-off simulates.
fn combined_parameter(text: &str, name: &str) -> Result<f64, String> {
    let line = text
        .lines()
        .find(|line| {
            line.strip_prefix(".param ")
                .and_then(|rest| rest.trim_start().strip_prefix(name))
                .is_some_and(|rest| rest.trim_start().starts_with('='))
        })
        .ok_or_else(|| format!("no .param {name}"))?;
    let value = line
        .split_once('{')
        .and_then(|(_, rest)| rest.split_once("+corner_factor"))
        .map(|(value, _)| value.trim())
        .ok_or_else(|| format!("cannot read \"{line}\""))?;
    value
        .parse::<f64>()
        .ok()
        .filter(|value| value.is_finite() && *value > 0.0)
        .ok_or_else(|| format!("{name} = \"{value}\" is not a positive number"))
}

/// Area capacitance (F/um2) and growth of each side (um) of cap_mim_m3_1 at
/// the nominal capacitor corner.
fn mim_parameters() -> (f64, f64) {
    let path = pdk_root().join("sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice");
    let text = std::fs::read_to_string(&path)
        .unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let read = |name| combined_parameter(&text, name).unwrap_or_else(|error| panic!("{error}"));
    (read("sw_cap_mim_ca"), read("sw_cap_mim_dw") * 1e6)
}

/// The first coefficient of Magic's extract section whose line starts with
/// `words`, in aF/um2 or aF/um.
fn magic_coefficient(text: &str, words: &[&str]) -> Result<f64, String> {
    let section = text
        .split_once("\nextract\n")
        .ok_or("no extract section")?
        .1;
    let line = section
        .lines()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .find(|tokens| tokens.len() == words.len() + 1 && tokens[..words.len()] == *words)
        .ok_or_else(|| format!("no line {}", words.join(" ")))?;
    line[words.len()]
        .parse::<f64>()
        .ok()
        .filter(|value| value.is_finite() && *value > 0.0)
        .ok_or_else(|| format!("cannot read the value of {}", line.join(" ")))
}

fn magic_technology() -> String {
    let path = pdk_root().join("sky130A/libs.tech/magic/sky130A.tech");
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// Capacitance of `units` parallel units of `width` by `length` um, and its
/// perimeter part alone.
fn closed_form(
    area_f_per_um2: f64,
    growth_um: f64,
    width: f64,
    length: f64,
    units: u32,
) -> (f64, f64) {
    let units = f64::from(units);
    let total = units * area_f_per_um2 * (width + growth_um) * (length + growth_um);
    let perimeter = units * area_f_per_um2 * growth_um * (width + length);
    (total, perimeter)
}

// Geometry

/// Area (nm2) and perimeter (nm) of the union of `rects`.
fn union_outline(rects: &[Rect]) -> (i64, i64) {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let (columns, rows) = (xs.len().saturating_sub(1), ys.len().saturating_sub(1));
    let mut filled = vec![false; columns * rows];
    for r in rects {
        let x0 = xs.binary_search(&r.x0).unwrap();
        let x1 = xs.binary_search(&r.x1).unwrap();
        let y0 = ys.binary_search(&r.y0).unwrap();
        let y1 = ys.binary_search(&r.y1).unwrap();
        for row in y0..y1 {
            for column in x0..x1 {
                filled[row * columns + column] = true;
            }
        }
    }
    let at = |column: isize, row: isize| {
        column >= 0
            && row >= 0
            && (column as usize) < columns
            && (row as usize) < rows
            && filled[row as usize * columns + column as usize]
    };
    let (mut area, mut perimeter) = (0, 0);
    for row in 0..rows {
        for column in 0..columns {
            if !filled[row * columns + column] {
                continue;
            }
            let width = xs[column + 1] - xs[column];
            let height = ys[row + 1] - ys[row];
            area += width * height;
            let (c, r) = (column as isize, row as isize);
            perimeter += [
                (c - 1, r, height),
                (c + 1, r, height),
                (c, r - 1, width),
                (c, r + 1, width),
            ]
            .iter()
            .filter(|&&(c, r, _)| !at(c, r))
            .map(|&(_, _, side)| side)
            .sum::<i64>();
        }
    }
    (area, perimeter)
}

fn layer_rects(library: &Library, top: &str, layer: Layer) -> Vec<Rect> {
    library
        .flatten(top)
        .into_iter()
        .filter(|shape| shape.layer == layer)
        .map(|shape| shape.rect)
        .collect()
}

// Extracted netlist

/// What Magic extracted: the MiM units as (w, l) in um, and the wiring
/// capacitance between the plates and from each plate to the substrate, F.
#[derive(Debug, Default, PartialEq)]
struct Extracted {
    units: Vec<(f64, f64)>,
    top_bot: f64,
    top_substrate: f64,
    bot_substrate: f64,
}

fn read_extracted(text: &str) -> Result<Extracted, String> {
    let mut extracted = Extracted::default();
    let mut inside = false;
    for line in text.lines().map(str::trim) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let lower = first.to_ascii_lowercase();
        if lower == ".subckt" {
            inside = words.get(1) == Some(&"bb_cap");
            continue;
        }
        if lower == ".ends" || lower.starts_with('*') || !inside {
            continue;
        }
        match lower.chars().next() {
            Some('x') => {
                if words.len() != 6 || words[3] != MODEL {
                    return Err(format!("unexpected device \"{line}\""));
                }
                let size = |key: &str| {
                    words[4..]
                        .iter()
                        .find_map(|word| word.strip_prefix(key))
                        .and_then(|value| value.parse::<f64>().ok())
                        .ok_or_else(|| format!("no {key} in \"{line}\""))
                };
                if (words[1], words[2]) != ("top", "bot") {
                    return Err(format!("plates out of order in \"{line}\""));
                }
                extracted.units.push((size("w=")?, size("l=")?));
            }
            Some('c') => {
                if words.len() != 4 {
                    return Err(format!("cannot read \"{line}\""));
                }
                let farads = words[3]
                    .parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite() && *value >= 0.0)
                    .ok_or_else(|| format!("cannot read the value of \"{line}\""))?;
                let joins = |net: &str| words[1..3].contains(&net);
                match (joins("top"), joins("bot")) {
                    (true, true) => extracted.top_bot += farads,
                    (true, false) => extracted.top_substrate += farads,
                    (false, true) => extracted.bot_substrate += farads,
                    (false, false) => return Err(format!("\"{line}\" joins neither plate")),
                }
            }
            Some('r') => {}
            _ => return Err(format!("cannot read \"{line}\"")),
        }
    }
    if extracted.units.is_empty() {
        return Err("no MiM unit in the extracted bb_cap".to_string());
    }
    Ok(extracted)
}

/// Emit the committed sizing's views into `scratch` and extract bb_cap there.
fn extract(scratch: &Scratch) -> (PathBuf, String) {
    emit_and_extract(scratch, &root().join(SIZING), "bb_cap")
}

/// The capacitance between the plates and from each plate to ground, from
/// three AC runs at 1 MHz: top driven, bottom driven, and both driven.
fn simulate(scratch: &Scratch, netlist: &Path) -> Figures {
    let corners = sweep::read_corners(&root().join("signoff/iq_slice.limits.toml")).unwrap();
    let corner = corners
        .into_iter()
        .find(|corner| corner.name == verify::TYPICAL)
        .expect("the limits file has no tt corner");
    let library: PathBuf = common::models().parent().map(Path::to_path_buf).unwrap();
    let header = verify::corner_header(&library, &corner).unwrap();
    let deck = format!(
        "bb_cap extracted, plate capacitances at tt
{header}.include {}
vtop top_driven 0 dc 0 ac 1
xtop top_driven 0 bb_cap
vbot bot_driven 0 dc 0 ac 1
xbot 0 bot_driven bb_cap
vboth both 0 dc 0 ac 1
xboth both both bb_cap
.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let ctop = -imag(i(vtop))/omega
let cbot = -imag(i(vbot))/omega
let cboth = -imag(i(vboth))/omega
let c_plates = (ctop + cbot - cboth)/2
let c_top_ground = ctop - c_plates
let c_bot_ground = cbot - c_plates
echo c_plates = $&c_plates
echo c_top_ground = $&c_top_ground
echo c_bot_ground = $&c_bot_ground
.endc
.end
",
        netlist.display()
    );
    println!("simulating {} at tt", netlist.display());
    ngspice::run("ngspice", &deck, &scratch.join("ac")).unwrap_or_else(|error| panic!("{error}"))
}

#[test]
fn extracted_capacitance_matches_the_closed_form() {
    let scratch = Scratch::new("passives");
    let sizing = Sizing::load(&root().join(SIZING)).unwrap();
    let (netlist, text) = extract(&scratch);
    let extracted = read_extracted(&text).unwrap();
    let figures = simulate(&scratch, &netlist);
    let simulated = |name| figures.get(name).unwrap_or_else(|error| panic!("{error}"));
    let (plates, top_ground, bot_ground) = (
        simulated("c_plates"),
        simulated("c_top_ground"),
        simulated("c_bot_ground"),
    );

    // Every unit as sized
    let sized = &sizing.bb_cap;
    let (width, length) = (sized.unit_width.0 * 1e6, sized.unit_length.0 * 1e6);
    println!(
        "{} units extracted, {} sized at {width} x {length} um",
        extracted.units.len(),
        sized.units
    );
    assert_eq!(extracted.units.len(), sized.units as usize);
    for &(w, l) in &extracted.units {
        assert!(
            (w - width).abs() < 1e-6 && (l - length).abs() < 1e-6,
            "{w} x {l}"
        );
    }

    // Device part against the kit's closed form
    let (area_f, growth) = mim_parameters();
    println!("kit: sw_cap_mim_ca = {area_f:e} F/um2, sw_cap_mim_dw = {growth} um");
    let (device, perimeter) = closed_form(area_f, growth, width, length, sized.units);
    println!(
        "closed form {:.4} pF, of which {:.4} pF ({:.2} %) is the perimeter term",
        device * 1e12,
        perimeter * 1e12,
        perimeter / device * 100.0
    );
    assert_within(
        "simulated plates less Magic's wiring",
        plates - extracted.top_bot,
        device,
        DEVICE_TOLERANCE,
    );
    assert!(perimeter / device > DEVICE_TOLERANCE * 5.0);

    // Magic's wiring between the plates against its met4 over met3 area term
    let tech = magic_technology();
    let coefficient = |words: &[&str]| {
        magic_coefficient(&tech, words).unwrap_or_else(|error| panic!("{error}")) * 1e-18
    };
    let overlap = coefficient(&["defaultoverlap", "allm4", "metal4", "allm3", "metal3"]);
    let sidewall = coefficient(&["defaultsideoverlap", "allm4", "metal4", "allm3", "metal3"]);
    let layout = bb_cap::draw(&sizing).unwrap();
    let met3 = layer_rects(&layout.library, bb_cap::TOP, Layer::Met3);
    let met4 = layer_rects(&layout.library, bb_cap::TOP, Layer::Met4);
    let crossings: Vec<Rect> = met4
        .iter()
        .flat_map(|a| met3.iter().filter_map(move |b| a.intersection(b)))
        .collect();
    let (crossing_nm2, _) = union_outline(&crossings);
    let (_, edge_nm) = union_outline(&met4);
    let (crossing_um2, edge_um) = (crossing_nm2 as f64 * 1e-6, edge_nm as f64 * 1e-3);
    let low = crossing_um2 * overlap;
    let high = low + edge_um * sidewall;
    println!(
        "met4 over met3: {crossing_um2:.1} um2 at {:.2} aF/um2, {edge_um:.1} um of met4 edge at {:.2} aF/um",
        overlap * 1e18,
        sidewall * 1e18
    );
    println!(
        "  Magic's plate-to-plate wiring: {:.4} pF, between the area term {:.4} pF and the full edge term {:.4} pF",
        extracted.top_bot * 1e12,
        low * 1e12,
        high * 1e12
    );
    assert!(between(extracted.top_bot, low, high).unwrap());
    println!(
        "  the simulated plates read {:.4} pF, {:.2} % above the closed form",
        plates * 1e12,
        (plates / device - 1.0) * 100.0
    );

    // Bottom plate to the substrate against met3 area and perimeter
    let area_cap = coefficient(&["defaultareacap", "allm3", "metal3"]);
    let fringe = coefficient(&["defaultperimeter", "allm3", "metal3"]);
    let (area_nm2, perimeter_nm) = union_outline(&met3);
    let (area_um2, perimeter_um) = (area_nm2 as f64 * 1e-6, perimeter_nm as f64 * 1e-3);
    println!(
        "met3: {area_um2:.1} um2 at {:.2} aF/um2, {perimeter_um:.2} um at {:.2} aF/um",
        area_cap * 1e18,
        fringe * 1e18
    );
    assert_within(
        "bottom plate to substrate",
        bot_ground,
        area_um2 * area_cap + perimeter_um * fringe,
        SUBSTRATE_TOLERANCE,
    );
    assert_within(
        "bottom plate against the netlist",
        bot_ground,
        extracted.bot_substrate,
        NETLIST_TOLERANCE,
    );
    assert_within(
        "top plate against the netlist",
        top_ground,
        extracted.top_substrate,
        NETLIST_TOLERANCE,
    );
    assert!(
        top_ground < bot_ground,
        "the plates' parasitics are swapped"
    );
}

#[test]
fn sizing_capacitance_matches_the_closed_form() {
    let (area_f, growth) = mim_parameters();
    let sizing = Sizing::load(&root().join(SIZING)).unwrap();
    let sized = &sizing.bb_cap;
    let (width, length) = (sized.unit_width.0 * 1e6, sized.unit_length.0 * 1e6);
    let (expected, _) = closed_form(area_f, growth, width, length, sized.units);
    println!(
        "{} units of {width} x {length} um: closed form {:.5} pF",
        sized.units,
        expected * 1e12
    );
    assert_within("[bb_cap].capacitance", sized.capacitance.0, expected, 1e-4);

    // The sizer's own model of the unit at tt
    let corner = sweep::read_corners(&root().join("signoff/iq_slice.limits.toml"))
        .unwrap()
        .into_iter()
        .find(|corner| corner.name == verify::TYPICAL)
        .unwrap();
    let model = Corner::new(&corner).unwrap();
    assert_within(
        "the sizer's unit",
        model.mim(width, length) * f64::from(sized.units),
        expected,
        1e-9,
    );
}

#[test]
fn readers_refuse_garbled_and_missing_input() {
    let good = ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*x\n";
    assert_eq!(combined_parameter(good, "sw_cap_mim_ca"), Ok(2e-15));
    for text in [
        "",
        ".param sw_cap_mim_cap = {2e-15+corner_factor*0.0}\n",
        ".param sw_cap_mim_ca = {2e-15}\n",
        ".param sw_cap_mim_ca = {two+corner_factor*0.0}\n",
        ".param sw_cap_mim_ca = {-2e-15+corner_factor*0.0}\n",
    ] {
        let error = combined_parameter(text, "sw_cap_mim_ca").unwrap_err();
        println!("{text:?} refused: {error}");
    }

    let tech = "tech\nend\nextract\n defaultareacap allm3 metal3 12.37\nend\n";
    assert_eq!(
        magic_coefficient(tech, &["defaultareacap", "allm3", "metal3"]),
        Ok(12.37)
    );
    for text in [
        "extract\n",
        "tech\n defaultareacap allm3 metal3 12.37\n",
        "\nextract\n defaultareacap allm3 metal3 many\n",
        "\nextract\n defaultareacap allm3 metal3\n",
    ] {
        let error = magic_coefficient(text, &["defaultareacap", "allm3", "metal3"]).unwrap_err();
        println!("{text:?} refused: {error}");
    }

    let netlist = ".subckt bb_cap top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 bot top 1.3e-12
Cw1 bot untied_substrate 2.1e-13
Cw2 top untied_substrate 1.7e-14
Rsubstrate untied_substrate 0 1m
.ends bb_cap
";
    assert_eq!(
        read_extracted(netlist),
        Ok(Extracted {
            units: vec![(30.0, 30.0)],
            top_bot: 1.3e-12,
            top_substrate: 1.7e-14,
            bot_substrate: 2.1e-13,
        })
    );
    for (from, to) in [
        ("X0 top bot", "X0 bot top"),
        ("l=30 w=30", "l=30"),
        ("1.3e-12", "1.3p?"),
        ("Cw1 bot untied_substrate", "Cw1 untied_substrate other"),
        (
            "X0 top bot sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
            "M0 top bot top top nfet",
        ),
        (".subckt bb_cap", ".subckt other"),
    ] {
        let garbled = netlist.replace(from, to);
        assert_ne!(garbled, netlist, "{from}");
        let error = read_extracted(&garbled).unwrap_err();
        println!("{from} -> {to} refused: {error}");
    }
    assert!(read_extracted("").is_err());
}

#[test]
fn comparisons_hold_to_their_limits() {
    // Just inside and just past a tolerance, from above and from below
    let tolerance = |value| gap(value, 1.0).unwrap() <= DEVICE_TOLERANCE;
    assert!(tolerance(1.0009) && tolerance(0.9991));
    assert!(!tolerance(1.0011) && !tolerance(0.9989));
    assert!(gap(1.0, 0.0).is_err() && gap(f64::NAN, 1.0).is_err());
    assert_eq!(between(2.0, 1.0, 3.0), Ok(true));
    assert_eq!(between(3.001, 1.0, 3.0), Ok(false));
    assert_eq!(between(0.999, 1.0, 3.0), Ok(false));
    assert!(between(2.0, 3.0, 1.0).is_err() && between(f64::NAN, 1.0, 3.0).is_err());

    // A model without its perimeter term and one at twice the area are caught
    let (area_f, growth) = (2e-15, 0.15);
    let (full, perimeter) = closed_form(area_f, growth, 30.0, 30.0, 16);
    assert!(gap(full - perimeter, full).unwrap() > DEVICE_TOLERANCE);
    assert!(gap(2.0 * full, full).unwrap() > DEVICE_TOLERANCE);

    // Union outlines count overlaps once
    let square = Rect::new(0, 0, 10, 10);
    assert_eq!(union_outline(&[square, square]), (100, 40));
    assert_eq!(union_outline(&[square, square.shift(10, 0)]), (200, 60));
    assert_eq!(union_outline(&[square, square.shift(5, 5)]), (175, 60));
    println!("tolerances and outlines hold");
}
