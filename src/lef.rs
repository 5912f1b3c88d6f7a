// LEF abstracts

use std::collections::HashMap;
use std::fmt;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cells::Drawn;
use crate::layout::geometry::{bounding, Rect, Shape};
use crate::layout::layers::Layer;

/// Layers that an abstract carries, each named as in the kit's technology LEF.
pub const ROUTING: [Layer; 6] = [
    Layer::Li,
    Layer::Met1,
    Layer::Met2,
    Layer::Met3,
    Layer::Met4,
    Layer::Met5,
];

/// A drawn cell that cannot be abstracted.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LefError {
    pub cell: String,
    pub message: String,
}

impl fmt::Display for LefError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} LEF: {}", self.cell, self.message)
    }
}

impl std::error::Error for LefError {}

/// One schematic port and the metal under each of its labels, a group for each label.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub ports: Vec<Vec<Shape>>,
}

/// A cell's abstract in the layout's own nanometres.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Abstract {
    pub cell: String,
    pub bounds: Rect,
    pub pins: Vec<Pin>,
    pub obstructions: Vec<Shape>,
}

/// Role of a pin, from its name.
pub fn pin_use(name: &str) -> LefPinUse {
    match name {
        "vss" => LefPinUse::Ground,
        "vdd" => LefPinUse::Power,
        _ => LefPinUse::Signal,
    }
}

/// Pins from the top cell's labels, and the rest of the routing metal as obstruction.
pub fn abstract_of(drawn: &Drawn) -> Result<Abstract, LefError> {
    let cell = drawn.name();
    let refuse = |message: String| LefError {
        cell: cell.to_string(),
        message,
    };
    let top = drawn
        .layout
        .cell(cell)
        .ok_or_else(|| refuse("the layout has no cell of that name".to_string()))?;
    let shapes = drawn.layout.flatten(cell);
    let bounds = bounding(shapes.iter().map(|shape| shape.rect))
        .ok_or_else(|| refuse("the layout has no shapes".to_string()))?;

    // Refuse labels that name no port
    for label in &top.labels {
        if !drawn
            .schematic
            .ports
            .iter()
            .any(|port| port.name() == label.text)
        {
            return Err(refuse(format!(
                "label {} on {} names no port of the schematic",
                label.text,
                label.layer.name()
            )));
        }
    }

    // Take the metal under each port's labels
    let mut pins = Vec::new();
    for port in &drawn.schematic.ports {
        let mut ports = Vec::new();
        for label in top.labels.iter().filter(|label| label.text == port.name()) {
            let mut metal: Vec<Shape> = shapes
                .iter()
                .filter(|shape| {
                    shape.layer == label.layer && shape.rect.contains_point(label.x, label.y)
                })
                .cloned()
                .collect();
            metal.sort_by_key(|shape| shape.rect);
            metal.dedup();
            if metal.is_empty() {
                return Err(refuse(format!(
                    "the label of port {port} lies on no {} at ({}, {}) um",
                    label.layer.name(),
                    microns(label.x),
                    microns(label.y)
                )));
            }
            ports.push(metal);
        }
        if ports.is_empty() {
            return Err(refuse(format!("port {port} has no label in the layout")));
        }
        pins.push(Pin {
            name: port.name().to_string(),
            ports,
        });
    }

    // Refuse metal that holds the labels of two ports
    let mut owners: HashMap<(Layer, Rect), &str> = HashMap::new();
    for pin in &pins {
        for shape in pin.ports.iter().flatten() {
            let owner = owners.entry((shape.layer, shape.rect)).or_insert(&pin.name);
            if *owner != pin.name {
                return Err(refuse(format!(
                    "ports {owner} and {} are labelled on one {} shape",
                    pin.name,
                    shape.layer.name()
                )));
            }
        }
    }

    // Cover the remaining metal, cut clear of the pins
    let pin_shapes: Vec<&Shape> = pins
        .iter()
        .flat_map(|pin| pin.ports.iter().flatten())
        .collect();
    let mut obstructions = Vec::new();
    for layer in ROUTING {
        let holes: Vec<Rect> = pin_shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| shape.rect)
            .collect();
        let mut pieces = Vec::new();
        for shape in shapes.iter().filter(|shape| shape.layer == layer) {
            let mut left = vec![shape.rect];
            for hole in &holes {
                left = left.iter().flat_map(|piece| piece.minus(hole)).collect();
            }
            pieces.extend(left);
        }
        pieces.sort();
        pieces.dedup();
        obstructions.extend(pieces.into_iter().map(|rect| Shape { layer, rect }));
    }

    Ok(Abstract {
        cell: cell.to_string(),
        bounds,
        pins,
        obstructions,
    })
}

/// The abstract as a LEF library of one macro. The geometry keeps the GDS
/// coordinates and ORIGIN moves the lower left corner of the bounds to 0 0.
pub fn library(cell_abstract: &Abstract) -> LefLibrary {
    let bounds = cell_abstract.bounds;
    let mut cell = LefMacro::new(cell_abstract.cell.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.foreign = Some(LefForeign {
        cell_name: cell_abstract.cell.clone(),
        pt: None,
        orient: None,
    });
    cell.origin = Some(LefPoint::new(decimal(-bounds.x0), decimal(-bounds.y0)));
    cell.size = Some((decimal(bounds.width()), decimal(bounds.height())));

    // Write pins in schematic order
    for pin in &cell_abstract.pins {
        cell.pins.push(LefPin {
            name: pin.name.clone(),
            ports: pin
                .ports
                .iter()
                .map(|metal| LefPort {
                    class: None,
                    layers: by_layer(metal),
                })
                .collect(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(pin_use(&pin.name)),
            ..LefPin::default()
        });
    }
    cell.obs = by_layer(&cell_abstract.obstructions);

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(57, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros.push(cell);
    library
}

/// The LEF text of a drawn cell.
pub fn text(drawn: &Drawn) -> Result<String, LefError> {
    let cell_abstract = abstract_of(drawn)?;
    let refuse = |message: String| LefError {
        cell: cell_abstract.cell.clone(),
        message,
    };
    let written = library(&cell_abstract)
        .to_string()
        .map_err(|error| refuse(error.to_string()))?;

    // lef21 3.0.0-pre.2 ends the MACRO line with a semicolon, which the LEF
    // reference and lef21's own reader refuse, so it is taken out here
    // (Layout21 pull request 50 removes it upstream).
    let header = format!("MACRO {}\n", cell_abstract.cell);
    let fixed = written.replacen(&format!("MACRO {} ; \n", cell_abstract.cell), &header, 1);
    if !fixed.contains(&header) {
        return Err(refuse("lef21 wrote no MACRO line".to_string()));
    }
    Ok(fixed)
}

// Group rectangles by layer, in the order of ROUTING
fn by_layer(shapes: &[Shape]) -> Vec<LefLayerGeometries> {
    let mut groups = Vec::new();
    for layer in ROUTING {
        let geometries: Vec<LefGeometry> = shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| {
                let rect = shape.rect;
                LefGeometry::Shape(LefShape::Rect(
                    LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
                    LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
                ))
            })
            .collect();
        if !geometries.is_empty() {
            groups.push(LefLayerGeometries {
                layer_name: layer.name().to_string(),
                geometries,
                ..LefLayerGeometries::default()
            });
        }
    }
    groups
}

fn decimal(nanometres: i64) -> LefDecimal {
    LefDecimal::new(nanometres, 3)
}

fn microns(nanometres: i64) -> String {
    decimal(nanometres).to_string()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::geometry::{Cell, Library, Orientation, Transform};
    use crate::netlist::{Net, Subckt};

    // A stripe cell placed mirrored under a top cell with ports on li1, met1 and met5
    fn sample(reversed: bool) -> Drawn {
        let mut stripe = Cell::new("stripe");
        stripe.add(Layer::Li, Rect::new(0, 0, 500, 2000));
        stripe.add(Layer::Met1, Rect::new(0, 0, 500, 2000));
        stripe.add(Layer::Poly, Rect::new(-300, 800, 800, 950));

        let mut top = Cell::new("sample");
        top.place(&stripe, Transform::new(Orientation::MirrorY, -500, 0));
        top.add_port(
            Layer::Met1,
            "vss",
            Rect::new(-1000, -600, -500, 200),
            Rect::new(-900, -500, -600, -100),
        );
        top.add_port(
            Layer::Met5,
            "vdd",
            Rect::new(0, 3000, 4000, 4600),
            Rect::centred(2000, 3800, 1600, 1600),
        );
        top.add_port(
            Layer::Li,
            "a",
            Rect::new(2000, 0, 2170, 1000),
            Rect::new(2000, 400, 2170, 600),
        );
        top.add(Layer::Met2, Rect::new(1500, -700, 2500, 200));
        if reversed {
            top.shapes.reverse();
        }

        let ports = ["a", "vdd", "vss"].map(|name| Net::new(name).unwrap());
        Drawn {
            layout: Library {
                cells: vec![stripe, top],
            },
            schematic: Subckt {
                name: "sample".to_string(),
                ports: ports.to_vec(),
                devices: Vec::new(),
            },
        }
    }

    fn rects(shapes: &[Shape], layer: Layer) -> Vec<Rect> {
        shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| shape.rect)
            .collect()
    }

    #[test]
    fn pins_follow_the_schematic_and_their_labels() {
        let cell_abstract = abstract_of(&sample(false)).unwrap();
        let names: Vec<&str> = cell_abstract
            .pins
            .iter()
            .map(|pin| pin.name.as_str())
            .collect();
        println!("pins {names:?}");
        assert_eq!(names, ["a", "vdd", "vss"]);
        let uses: Vec<LefPinUse> = names.iter().map(|name| pin_use(name)).collect();
        assert_eq!(
            uses,
            [LefPinUse::Signal, LefPinUse::Power, LefPinUse::Ground]
        );

        // The vss metal is taken whole, and the stripe it overlaps is cut clear of it
        let vss = &cell_abstract.pins[2].ports;
        assert_eq!(
            vss,
            &[vec![Shape {
                layer: Layer::Met1,
                rect: Rect::new(-1000, -600, -500, 200)
            }]]
        );
        assert_eq!(
            rects(&cell_abstract.obstructions, Layer::Met1),
            [Rect::new(-1000, 200, -500, 2000)]
        );
        assert_eq!(
            rects(&cell_abstract.obstructions, Layer::Li),
            [Rect::new(-1000, 0, -500, 2000)]
        );
        assert_eq!(
            rects(&cell_abstract.obstructions, Layer::Met2),
            [Rect::new(1500, -700, 2500, 200)]
        );
        assert!(rects(&cell_abstract.obstructions, Layer::Met5).is_empty());
    }

    #[test]
    fn all_metal_lies_under_a_pin_or_an_obstruction() {
        let drawn = sample(false);
        let cell_abstract = abstract_of(&drawn).unwrap();
        let pins: Vec<Shape> = cell_abstract
            .pins
            .iter()
            .flat_map(|pin| pin.ports.iter().flatten().cloned())
            .collect();
        for shape in drawn.layout.flatten("sample") {
            if !ROUTING.contains(&shape.layer) {
                continue;
            }
            let mut left = vec![shape.rect];
            for cover in rects(&pins, shape.layer)
                .iter()
                .chain(&rects(&cell_abstract.obstructions, shape.layer))
            {
                left = left.iter().flat_map(|piece| piece.minus(cover)).collect();
            }
            println!(
                "{} {:?}: {} pieces uncovered",
                shape.layer.name(),
                shape.rect,
                left.len()
            );
            assert!(left.is_empty());
        }

        // No obstruction reaches into a pin
        for obstruction in &cell_abstract.obstructions {
            for pin in rects(&pins, obstruction.layer) {
                assert_eq!(obstruction.rect.intersection(&pin), None, "{obstruction:?}");
            }
        }
    }

    #[test]
    fn bounds_take_the_extremes_in_either_order() {
        // The poly of the mirrored stripe reaches furthest left, met2 lowest, met5 highest
        for reversed in [false, true] {
            let text = text(&sample(reversed)).unwrap();
            println!(
                "reversed {reversed}: {}",
                text.lines()
                    .find(|line| line.contains("SIZE"))
                    .unwrap()
                    .trim()
            );
            assert!(text.contains("    ORIGIN 1.300 0.700 ;\n"));
            assert!(text.contains("    SIZE 5.300 BY 5.300 ;\n"));
        }
    }

    #[test]
    fn layers_carry_the_kit_names() {
        let text = text(&sample(false)).unwrap();
        for layer in ["li1", "met1", "met2", "met5"] {
            assert!(text.contains(&format!("LAYER {layer} ;")), "{layer}");
        }
        assert!(text.contains("    CLASS BLOCK  ;\n"));
        assert!(text.contains("        USE GROUND ; \n"));
        assert!(text.contains("        DIRECTION INOUT ; \n"));
        println!("{text}");
    }

    #[test]
    fn garbled_layouts_are_refused_with_cell_and_port() {
        let moved = |text: &str, x: i64, y: i64, layer: Layer| {
            let mut drawn = sample(false);
            let top = drawn.layout.cells.last_mut().unwrap();
            let label = top
                .labels
                .iter_mut()
                .find(|label| label.text == text)
                .unwrap();
            (label.x, label.y, label.layer) = (x, y, layer);
            drawn
        };
        let mut unlabelled = sample(false);
        unlabelled.layout.cells[1]
            .labels
            .retain(|label| label.text != "vdd");
        let mut stray = sample(false);
        stray.layout.cells[1].labels[0].text = "clk".to_string();
        let mut renamed = sample(false);
        renamed.layout.cells[1].name = "other".to_string();
        let mut empty = sample(false);
        empty.layout.cells = vec![Cell::new("sample")];

        let cases = [
            (
                unlabelled,
                "sample LEF: port vdd has no label in the layout",
            ),
            (
                moved("a", 3000, 2000, Layer::Li),
                "sample LEF: the label of port a lies on no li1 at (3.000, 2.000) um",
            ),
            (
                moved("vdd", 2000, 3800, Layer::Met4),
                "sample LEF: the label of port vdd lies on no met4 at (2.000, 3.800) um",
            ),
            (
                moved("a", -700, 100, Layer::Met1),
                "sample LEF: ports a and vss are labelled on one met1 shape",
            ),
            (
                stray,
                "sample LEF: label clk on met1 names no port of the schematic",
            ),
            (renamed, "sample LEF: the layout has no cell of that name"),
            (empty, "sample LEF: the layout has no shapes"),
        ];
        for (drawn, expected) in cases {
            let error = text(&drawn).unwrap_err();
            println!("refused: {error}");
            assert_eq!(error.to_string(), expected);
        }
    }

    #[test]
    fn text_reads_back_through_lef21() {
        let scratch = crate::scratch::Scratch::new("lef-read");
        let path = scratch.write("sample.lef", &text(&sample(false)).unwrap());
        let library = LefLibrary::open(&path).unwrap();
        let cell = &library.macros[0];
        println!("read back {} with {} pins", cell.name, cell.pins.len());
        assert_eq!(cell.name, "sample");
        assert_eq!(cell.pins.len(), 3);
        assert_eq!(cell.obs.len(), 3);
    }

    #[test]
    fn same_cell_gives_same_bytes() {
        println!("writing the sample twice");
        assert_eq!(text(&sample(false)).unwrap(), text(&sample(false)).unwrap());
    }
}
