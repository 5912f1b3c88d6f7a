// Test cell of the matched rows

mod common;

use std::collections::BTreeMap;
use std::path::Path;

use algorn::layout::geometry::{Cell, Library, Transform};
use algorn::layout::layers::Layer;
use algorn::layout::row::{example_rows, Finger, Row, DUMMY};
use common::{extract, root, Scratch};

const CELL: &str = "row_cell";

/// Folder of the test cell's views and scratch sign-off configuration.
const VIEWS: &str = "build/row_cell";

/// Space between the stacked rows, which clears every well and implant rule between them.
const ROW_GAP: i64 = 2_000;

/// The substrate net, the one net that the rows share.
const SUBSTRATE: &str = "vss";

/// A row with its nets named after it, so that the rows stay apart in LVS.
fn prefixed(index: usize, row: &Row) -> Row {
    let name = |net: &String| {
        if net == SUBSTRATE {
            net.clone()
        } else {
            format!("r{index}_{net}")
        }
    };
    Row {
        fingers: row
            .fingers
            .iter()
            .map(|(letter, finger)| {
                let renamed = Finger {
                    gate: name(&finger.gate),
                    source: name(&finger.source),
                    drain: name(&finger.drain),
                    ..finger.clone()
                };
                (*letter, renamed)
            })
            .collect(),
        bodies: row.bodies.iter().map(name).collect(),
        ..row.clone()
    }
}

/// One finger of the schematic: drain, gate, source, body, model, width and length in nm.
type Device = (String, String, String, String, &'static str, i64, i64);

/// The rows stacked bottom to top with a label on every track, and the schematic's devices
/// without dummies.
fn test_cell() -> (Library, Vec<String>, Vec<Device>) {
    let mut library = Library::default();
    let mut top = Cell::new(CELL);
    let mut ports: Vec<String> = Vec::new();
    let mut devices = Vec::new();
    let mut y = 0;
    for (index, (name, row)) in example_rows().iter().enumerate() {
        let row = prefixed(index, row);
        let layout = row
            .draw(name)
            .unwrap_or_else(|error| panic!("{name}: {error}"));
        let placement = Transform::new(
            algorn::layout::geometry::Orientation::R0,
            -layout.bounds.x0,
            y - layout.bounds.y0,
        );
        top.place(&layout.cell, placement);
        for (net, track) in &layout.tracks {
            let placed = placement.rect(track);
            top.add_port(Layer::Met2, net, placed, placed);
            if !ports.contains(net) {
                ports.push(net.clone());
            }
        }
        y += layout.bounds.height() + ROW_GAP;

        // One schematic device a finger, the body of each from its segment
        let segments = row.segments().unwrap();
        for (segment, body) in segments.iter().zip(&row.bodies) {
            for letter in segment.iter().filter(|&&letter| letter != DUMMY) {
                let finger = &row.fingers[letter];
                devices.push((
                    finger.drain.clone(),
                    finger.gate.clone(),
                    finger.source.clone(),
                    body.clone(),
                    row.polarity.model(),
                    finger.width,
                    finger.length,
                ));
            }
        }
        library.cells.push(layout.cell);
    }
    library.cells.push(top);
    (library, ports, devices)
}

fn microns(nm: i64) -> String {
    format!("{}", nm as f64 / 1e3)
}

fn schematic(ports: &[String], devices: &[Device]) -> String {
    let mut text = format!(".subckt {CELL} {}\n", ports.join(" "));
    for (index, (drain, gate, source, body, model, width, length)) in devices.iter().enumerate() {
        text.push_str(&format!(
            "x{index} {drain} {gate} {source} {body} {model} w={} l={}\n",
            microns(*width),
            microns(*length)
        ));
    }
    text.push_str(".ends\n");
    text
}

/// One extracted transistor: terminals, model, width and length in nm.
type Extracted = ([String; 4], String, i64, i64);

fn transistors(netlist: &str) -> Result<Vec<Extracted>, String> {
    let mut found = Vec::new();
    for line in netlist.lines().map(str::trim) {
        if !line.contains("fet_01v8") {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 8 || !words[0].starts_with(['X', 'x']) {
            return Err(format!("unreadable transistor line {line:?}"));
        }
        let size = |name: &str| -> Result<i64, String> {
            let text = words[6..]
                .iter()
                .find_map(|word| word.strip_prefix(&format!("{name}=")))
                .ok_or_else(|| format!("no {name} in {line:?}"))?;
            let microns: f64 = text
                .parse()
                .map_err(|_| format!("unreadable {name} in {line:?}"))?;
            Ok((microns * 1e3).round() as i64)
        };
        let terminals = [1, 2, 3, 4].map(|index| words[index].to_string());
        found.push((terminals, words[5].to_string(), size("w")?, size("l")?));
    }
    Ok(found)
}

fn write(path: &Path, contents: &[u8]) {
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::write(path, contents).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
}

#[test]
fn extraction_keeps_every_finger_and_dummy() {
    let (library, ports, devices) = test_cell();

    // Write the views and a scratch configuration under build/
    println!("writing {CELL} with {} ports under {VIEWS}", ports.len());
    let views = root().join(VIEWS);
    let mut bytes = Vec::new();
    library.to_gds(CELL).write(&mut bytes).unwrap();
    write(&views.join(format!("gds/{CELL}.gds")), &bytes);
    write(
        &views.join(format!("spice/{CELL}.spice")),
        schematic(&ports, &devices).as_bytes(),
    );
    let config = format!(
        "kind = \"analog\"\nkit = \"sky130\"\n\n[library]\nlayout = \"{VIEWS}/gds/{{cell}}.gds\"\n\
         schematic = \"{VIEWS}/spice/{{cell}}.spice\"\n\n[[cell]]\nname = \"{CELL}\"\nports = \"{}\"\n",
        ports.join(" ")
    );
    let config_path = views.join(format!("{CELL}.toml"));
    write(&config_path, config.as_bytes());

    // Extract with sign-off, into a scratch folder
    let scratch = Scratch::new("row-cell");
    let (_, netlist) = extract(&scratch, &format!("{VIEWS}/{CELL}.toml"), CELL, &[]);
    let extracted = transistors(&netlist).unwrap();

    // Count the fingers of each size, dummies apart
    let mut expected: BTreeMap<(String, i64, i64), usize> = BTreeMap::new();
    for (_, _, _, _, model, width, length) in &devices {
        *expected
            .entry((model.to_string(), *width, *length))
            .or_default() += 1;
    }
    let mut found: BTreeMap<(String, i64, i64), usize> = BTreeMap::new();
    let mut dummies = 0;
    for (terminals, model, width, length) in &extracted {
        if terminals.iter().all(|net| *net == terminals[0]) {
            dummies += 1;
        } else {
            *found.entry((model.clone(), *width, *length)).or_default() += 1;
        }
    }
    for ((model, width, length), count) in &expected {
        println!("{model} {width} nm / {length} nm: {count} in the schematic");
    }
    let drawn_dummies: usize = example_rows()
        .iter()
        .map(|(_, row)| row.pattern.matches(DUMMY).count())
        .sum();
    println!(
        "{} transistors extracted, {dummies} of them dummies, {drawn_dummies} dummies drawn",
        extracted.len()
    );
    assert_eq!(found, expected);
    assert_eq!(dummies, drawn_dummies);
}

#[test]
fn transistor_reader_refuses_garbled_lines() {
    println!("reading good and garbled transistor lines");
    let good = "X0 a b c d sky130_fd_pr__nfet_01v8 w=6.19 l=1\n";
    assert_eq!(
        transistors(good).unwrap(),
        vec![(
            ["a", "b", "c", "d"].map(String::from),
            "sky130_fd_pr__nfet_01v8".to_string(),
            6190,
            1000
        )]
    );
    for garbled in [
        "X0 a b sky130_fd_pr__nfet_01v8 w=6.19 l=1",
        "X0 a b c d sky130_fd_pr__nfet_01v8 w=6.19",
        "X0 a b c d sky130_fd_pr__nfet_01v8 w=six l=1 ad=0",
        "M0 a b c d sky130_fd_pr__nfet_01v8 w=6.19 l=1 ad=0",
    ] {
        assert!(transistors(garbled).is_err(), "{garbled}");
    }
}
