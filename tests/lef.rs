// LEF abstracts read back against their layouts

mod common;

use std::path::Path;

use algorn::cells::{self, Drawn};
use algorn::layout::geometry::{Rect, Shape};
use algorn::layout::layers::Layer;
use algorn::lef::ROUTING;
use algorn::sizing::Sizing;
use gds21::{GdsElement, GdsLibrary};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefPinDirection, LefPinUse, LefShape,
};

use common::{algorn, root, Scratch};

const SIZING: &str = "tests/cases/sizing.toml";

fn emit(dir: &Path) {
    let output = algorn(&[
        "emit",
        "--sizing",
        SIZING,
        "--spice",
        "--gds",
        "--lef",
        dir.to_str().unwrap(),
    ]);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
}

fn drawn() -> Vec<Drawn> {
    let sizing = Sizing::load(&root().join(SIZING)).unwrap();
    cells::drawn(&sizing).unwrap()
}

// Whole nanometres of a LEF figure, refusing one off the 1 nm grid
fn nanometres(value: &LefDecimal) -> i64 {
    let microns: f64 = value.to_string().parse().unwrap();
    let nanometres = microns * 1000.0;
    assert!(
        (nanometres - nanometres.round()).abs() < 1e-6,
        "{value} um is off the 1 nm grid"
    );
    nanometres.round() as i64
}

fn shapes(groups: &[LefLayerGeometries]) -> Vec<Shape> {
    let mut shapes = Vec::new();
    for group in groups {
        let layer = *ROUTING
            .iter()
            .find(|layer| layer.name() == group.layer_name)
            .unwrap_or_else(|| panic!("layer {} is no routing layer", group.layer_name));
        for geometry in &group.geometries {
            let LefGeometry::Shape(LefShape::Rect(a, b)) = geometry else {
                panic!("{geometry:?} is no rectangle");
            };
            let rect = Rect::new(
                nanometres(&a.x),
                nanometres(&a.y),
                nanometres(&b.x),
                nanometres(&b.y),
            );
            shapes.push(Shape { layer, rect });
        }
    }
    shapes
}

// The labels of the GDS top structure, as (text, layer, x, y)
fn gds_labels(path: &Path, cell: &str) -> Vec<(String, Layer, i64, i64)> {
    let library = GdsLibrary::load(path).unwrap();
    let top = library
        .structs
        .iter()
        .find(|structure| structure.name == cell)
        .unwrap_or_else(|| panic!("{} has no {cell}", path.display()));
    let mut labels = Vec::new();
    for element in &top.elems {
        if let GdsElement::GdsTextElem(text) = element {
            let layer = *Layer::ALL
                .iter()
                .find(|layer| layer.label() == Some((text.layer, text.texttype)))
                .unwrap_or_else(|| panic!("{}: text {} on no label layer", cell, text.string));
            labels.push((
                text.string.clone(),
                layer,
                i64::from(text.xy.x),
                i64::from(text.xy.y),
            ));
        }
    }
    labels
}

#[test]
fn every_drawn_cell_has_a_true_abstract() {
    let scratch = Scratch::new("lef");
    let dir = scratch.join("views");
    emit(&dir);

    let cells = drawn();
    let mut written: Vec<String> = std::fs::read_dir(dir.join("lef"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    written.sort();
    let mut expected: Vec<String> = cells
        .iter()
        .map(|cell| format!("{}.lef", cell.name()))
        .collect();
    expected.sort();
    assert_eq!(written, expected);

    for cell in &cells {
        let name = cell.name();
        let library = LefLibrary::open(dir.join(format!("lef/{name}.lef"))).unwrap();
        assert_eq!(library.macros.len(), 1, "{name}");
        let lef_macro = &library.macros[0];
        assert_eq!(lef_macro.name, name);

        // Pins are exactly the schematic's ports, in its order
        let pins: Vec<&str> = lef_macro.pins.iter().map(|pin| pin.name.as_str()).collect();
        let ports: Vec<&str> = cell
            .schematic
            .ports
            .iter()
            .map(|port| port.name())
            .collect();
        println!("{name}: pins {pins:?}");
        assert_eq!(pins, ports, "{name}");

        // Each pin lies on metal of its own label's layer, under that label
        let flat = cell.layout.flatten(name);
        let labels = gds_labels(&dir.join(format!("gds/{name}.gds")), name);
        let mut pin_shapes = Vec::new();
        for pin in &lef_macro.pins {
            let role = match pin.name.as_str() {
                "vss" => LefPinUse::Ground,
                "vdd" => LefPinUse::Power,
                _ => LefPinUse::Signal,
            };
            assert_eq!(pin.use_, Some(role), "{name} {}", pin.name);
            assert_eq!(pin.direction, Some(LefPinDirection::Inout));
            assert!(!pin.ports.is_empty(), "{name} {} has no PORT", pin.name);
            for port in &pin.ports {
                let metal = shapes(&port.layers);
                assert!(!metal.is_empty(), "{name} {} has an empty PORT", pin.name);
                for shape in metal {
                    let labelled = labels.iter().any(|(text, layer, x, y)| {
                        *text == pin.name
                            && *layer == shape.layer
                            && shape.rect.contains_point(*x, *y)
                    });
                    assert!(
                        labelled,
                        "{name} {}: {shape:?} holds no label of its own",
                        pin.name
                    );
                    let drawn = flat.iter().any(|under| {
                        under.layer == shape.layer && under.rect.contains(&shape.rect)
                    });
                    assert!(drawn, "{name} {}: {shape:?} lies off the metal", pin.name);
                    pin_shapes.push(shape);
                }
            }
        }

        // SIZE and ORIGIN hold every drawn shape, of every layer
        let bounds = flat
            .iter()
            .map(|shape| shape.rect)
            .reduce(|a, b| a.union(&b))
            .unwrap();
        let (width, height) = lef_macro.size.as_ref().unwrap();
        let origin = lef_macro.origin.as_ref().unwrap();
        println!(
            "{name}: SIZE {width} BY {height}, ORIGIN {origin}, {} shapes drawn",
            flat.len()
        );
        assert_eq!(
            (nanometres(width), nanometres(height)),
            (bounds.width(), bounds.height())
        );
        assert_eq!(
            (nanometres(&origin.x), nanometres(&origin.y)),
            (-bounds.x0, -bounds.y0)
        );

        // Every piece of routing metal lies under a PIN or OBS
        let obstructions = shapes(&lef_macro.obs);
        println!("{name}: {} obstruction rectangles", obstructions.len());
        let mut checked = 0;
        for shape in flat.iter().filter(|shape| ROUTING.contains(&shape.layer)) {
            let mut left = vec![shape.rect];
            for cover in pin_shapes.iter().chain(&obstructions) {
                if cover.layer == shape.layer {
                    left = left
                        .iter()
                        .flat_map(|piece| piece.minus(&cover.rect))
                        .collect();
                }
            }
            assert!(
                left.is_empty(),
                "{name}: {shape:?} is uncovered at {left:?}"
            );
            checked += 1;
        }
        println!("{name}: {checked} metal shapes covered");
        assert!(checked > 0);
    }
}

#[test]
fn same_sizing_gives_same_lef_bytes() {
    let scratch = Scratch::new("lef-twice");
    let (first, second) = (scratch.join("first"), scratch.join("second"));
    emit(&first);
    emit(&second);
    for cell in drawn() {
        let path = format!("lef/{}.lef", cell.name());
        println!("comparing both copies of {path}");
        assert_eq!(
            std::fs::read(first.join(&path)).unwrap(),
            std::fs::read(second.join(&path)).unwrap()
        );
    }
}
