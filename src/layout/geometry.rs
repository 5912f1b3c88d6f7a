// Rectangles, cells and GDS output

use gds21::{
    GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

use super::layers::Layer;

/// An axis-aligned rectangle in integer nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// The rectangle between two corners, in either order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A rectangle of the given size whose lower left corner is the centre less half the size.
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(
            x - width / 2,
            y - height / 2,
            x - width / 2 + width,
            y - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn centre_x(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }

    pub fn centre_y(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }

    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }

    pub fn grow(&self, by: i64) -> Rect {
        self.grow_xy(by, by)
    }

    /// Grow by `dx` on the left and right and `dy` at the bottom and top; negative values shrink.
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect {
            x0: self.x0 - dx,
            y0: self.y0 - dy,
            x1: self.x1 + dx,
            y1: self.y1 + dy,
        }
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect {
            x0: self.x0 + dx,
            y0: self.y0 + dy,
            x1: self.x1 + dx,
            y1: self.y1 + dy,
        }
    }

    pub fn with_x(&self, x0: i64, x1: i64) -> Rect {
        Rect::new(x0, self.y0, x1, self.y1)
    }

    pub fn with_y(&self, y0: i64, y1: i64) -> Rect {
        Rect::new(self.x0, y0, self.x1, y1)
    }

    /// The smallest rectangle holding both.
    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let common = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (!common.is_empty()).then_some(common)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    /// Whether any edge lies on the matching edge of `bounds`.
    pub fn reaches_edge_of(&self, bounds: &Rect) -> bool {
        self.x0 == bounds.x0 || self.x1 == bounds.x1 || self.y0 == bounds.y0 || self.y1 == bounds.y1
    }

    /// Whether every edge lies on a grid of `grid` nm.
    pub fn is_on_grid(&self, grid: i64) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|value| value % grid == 0)
    }

    /// The parts of this rectangle outside `other`: full-width bands below and
    /// above it, then the pieces left and right of it.
    pub fn minus(&self, other: &Rect) -> Vec<Rect> {
        let Some(common) = self.intersection(other) else {
            return vec![*self];
        };
        let pieces = [
            Rect::new(self.x0, self.y0, self.x1, common.y0),
            Rect::new(self.x0, common.y1, self.x1, self.y1),
            Rect::new(self.x0, common.y0, common.x0, common.y1),
            Rect::new(common.x1, common.y0, self.x1, common.y1),
        ];
        pieces
            .into_iter()
            .filter(|piece| !piece.is_empty())
            .collect()
    }
}

/// The smallest rectangle holding every one given, none for none.
pub fn bounding(rects: impl IntoIterator<Item = Rect>) -> Option<Rect> {
    rects.into_iter().reduce(|a, b| a.union(&b))
}

/// Placement of a cell, applied before the shift.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orientation {
    R0,
    /// Mirrored about the x axis (y becomes -y).
    MirrorX,
    /// Mirrored about the y axis (x becomes -x).
    MirrorY,
    R180,
}

impl Orientation {
    fn signs(self) -> (i64, i64) {
        match self {
            Orientation::R0 => (1, 1),
            Orientation::MirrorX => (1, -1),
            Orientation::MirrorY => (-1, 1),
            Orientation::R180 => (-1, -1),
        }
    }

    fn from_signs(x: i64, y: i64) -> Orientation {
        match (x, y) {
            (1, 1) => Orientation::R0,
            (1, -1) => Orientation::MirrorX,
            (-1, 1) => Orientation::MirrorY,
            _ => Orientation::R180,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Transform {
    pub orientation: Orientation,
    pub dx: i64,
    pub dy: i64,
}

impl Transform {
    pub const IDENTITY: Transform = Transform {
        orientation: Orientation::R0,
        dx: 0,
        dy: 0,
    };

    pub fn new(orientation: Orientation, dx: i64, dy: i64) -> Transform {
        Transform {
            orientation,
            dx,
            dy,
        }
    }

    pub fn point(&self, x: i64, y: i64) -> (i64, i64) {
        let (sx, sy) = self.orientation.signs();
        (sx * x + self.dx, sy * y + self.dy)
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (xa, ya) = self.point(rect.x0, rect.y0);
        let (xb, yb) = self.point(rect.x1, rect.y1);
        Rect::new(xa, ya, xb, yb)
    }

    /// This transform followed by `outer`.
    pub fn then(&self, outer: &Transform) -> Transform {
        let (sx, sy) = self.orientation.signs();
        let (ox, oy) = outer.orientation.signs();
        let (dx, dy) = outer.point(self.dx, self.dy);
        Transform::new(Orientation::from_signs(sx * ox, sy * oy), dx, dy)
    }

    fn strans(&self) -> Option<GdsStrans> {
        // GDS reflects about the x axis first and then rotates
        let (reflected, angle) = match self.orientation {
            Orientation::R0 => return None,
            Orientation::MirrorX => (true, None),
            Orientation::MirrorY => (true, Some(180.0)),
            Orientation::R180 => (false, Some(180.0)),
        };
        Some(GdsStrans {
            reflected,
            abs_mag: false,
            abs_angle: false,
            mag: None,
            angle,
        })
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// Text on the label purpose of a routing layer.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub transform: Transform,
}

/// A layout cell: shapes, labels and placed cells.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    /// Pin shapes, written on the pin purpose of their layer.
    pub pins: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell {
            name: name.into(),
            ..Cell::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        assert!(
            !rect.is_empty(),
            "{} has an empty {} shape {rect:?}",
            self.name,
            layer.name()
        );
        self.shapes.push(Shape { layer, rect });
    }

    pub fn add_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for rect in rects {
            self.add(layer, rect);
        }
    }

    /// Draw a port: the metal, its pin shape and its label at the pin's centre.
    pub fn add_port(&mut self, layer: Layer, text: &str, metal: Rect, pin: Rect) {
        assert!(
            layer.is_routing(),
            "a port on {} cannot be labelled",
            layer.name()
        );
        assert!(metal.contains(&pin), "the pin of {text} lies off its metal");
        self.add(layer, metal);
        self.pins.push(Shape { layer, rect: pin });
        self.labels.push(Label {
            layer,
            text: text.to_string(),
            x: pin.centre_x(),
            y: pin.centre_y(),
        });
    }

    /// The pin under the one label of `port`, refused when the port has no
    /// label, more than one, or no pin under it.
    pub fn port_pin(&self, port: &str) -> Result<&Shape, String> {
        let labels: Vec<&Label> = self
            .labels
            .iter()
            .filter(|label| label.text == port)
            .collect();
        let [label] = labels.as_slice() else {
            return Err(format!(
                "{port} has {} labels in {}",
                labels.len(),
                self.name
            ));
        };
        self.pins
            .iter()
            .find(|pin| pin.layer == label.layer && pin.rect.contains_point(label.x, label.y))
            .ok_or_else(|| format!("{port} has no pin under its label in {}", self.name))
    }

    pub fn place(&mut self, cell: &Cell, transform: Transform) {
        self.instances.push(Instance {
            cell: cell.name.clone(),
            transform,
        });
    }

    /// The cell's own shapes on one layer.
    pub fn rects(&self, layer: Layer) -> Vec<Rect> {
        self.shapes
            .iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| shape.rect)
            .collect()
    }

    /// Bounding box of the cell's own shapes, without its instances.
    pub fn own_bounds(&self) -> Option<Rect> {
        bounding(self.shapes.iter().map(|shape| shape.rect))
    }

    fn to_gds(&self) -> GdsStruct {
        let mut gds = GdsStruct::new(self.name.clone());
        for shape in &self.shapes {
            gds.elems.push(boundary(shape.layer.gds(), &shape.rect));
        }
        for pin in &self.pins {
            let purpose = pin.layer.pin().expect("pins lie on routing layers");
            gds.elems.push(boundary(purpose, &pin.rect));
        }
        for label in &self.labels {
            let (layer, texttype) = label.layer.label().expect("labels lie on routing layers");
            gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer,
                texttype,
                xy: point(label.x, label.y),
                ..Default::default()
            }));
        }
        for instance in &self.instances {
            gds.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: point(instance.transform.dx, instance.transform.dy),
                strans: instance.transform.strans(),
                ..Default::default()
            }));
        }
        gds
    }
}

fn point(x: i64, y: i64) -> GdsPoint {
    let narrow = |value: i64| i32::try_from(value).expect("coordinates fit in 32 bits");
    GdsPoint::new(narrow(x), narrow(y))
}

fn boundary((layer, datatype): (i16, i16), rect: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![
            point(rect.x0, rect.y0),
            point(rect.x1, rect.y0),
            point(rect.x1, rect.y1),
            point(rect.x0, rect.y1),
            point(rect.x0, rect.y0),
        ],
        ..Default::default()
    })
}

/// Cells in dependency order, the top cell last.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }

    /// Bounding box of every shape under `top`, in top's coordinates.
    /// Every shape on one layer of `top` with its instances flattened.
    pub fn rects(&self, top: &str, layer: Layer) -> Vec<Rect> {
        self.flatten(top)
            .into_iter()
            .filter(|shape| shape.layer == layer)
            .map(|shape| shape.rect)
            .collect()
    }

    pub fn bounds(&self, top: &str) -> Option<Rect> {
        bounding(self.flatten(top).iter().map(|shape| shape.rect))
    }

    /// Every shape under `top`, in top's coordinates.
    pub fn flatten(&self, top: &str) -> Vec<Shape> {
        let mut shapes = Vec::new();
        self.flatten_into(top, &Transform::IDENTITY, &mut shapes);
        shapes
    }

    fn flatten_into(&self, name: &str, transform: &Transform, shapes: &mut Vec<Shape>) {
        let cell = self.cell(name).unwrap_or_else(|| panic!("no cell {name}"));
        for shape in &cell.shapes {
            shapes.push(Shape {
                layer: shape.layer,
                rect: transform.rect(&shape.rect),
            });
        }
        for instance in &cell.instances {
            self.flatten_into(&instance.cell, &instance.transform.then(transform), shapes);
        }
    }

    /// A GDS library with a 1 nm database unit and a 1 um user unit, dated at the Unix epoch
    /// so that equal layouts give equal bytes.
    pub fn to_gds(&self, name: &str) -> GdsLibrary {
        let mut library = GdsLibrary::new(name);
        library.units = GdsUnits::new(1e-3, 1e-9);
        library.structs = self.cells.iter().map(Cell::to_gds).collect();
        library.set_all_dates(&[70, 1, 1, 0, 0, 0]);
        library
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn edges_are_reached_on_every_side_only_there() {
        let bounds = Rect::new(0, 0, 1000, 2000);
        for rect in [
            Rect::new(0, 500, 100, 600),
            Rect::new(900, 500, 1000, 600),
            Rect::new(400, 0, 500, 100),
            Rect::new(400, 1900, 500, 2000),
        ] {
            assert!(rect.reaches_edge_of(&bounds), "{rect:?}");
        }
        assert!(!Rect::new(5, 5, 995, 1995).reaches_edge_of(&bounds));
    }

    #[test]
    fn port_pins_are_found_under_their_one_label() {
        let mut cell = Cell::new("ports");
        let metal = Rect::new(0, 0, 1000, 400);
        cell.add_port(Layer::Met2, "a", metal, metal);
        let pin = cell.port_pin("a").unwrap();
        assert_eq!((pin.layer, pin.rect), (Layer::Met2, metal));

        // No label, two labels, and a label over no pin of its layer
        assert!(cell.port_pin("b").unwrap_err().contains("0 labels"));
        cell.add_port(Layer::Met2, "a", metal.shift(0, 1000), metal.shift(0, 1000));
        assert!(cell.port_pin("a").unwrap_err().contains("2 labels"));
        cell.labels.push(Label {
            layer: Layer::Met3,
            text: "c".to_string(),
            x: 500,
            y: 200,
        });
        let error = cell.port_pin("c").unwrap_err();
        println!("{error}");
        assert!(error.contains("no pin"));
    }

    #[test]
    fn subtraction_leaves_the_outside() {
        let plate = Rect::new(0, 0, 100, 50);
        let cases = [
            (Rect::new(200, 0, 300, 50), vec![plate]),
            (Rect::new(-10, -10, 110, 60), vec![]),
            (Rect::new(100, 0, 150, 50), vec![plate]),
            (
                Rect::new(40, 10, 60, 20),
                vec![
                    Rect::new(0, 0, 100, 10),
                    Rect::new(0, 20, 100, 50),
                    Rect::new(0, 10, 40, 20),
                    Rect::new(60, 10, 100, 20),
                ],
            ),
            (
                Rect::new(-5, 30, 20, 80),
                vec![Rect::new(0, 0, 100, 30), Rect::new(20, 30, 100, 50)],
            ),
        ];
        for (hole, expected) in cases {
            println!("{plate:?} less {hole:?}");
            let pieces = plate.minus(&hole);
            assert_eq!(pieces, expected);
            let area: i64 = pieces.iter().map(Rect::area).sum();
            let taken = plate.intersection(&hole).map_or(0, |common| common.area());
            assert_eq!(area + taken, plate.area());
        }
    }

    #[test]
    fn bounds_take_the_extremes_in_either_order() {
        println!("bounding rectangles given in both orders");
        let left = Rect::new(-30, 5, 0, 10);
        let right = Rect::new(10, -20, 40, 0);
        let both = Rect::new(-30, -20, 40, 10);
        assert_eq!(bounding([left, right]), Some(both));
        assert_eq!(bounding([right, left]), Some(both));
        assert_eq!(bounding([]), None);

        // Check the library's bounds through a mirrored instance
        let mut inner = Cell::new("inner");
        inner.add(Layer::Met1, right);
        let mut top = Cell::new("top");
        top.add(Layer::Met1, left);
        top.place(&inner, Transform::new(Orientation::MirrorY, 0, 0));
        let library = Library {
            cells: vec![inner, top],
        };
        assert_eq!(library.bounds("top"), Some(Rect::new(-40, -20, 0, 10)));
    }

    #[test]
    fn grid_check_takes_every_edge() {
        println!("checking rectangles against the 5 nm grid");
        assert!(Rect::new(-5, 0, 10, 15).is_on_grid(5));
        for off in [
            Rect::new(1, 0, 10, 15),
            Rect::new(0, -1, 10, 15),
            Rect::new(0, 0, 11, 15),
            Rect::new(0, 0, 10, 16),
        ] {
            assert!(!off.is_on_grid(5), "{off:?}");
        }
    }

    #[test]
    fn mirrors_compose() {
        println!("composing placements");
        let inner = Transform::new(Orientation::MirrorY, 100, 5);
        let outer = Transform::new(Orientation::MirrorX, -20, 40);
        let both = inner.then(&outer);
        for (x, y) in [(0, 0), (7, -3), (-250, 1000)] {
            let (xa, ya) = inner.point(x, y);
            assert_eq!(both.point(x, y), outer.point(xa, ya));
        }
        assert_eq!(both.orientation, Orientation::R180);
    }

    #[test]
    fn gds_placements_match_flattening() {
        // Check the GDS reflection and rotation against our own mirror
        for orientation in [
            Orientation::R0,
            Orientation::MirrorX,
            Orientation::MirrorY,
            Orientation::R180,
        ] {
            let transform = Transform::new(orientation, 0, 0);
            let (x, y) = transform.point(3, 2);
            let strans = transform.strans();
            let reflected = strans.as_ref().is_some_and(|s| s.reflected);
            let angle = strans.and_then(|s| s.angle).unwrap_or(0.0);
            let (mut gx, mut gy) = (3, if reflected { -2 } else { 2 });
            if angle == 180.0 {
                (gx, gy) = (-gx, -gy);
            }
            assert_eq!((gx, gy), (x, y), "{orientation:?}");
        }
    }
}
