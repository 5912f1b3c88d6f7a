// Contacts and via stacks

use super::geometry::{Cell, Rect};
use super::layers::Layer;
use super::rules::{self, Rule};

/// A cut between two routing layers, with the enclosures that each of them needs.
#[derive(Clone, Copy, Debug)]
pub struct Cut {
    pub layer: Layer,
    pub below: Layer,
    pub above: Layer,
    pub size: Rule,
    pub space: Rule,
    /// Enclosure by the layer below on every side, and on two opposite sides.
    pub below_all: Rule,
    pub below_one_way: Rule,
    pub above_all: Rule,
    pub above_one_way: Rule,
}

impl Cut {
    /// The margin inside a shape on both layers that keeps every cut legal in both directions.
    pub fn margin(&self) -> i64 {
        [
            self.below_all,
            self.below_one_way,
            self.above_all,
            self.above_one_way,
        ]
        .iter()
        .map(|rule| rule.nm)
        .max()
        .unwrap_or(0)
    }

    pub fn pitch(&self) -> i64 {
        self.size.nm + self.space.nm
    }

    /// The cut joining `layer` to the routing layer above it.
    pub fn above(layer: Layer) -> Option<Cut> {
        [MCON, VIA1, VIA2, VIA3]
            .into_iter()
            .find(|cut| cut.below == layer)
    }
}

pub const MCON: Cut = Cut {
    layer: Layer::Mcon,
    below: Layer::Li,
    above: Layer::Met1,
    size: rules::MCON_SIZE,
    space: rules::MCON_SPACE,
    below_all: rules::LI_ENCLOSES_MCON,
    below_one_way: rules::LI_ENCLOSES_MCON,
    above_all: rules::M1_ENCLOSES_MCON,
    above_one_way: rules::M1_ENCLOSES_MCON_ONE_WAY,
};

pub const VIA1: Cut = Cut {
    layer: Layer::Via1,
    below: Layer::Met1,
    above: Layer::Met2,
    size: rules::VIA1_SIZE,
    space: rules::VIA1_SPACE,
    below_all: rules::M1_ENCLOSES_VIA1,
    below_one_way: rules::M1_ENCLOSES_VIA1_ONE_WAY,
    above_all: rules::M2_ENCLOSES_VIA1,
    above_one_way: rules::M2_ENCLOSES_VIA1_ONE_WAY,
};

pub const VIA2: Cut = Cut {
    layer: Layer::Via2,
    below: Layer::Met2,
    above: Layer::Met3,
    size: rules::VIA2_SIZE,
    space: rules::VIA2_SPACE,
    below_all: rules::M2_ENCLOSES_VIA2,
    below_one_way: rules::M2_ENCLOSES_VIA2_ONE_WAY,
    above_all: rules::M3_ENCLOSES_VIA2,
    above_one_way: rules::M3_ENCLOSES_VIA2,
};

pub const VIA3: Cut = Cut {
    layer: Layer::Via3,
    below: Layer::Met3,
    above: Layer::Met4,
    size: rules::VIA3_SIZE,
    space: rules::VIA3_SPACE,
    below_all: rules::M3_ENCLOSES_VIA3,
    below_one_way: rules::M3_ENCLOSES_VIA3_ONE_WAY,
    above_all: rules::M4_ENCLOSES_VIA3,
    above_one_way: rules::M4_ENCLOSES_VIA3,
};

/// Square cuts of `size`, at least `space` apart, as many as fit inside `area`, centred in it
/// and on the manufacturing grid.
pub fn cut_array(area: &Rect, size: i64, space: i64) -> Vec<Rect> {
    let xs = cut_positions(area.x0, area.x1, size, space);
    let ys = cut_positions(area.y0, area.y1, size, space);
    ys.iter()
        .flat_map(|&y| xs.iter().map(move |&x| Rect::new(x, y, x + size, y + size)))
        .collect()
}

/// Left or lower edges of the cuts that fit between `low` and `high`.
pub fn cut_positions(low: i64, high: i64, size: i64, space: i64) -> Vec<i64> {
    let room = high - low;
    if room < size {
        return Vec::new();
    }
    let count = (room - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let grid = rules::GRID.nm;
    let start = low + (room - used) / 2 / grid * grid;
    (0..count)
        .map(|index| start + index * (size + space))
        .collect()
}

/// Cuts of one kind inside `area`, which must already allow for the enclosures.
pub fn add_cuts(cell: &mut Cell, cut: &Cut, area: &Rect) -> usize {
    let cuts = cut_array(area, cut.size.nm, cut.space.nm);
    let count = cuts.len();
    cell.add_all(cut.layer, cuts);
    count
}

/// Cuts of one kind inside `area` at a coarser pitch, for wide plates.
pub fn add_sparse_cuts(cell: &mut Cell, cut: &Cut, area: &Rect, pitch: i64) -> usize {
    let space = pitch.max(cut.pitch()) - cut.size.nm;
    let cuts = cut_array(area, cut.size.nm, space);
    let count = cuts.len();
    cell.add_all(cut.layer, cuts);
    count
}

/// Metal on every routing layer from `from` to `to` over `area`, with a full array of each cut
/// between them. Returns the number of cuts on each level.
pub fn via_stack(cell: &mut Cell, area: &Rect, from: Layer, to: Layer) -> Vec<usize> {
    let mut counts = Vec::new();
    let mut layer = from;
    cell.add(layer, *area);
    while layer != to {
        let cut = Cut::above(layer).unwrap_or_else(|| panic!("no cut above {}", layer.name()));
        let inner = area.grow(-cut.margin());
        let count = add_cuts(cell, &cut, &inner);
        assert!(
            count > 0,
            "a {} stack of {area:?} holds no {}",
            layer.name(),
            cut.layer.name()
        );
        counts.push(count);
        layer = cut.above;
        cell.add(layer, *area);
    }
    counts
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_fill_and_centre() {
        println!("filling areas with cuts");
        let area = Rect::new(0, 0, 1000, 170);
        let cuts = cut_array(&area, 170, 170);
        assert_eq!(cuts.len(), 3);
        assert!(cuts.iter().all(|cut| area.contains(cut)));
        assert_eq!(cuts[0].x0, 1000 - cuts[2].x1, "centred");
        assert!(cut_array(&Rect::new(0, 0, 160, 400), 170, 170).is_empty());
    }

    #[test]
    fn cuts_stay_on_grid() {
        for width in (170..2000).step_by(5) {
            for cut in cut_array(&Rect::new(0, 0, width, 200), 170, 190) {
                assert_eq!(cut.x0 % 5, 0, "width {width}");
            }
        }
    }

    #[test]
    fn stack_reaches_every_level() {
        let mut cell = Cell::new("stack");
        let counts = via_stack(
            &mut cell,
            &Rect::new(0, 0, 1000, 1000),
            Layer::Met1,
            Layer::Met4,
        );
        assert_eq!(counts.len(), 3);
        for layer in [Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4] {
            assert!(cell.shapes.iter().any(|shape| shape.layer == layer));
        }
    }
}
