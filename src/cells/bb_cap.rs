// Baseband capacitor

use crate::layout::geometry::Library;
use crate::layout::layers::Layer;
use crate::layout::mim::{MimArray, MimLayout};
use crate::netlist::{CellError, Device, Net, Subckt};
use crate::sizing::{self, Sizing};

use super::amplifier::{mim_array, CAPACITOR};

pub const TOP: &str = "bb_cap";

pub const BB_CAP_PORTS: [&str; 2] = ["top", "bot"];

/// One baseband capacitor: the sizing's array of `cap_mim_m3_1` units, its
/// top plate on `top`.
pub fn bb_cap(sizing: &Sizing) -> Result<Subckt, CellError> {
    let array = &sizing.bb_cap;
    let sized = sizing::Passive {
        cell: TOP.to_string(),
        name: "xc".to_string(),
        model: CAPACITOR.to_string(),
        width: array.unit_width,
        length: array.unit_length,
        units: array.units,
    };
    Ok(Subckt {
        name: TOP.to_string(),
        ports: BB_CAP_PORTS
            .iter()
            .map(|name| Net::in_cell(TOP, *name))
            .collect::<Result<_, _>>()?,
        devices: vec![mim_array(TOP, sizing, &sized, &BB_CAP_PORTS)?],
    })
}

/// The schematic's capacitor as a MiM array, the unit's width along x.
fn array(schematic: &Subckt) -> Result<MimArray, CellError> {
    match schematic.devices.as_slice() {
        [Device::Passive(device)] => Ok(MimArray {
            unit_width: device.width_nm,
            unit_length: device.length_nm,
            units: device.units,
        }),
        devices => Err(CellError::new(
            TOP,
            format!(
                "the schematic holds {} devices, not one capacitor",
                devices.len()
            ),
        )),
    }
}

/// The schematic's array with `top` labelled on its met4 terminal and `bot`
/// on its met3 terminal, at the right and left edges of the cell. The array
/// is taken from the schematic, so both views carry the same checked size.
pub fn draw(sizing: &Sizing) -> Result<MimLayout, CellError> {
    let schematic = bb_cap(sizing)?;
    let mut layout = array(&schematic)?
        .draw(TOP)
        .map_err(|error| CellError::new(TOP, error.to_string()))?;
    let cell = layout
        .library
        .cells
        .last_mut()
        .expect("the array cell comes last");
    cell.add_port(Layer::Met4, "top", layout.top, layout.top);
    cell.add_port(Layer::Met3, "bot", layout.bottom, layout.bottom);
    Ok(layout)
}

/// The drawing alone, as `cells::drawn` takes it.
pub fn library(sizing: &Sizing) -> Result<Library, CellError> {
    Ok(draw(sizing)?.library)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::units::Metre;

    fn sizing() -> Sizing {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing.toml");
        Sizing::load(&path).unwrap()
    }

    #[test]
    fn drawing_matches_the_schematic() {
        let sizing = sizing();
        let schematic = bb_cap(&sizing).unwrap();
        let layout = draw(&sizing).unwrap();
        let Device::Passive(device) = &schematic.devices[0] else {
            panic!("bb_cap holds {:?}", schematic.devices[0]);
        };
        let capm = layout.capm.len() as u32;
        println!(
            "{} units of {} x {} nm drawn as {} rows of {}, {:.1} x {:.1} um",
            capm,
            device.width_nm,
            device.length_nm,
            layout.rows,
            layout.columns,
            layout.bounds.width() as f64 / 1e3,
            layout.bounds.height() as f64 / 1e3
        );
        assert_eq!(capm, device.units);
        for capm in &layout.capm {
            assert_eq!(
                (capm.width(), capm.height()),
                (device.width_nm, device.length_nm)
            );
        }
    }

    #[test]
    fn drawing_refuses_what_the_schematic_refuses() {
        // A 30.01 um side passes capm.1 but not the project's 30 um plate
        let mut sizing = sizing();
        sizing.bb_cap.unit_width = Metre(30.01e-6);
        let schematic = bb_cap(&sizing).unwrap_err().to_string();
        let drawing = draw(&sizing)
            .err()
            .expect("the drawing is refused")
            .to_string();
        println!("refused: {drawing}");
        assert_eq!(drawing, schematic);
        assert!(drawing.contains("width 30.01um is outside"), "{drawing}");
    }

    #[test]
    fn ports_are_labelled_once_at_the_edges() {
        let layout = draw(&sizing()).unwrap();
        let top = layout.library.cell(TOP).unwrap();
        let names: Vec<&str> = top.labels.iter().map(|label| label.text.as_str()).collect();
        assert_eq!(names, BB_CAP_PORTS);
        for label in &top.labels {
            let layer = if label.text == "top" {
                Layer::Met4
            } else {
                Layer::Met3
            };
            assert_eq!(label.layer, layer, "{}", label.text);
        }
        let bounds = layout.bounds;
        assert!(top.pins.iter().any(|pin| pin.rect.x1 == bounds.x1));
        assert!(top.pins.iter().any(|pin| pin.rect.x0 == bounds.x0));
    }
}
