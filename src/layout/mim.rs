// MiM capacitor arrays

use super::contacts::{add_cuts, VIA3};
use super::geometry::{Cell, Library, Orientation, Rect, Transform};
use super::layers::Layer;
use super::rules::*;

/// Gap between the capm of neighbouring units. The met3 in the gap is part of the shared bottom
/// plate, but the gap still leaves capm.2b between the plates as KLayout sizes them.
pub const UNIT_GAP: i64 = BOTTOM_PLATE_SPACE.nm + 2 * M3_ENCLOSES_CAPM.nm;

/// Widest met4 strap between neighbouring top plates, and of each terminal.
pub const STRAP_WIDTH: i64 = 3000;

/// How far each terminal reaches past the bottom plate.
pub const TERMINAL_REACH: i64 = 1000;

/// Inset of the met4 top plate from the capm edge, which leaves every via3 its met4 enclosure.
pub const TOP_PLATE_INSET: i64 = CAPM_ENCLOSES_VIA3.nm - M4_ENCLOSES_VIA3.nm;

/// Units of `cap_mim_m3_1` of one size in parallel, `unit_width` along x and `unit_length`
/// along y, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimArray {
    pub unit_width: i64,
    pub unit_length: i64,
    pub units: u32,
}

pub use super::DrawError as MimError;

/// A drawn array: the unit cell and the array cell, last, with the terminals of both plates
/// and the place of every capm, in the array cell's coordinates.
#[derive(Clone, Debug)]
pub struct MimLayout {
    pub library: Library,
    pub rows: u32,
    pub columns: u32,
    pub capm: Vec<Rect>,
    /// Met4 joined to every top plate, past the bottom plate on the right.
    pub top: Rect,
    /// Met3 of the bottom plate, past it on the left.
    pub bottom: Rect,
    pub bounds: Rect,
}

impl MimArray {
    /// Refuse a unit that capm.1 or the grid forbids, and an empty array.
    pub fn check(&self) -> Result<(), MimError> {
        if self.units == 0 {
            return Err(MimError("a MiM array needs at least one unit".to_string()));
        }
        for (side, value) in [("width", self.unit_width), ("length", self.unit_length)] {
            if value < CAPM_WIDTH.nm {
                return Err(MimError(format!(
                    "unit {side} {value} nm is under {} nm ({})",
                    CAPM_WIDTH.nm, CAPM_WIDTH.name
                )));
            }
            if value % GRID.nm != 0 {
                return Err(MimError(format!(
                    "unit {side} {value} nm is off the {} nm grid",
                    GRID.nm
                )));
            }
        }
        Ok(())
    }

    pub fn pitch_x(&self) -> i64 {
        self.unit_width + UNIT_GAP
    }

    pub fn pitch_y(&self) -> i64 {
        self.unit_length + UNIT_GAP
    }

    /// Rows and columns of the capm whose outline is nearest a square. Rows fill from the
    /// bottom, so only the top row can be short; on a tie the wider array is taken.
    pub fn arrangement(&self) -> (u32, u32) {
        let units = self.units.max(1);
        let mut best = (1, units);
        let mut best_score = f64::INFINITY;
        for columns in 1..=units {
            let rows = units.div_ceil(columns);
            let width = i64::from(columns) * self.pitch_x() - UNIT_GAP;
            let height = i64::from(rows) * self.pitch_y() - UNIT_GAP;
            let score = width.max(height) as f64 / width.min(height) as f64;
            let empty = rows * columns - units;
            let best_empty = best.0 * best.1 - units;
            if score < best_score - 1e-12
                || (score <= best_score + 1e-12 && (empty, rows) < (best_empty, best.0))
            {
                best = (rows, columns);
                best_score = score;
            }
        }
        best
    }

    /// Total capm area, square nanometres.
    pub fn capm_area(&self) -> i64 {
        i64::from(self.units) * self.unit_width * self.unit_length
    }

    /// Draw the array as cell `name`, with its unit as `name`_unit.
    pub fn draw(&self, name: &str) -> Result<MimLayout, MimError> {
        self.check()?;
        let (rows, columns) = self.arrangement();
        let unit = self.draw_unit(&format!("{name}_unit"));
        let mut cell = Cell::new(name);

        // place the units row by row
        let mut places = Vec::new();
        for index in 0..self.units {
            let (row, column) = (index / columns, index % columns);
            let dx = i64::from(column) * self.pitch_x();
            let dy = i64::from(row) * self.pitch_y();
            cell.place(&unit, Transform::new(Orientation::R0, dx, dy));
            places.push((row, column, dx, dy));
        }
        let capm: Vec<Rect> = places
            .iter()
            .map(|&(_, _, dx, dy)| Rect::new(dx, dy, dx + self.unit_width, dy + self.unit_length))
            .collect();
        let plate = |index: usize| capm[index].grow(-TOP_PLATE_INSET);

        // join the top plates to the right and upwards
        let across = strap_width(self.unit_length);
        let upward = strap_width(self.unit_width);
        for (index, &(row, column, _, _)) in places.iter().enumerate() {
            let here = plate(index);
            let right = places
                .iter()
                .position(|&(r, c, _, _)| r == row && c == column + 1);
            if let Some(next) = right {
                let y = centre(here.y0, here.y1);
                cell.add(
                    Layer::Met4,
                    Rect::new(here.x1, y - across / 2, plate(next).x0, y + across / 2),
                );
            }
            let above = places
                .iter()
                .position(|&(r, c, _, _)| r == row + 1 && c == column);
            if let Some(next) = above {
                let x = centre(here.x0, here.x1);
                cell.add(
                    Layer::Met4,
                    Rect::new(x - upward / 2, here.y1, x + upward / 2, plate(next).y0),
                );
            }
        }

        // terminals on the bottom row, top plate to the right and bottom plate to the left
        let last = (columns.min(self.units) - 1) as usize;
        let sheet_left = capm[0].x0 - UNIT_GAP / 2;
        let sheet_right = capm[last].x1 + UNIT_GAP / 2;
        let y = centre(capm[0].y0, capm[0].y1);
        let band = |x0: i64, x1: i64| Rect::new(x0, y - across / 2, x1, y + across / 2);
        let top = band(sheet_right, sheet_right + TERMINAL_REACH);
        let bottom = band(sheet_left - TERMINAL_REACH, sheet_left);
        cell.add(Layer::Met4, band(plate(last).x1, top.x1));
        cell.add(Layer::Met3, bottom);

        let mut library = Library::default();
        library.cells.push(unit);
        library.cells.push(cell);
        let bounds = library.bounds(name).expect("the array has shapes");
        Ok(MimLayout {
            library,
            rows,
            columns,
            capm,
            top,
            bottom,
            bounds,
        })
    }

    /// One unit with its lower left capm corner at the origin: the capm, via3 over all of it,
    /// the met4 top plate, and met3 reaching half the gap beyond the capm on every side, so
    /// that neighbouring units share one bottom plate.
    fn draw_unit(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name);
        let capm = Rect::new(0, 0, self.unit_width, self.unit_length);
        cell.add(Layer::Met3, capm.grow(UNIT_GAP / 2));
        cell.add(Layer::Capm, capm);
        let count = add_cuts(&mut cell, &VIA3, &capm.grow(-CAPM_ENCLOSES_VIA3.nm));
        assert!(count > 0, "a {capm:?} capm holds no via3");
        cell.add(Layer::Met4, capm.grow(-TOP_PLATE_INSET));
        cell
    }
}

/// A strap as wide as the plate allows, at most [`STRAP_WIDTH`], even in grid steps so that it
/// centres on the grid.
fn strap_width(side: i64) -> i64 {
    let room = side - 2 * TOP_PLATE_INSET;
    let step = 2 * GRID.nm;
    (room.min(STRAP_WIDTH) / step * step).max(M4_WIDTH.nm)
}

/// The grid point at or below the middle of `low` and `high`.
fn centre(low: i64, high: i64) -> i64 {
    ((low + high) / 2).div_euclid(GRID.nm) * GRID.nm
}

#[cfg(test)]
mod tests {
    use super::*;

    const BASEBAND: MimArray = MimArray {
        unit_width: 30_000,
        unit_length: 30_000,
        units: 16,
    };

    fn examples() -> Vec<MimArray> {
        let mut arrays = vec![BASEBAND];
        for (unit_width, unit_length, units) in [
            (12_000, 12_000, 1),
            (12_000, 12_000, 2),
            (30_000, 30_000, 1),
            (5_900, 5_900, 2),
            (1_000, 1_000, 7),
            (12_345, 20_005, 5),
            (30_000, 10_000, 13),
        ] {
            arrays.push(MimArray {
                unit_width,
                unit_length,
                units,
            });
        }
        arrays
    }

    #[test]
    fn capm_area_is_units_times_unit() {
        for array in examples() {
            let layout = array.draw("mim").unwrap();
            let drawn: i64 = layout
                .library
                .rects("mim", Layer::Capm)
                .iter()
                .map(Rect::area)
                .sum();
            println!(
                "{} x {} x {} nm: {} rows of {}, capm {} um2",
                array.units,
                array.unit_width,
                array.unit_length,
                layout.rows,
                layout.columns,
                drawn as f64 / 1e6
            );
            assert_eq!(drawn, array.capm_area(), "{array:?}");
            assert_eq!(layout.capm.len(), array.units as usize);
        }
    }

    #[test]
    fn via3_lie_inside_their_capm_with_the_enclosure() {
        for array in examples() {
            let layout = array.draw("mim").unwrap();
            let capm = layout.library.rects("mim", Layer::Capm);
            let vias = layout.library.rects("mim", Layer::Via3);
            let top = layout.library.rects("mim", Layer::Met4);
            let mut held = vec![0; capm.len()];
            for via in &vias {
                let inner: Vec<usize> = (0..capm.len())
                    .filter(|&index| capm[index].grow(-CAPM_ENCLOSES_VIA3.nm).contains(via))
                    .collect();
                assert_eq!(inner.len(), 1, "{via:?} of {array:?}");
                held[inner[0]] += 1;
                assert!(
                    top.iter()
                        .any(|plate| plate.grow(-M4_ENCLOSES_VIA3.nm).contains(via)),
                    "{via:?} lacks its met4 enclosure"
                );
            }
            println!("{array:?}: via3 per unit {held:?}");
            assert!(held.iter().all(|&count| count > 0 && count == held[0]));
        }
    }

    #[test]
    fn arrangement_is_near_square() {
        for units in 1..=64 {
            let array = MimArray {
                unit_width: 12_000,
                unit_length: 12_000,
                units,
            };
            let (rows, columns) = array.arrangement();
            assert!(rows * columns >= units, "{units}");
            assert!(rows * columns - units < columns, "{units}: an empty row");
            assert!(rows.abs_diff(columns) <= 1, "{units}: {rows} x {columns}");
        }
        assert_eq!(BASEBAND.arrangement(), (4, 4));

        // Oblong units in a near square outline
        for (unit_width, unit_length, units) in [(30_000, 10_000, 9), (10_000, 30_000, 9)] {
            let array = MimArray {
                unit_width,
                unit_length,
                units,
            };
            let layout = array.draw("mim").unwrap();
            let outline = layout
                .capm
                .iter()
                .copied()
                .reduce(|a, b| a.union(&b))
                .unwrap();
            println!(
                "{array:?}: {} x {}, outline {} x {} nm",
                layout.rows,
                layout.columns,
                outline.width(),
                outline.height()
            );
            let pitch = array.pitch_x().max(array.pitch_y());
            assert!((outline.width() - outline.height()).abs() <= pitch);
        }
    }

    #[test]
    fn shapes_stay_on_grid() {
        for array in examples() {
            let layout = array.draw("mim").unwrap();
            for shape in layout.library.flatten("mim") {
                assert!(shape.rect.is_on_grid(GRID.nm), "{shape:?} of {array:?}");
            }
        }
        println!("every shape of {} arrays on the grid", examples().len());
    }

    #[test]
    fn terminals_sit_at_the_edges() {
        for array in examples() {
            let layout = array.draw("mim").unwrap();
            assert_eq!(layout.top.x1, layout.bounds.x1, "{array:?}");
            assert_eq!(layout.bottom.x0, layout.bounds.x0, "{array:?}");
            let flat = layout.library.flatten("mim");
            let holds = |layer: Layer, rect: &Rect| {
                flat.iter()
                    .any(|shape| shape.layer == layer && shape.rect.contains(rect))
            };
            assert!(holds(Layer::Met4, &layout.top));
            assert!(holds(Layer::Met3, &layout.bottom));
            assert!(
                !holds(Layer::Met3, &layout.top),
                "met3 under the top terminal"
            );
            assert!(layout.top.width() >= M4_WIDTH.nm && layout.top.height() >= M4_WIDTH.nm);
        }
    }

    #[test]
    fn units_keep_the_capm_spacings() {
        for array in examples() {
            let layout = array.draw("mim").unwrap();
            for (index, a) in layout.capm.iter().enumerate() {
                for b in &layout.capm[index + 1..] {
                    let gap_x = (b.x0 - a.x1).max(a.x0 - b.x1);
                    let gap_y = (b.y0 - a.y1).max(a.y0 - b.y1);
                    assert!(gap_x.max(gap_y) >= CAPM_SPACE.nm, "{a:?} {b:?}");
                    assert!(
                        gap_x.max(gap_y) >= BOTTOM_PLATE_SPACE.nm + 2 * M3_ENCLOSES_CAPM.nm,
                        "{a:?} {b:?}"
                    );
                }
            }
        }
    }

    #[test]
    fn refused_inputs_fail() {
        let cases = [
            (
                MimArray {
                    units: 0,
                    ..BASEBAND
                },
                "at least one unit",
            ),
            (
                MimArray {
                    unit_width: 995,
                    ..BASEBAND
                },
                "capm.1",
            ),
            (
                MimArray {
                    unit_length: 995,
                    ..BASEBAND
                },
                "capm.1",
            ),
            (
                MimArray {
                    unit_width: 12_002,
                    ..BASEBAND
                },
                "grid",
            ),
        ];
        for (array, expected) in cases {
            let error = array.draw("mim").unwrap_err();
            println!("{array:?} refused: {error}");
            assert!(error.0.contains(expected), "{error}");
        }

        // Just at capm.1 is drawn
        let smallest = MimArray {
            unit_width: 1_000,
            unit_length: 1_000,
            units: 1,
        };
        assert!(smallest.draw("mim").is_ok());
    }
}
