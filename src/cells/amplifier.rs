// Amplifier cells

use std::collections::BTreeSet;

use crate::layout::resistor::KIT_WIDTHS;
use crate::netlist::{CellError, Device, Instance, Mosfet, Net, Passive, Subckt};
use crate::sizing::{self, Sizing, MAX_FINGERS};
use crate::units::Metre;

pub use super::feedback::{feedback_units, if_feedback, FEEDBACK_PORTS};

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";
pub const RESISTOR: &str = "sky130_fd_pr__res_high_po";
pub const CAPACITOR: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Widths the kit draws res_high_po in, nm.
pub const RESISTOR_WIDTHS_NM: [i64; 5] = [
    KIT_WIDTHS[0].0.nm,
    KIT_WIDTHS[1].0.nm,
    KIT_WIDTHS[2].0.nm,
    KIT_WIDTHS[3].0.nm,
    KIT_WIDTHS[4].0.nm,
];

/// Sides of one cap_mim_m3_1 unit that the project draws, nm.
pub const MIM_MIN_NM: i64 = 2_000;
pub const MIM_MAX_NM: i64 = 30_000;

/// Series-feedback OTA: split pfet tails, pfet pair with its body at its
/// source, degenerated nfet loads with a segment on `cmc`, nfet drivers with
/// pfet sources, and Miller compensation with nulling resistors.
pub const OTA_PORTS: [&str; 11] = [
    "in_p", "in_n", "src_p", "src_n", "out_p", "out_n", "cmc", "ibias", "ibias_cm", "vdd", "vss",
];
const OTA: &[(&str, Kind, &[&str])] = &[
    // Bias line
    ("xnb", Nfet, &["ibias", "ibias", "nbs", "vss"]),
    ("xrnb", Resistor, &["nbs", "vss", "vss"]),
    ("xnp", Nfet, &["pbias", "ibias", "nps", "vss"]),
    ("xrnp", Resistor, &["nps", "vss", "vss"]),
    ("xpb", Pfet, &["pbias", "pbias", "vdd", "vdd"]),
    ("xpcm", Pfet, &["ibias_cm", "pbias", "vdd", "vdd"]),
    // Tails and pair
    ("xtp", Pfet, &["src_p", "pbias", "vdd", "vdd"]),
    ("xtn", Pfet, &["src_n", "pbias", "vdd", "vdd"]),
    ("xip", Pfet, &["d1_p", "in_p", "src_p", "src_p"]),
    ("xin", Pfet, &["d1_n", "in_n", "src_n", "src_n"]),
    // First-stage loads
    ("xlp", Nfet, &["d1_p", "ibias", "lfp", "vss"]),
    ("xln", Nfet, &["d1_n", "ibias", "lfn", "vss"]),
    ("xrlp", Resistor, &["lfp", "vss", "vss"]),
    ("xrln", Resistor, &["lfn", "vss", "vss"]),
    ("xsp", Nfet, &["d1_p", "cmc", "lsp", "vss"]),
    ("xsn", Nfet, &["d1_n", "cmc", "lsn", "vss"]),
    ("xrsp", Resistor, &["lsp", "vss", "vss"]),
    ("xrsn", Resistor, &["lsn", "vss", "vss"]),
    // Second stage
    ("xdp", Nfet, &["out_p", "d1_p", "vss", "vss"]),
    ("xdn", Nfet, &["out_n", "d1_n", "vss", "vss"]),
    ("xop", Pfet, &["out_p", "pbias", "vdd", "vdd"]),
    ("xon", Pfet, &["out_n", "pbias", "vdd", "vdd"]),
    // Compensation
    ("xrzp", Resistor, &["d1_p", "zp", "vss"]),
    ("xrzn", Resistor, &["d1_n", "zn", "vss"]),
    ("xccp", Capacitor, &["zp", "out_p"]),
    ("xccn", Capacitor, &["zn", "out_n"]),
];

/// Sense resistors with a capacitor across each, and an nfet error
/// amplifier biased from `ibias_cm` alone, its output on `cmc`.
pub const CMFB_PORTS: [&str; 7] = ["out_p", "out_n", "vcm", "cmc", "ibias_cm", "vdd", "vss"];
const CMFB: &[(&str, Kind, &[&str])] = &[
    ("xrsp", Resistor, &["out_p", "sense", "vss"]),
    ("xrsn", Resistor, &["out_n", "sense", "vss"]),
    ("xcsp", Capacitor, &["out_p", "sense"]),
    ("xcsn", Capacitor, &["out_n", "sense"]),
    ("xeb", Nfet, &["ibias_cm", "ibias_cm", "vss", "vss"]),
    ("xet", Nfet, &["tail", "ibias_cm", "vss", "vss"]),
    ("xes", Nfet, &["cmc", "sense", "tail", "vss"]),
    ("xer", Nfet, &["mir", "vcm", "tail", "vss"]),
    ("xmd", Pfet, &["mir", "mir", "vdd", "vdd"]),
    ("xmo", Pfet, &["cmc", "mir", "vdd", "vdd"]),
    ("xcc", Capacitor, &["cmc", "vss"]),
];

pub const AMP_PORTS: [&str; 8] = [
    "bb_p", "bb_n", "out_p", "out_n", "vcm", "ibias", "vdd", "vss",
];

/// What a place in a cell takes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Nfet,
    Pfet,
    Resistor,
    Capacitor,
}

impl Kind {
    pub fn model(self) -> &'static str {
        match self {
            Kind::Nfet => NFET,
            Kind::Pfet => PFET,
            Kind::Resistor => RESISTOR,
            Kind::Capacitor => CAPACITOR,
        }
    }
}

use Kind::{Capacitor, Nfet, Pfet, Resistor};

/// One device of a cell, found in the sizing by cell and name.
pub(crate) struct Sized<'a> {
    cell: &'static str,
    sizing: &'a Sizing,
    used: BTreeSet<String>,
}

impl<'a> Sized<'a> {
    pub(crate) fn new(cell: &'static str, sizing: &'a Sizing) -> Sized<'a> {
        Sized {
            cell,
            sizing,
            used: BTreeSet::new(),
        }
    }

    fn error(&self, message: String) -> CellError {
        CellError::new(self.cell, message)
    }

    fn nanometres(&self, name: &str, field: &str, value: Metre) -> Result<i64, CellError> {
        value
            .to_nm()
            .map_err(|error| self.error(format!("{name}: {field}: {error}")))
    }

    fn nets(&self, names: &[&str]) -> Result<Vec<Net>, CellError> {
        names
            .iter()
            .map(|name| Net::in_cell(self.cell, *name))
            .collect()
    }

    /// The sized device `name` of `kind` on `nets`.
    pub(crate) fn device(
        &mut self,
        name: &str,
        kind: Kind,
        nets: &[&str],
    ) -> Result<Device, CellError> {
        let amplifier = &self.sizing.amplifier;
        let here = |cell: &str, device: &str| cell == self.cell && device == name;
        let transistors: Vec<_> = amplifier
            .transistor
            .iter()
            .filter(|device| here(&device.cell, &device.name))
            .collect();
        let passives: Vec<_> = amplifier
            .resistor
            .iter()
            .chain(&amplifier.capacitor)
            .filter(|device| here(&device.cell, &device.name))
            .collect();
        if !self.used.insert(name.to_string()) {
            return Err(self.error(format!("{name} is placed twice")));
        }
        if transistors.len() + passives.len() > 1 {
            return Err(self.error(format!("the sizing holds {name} more than once")));
        }

        let model = |model: &str| {
            if model == kind.model() {
                Ok(())
            } else {
                Err(self.error(format!(
                    "{name} is sized as {model}, but its place takes {}",
                    kind.model()
                )))
            }
        };
        match (transistors.first(), passives.first()) {
            (Some(transistor), _) => {
                model(&transistor.model)?;
                self.mosfet(transistor, nets)
            }
            (_, Some(passive)) => {
                model(&passive.model)?;
                self.passive(passive, nets, kind.model())
            }
            _ => Err(self.error(format!("the sizing has no device {name}"))),
        }
    }

    fn mosfet(&self, sized: &sizing::Transistor, nets: &[&str]) -> Result<Device, CellError> {
        let name = &sized.name;
        let size = sizing::finger_size(sized.finger_width, sized.length, sized.fingers)
            .map_err(|(field, message)| self.error(format!("{name}.{field}: {message}")))?;
        let nets = self.nets(nets)?;
        Ok(Device::Mosfet(Mosfet {
            name: name.strip_prefix('x').unwrap_or(name).to_string(),
            drain: nets[0].clone(),
            gate: nets[1].clone(),
            source: nets[2].clone(),
            body: nets[3].clone(),
            model: sized.model.clone(),
            width_nm: size.finger_width_nm,
            length_nm: size.length_nm,
            multiplier: size.fingers,
        }))
    }

    fn passive(
        &self,
        sized: &sizing::Passive,
        nets: &[&str],
        model: &str,
    ) -> Result<Device, CellError> {
        let name = &sized.name;
        let width_nm = self.nanometres(name, "width", sized.width)?;
        let length_nm = self.nanometres(name, "length", sized.length)?;
        if model == RESISTOR {
            if !RESISTOR_WIDTHS_NM.contains(&width_nm) {
                return Err(self.error(format!(
                    "{name}: width {} is not one the kit draws res_high_po in",
                    sized.width
                )));
            }
            if length_nm < width_nm {
                return Err(self.error(format!(
                    "{name}: length {} is shorter than its width",
                    sized.length
                )));
            }
        } else {
            for (field, side, value) in [
                ("width", width_nm, sized.width),
                ("length", length_nm, sized.length),
            ] {
                if !(MIM_MIN_NM..=MIM_MAX_NM).contains(&side) {
                    return Err(self.error(format!(
                        "{name}: {field} {value} is outside {} to {}",
                        Metre::from_nm(MIM_MIN_NM),
                        Metre::from_nm(MIM_MAX_NM)
                    )));
                }
            }
        }
        if sized.units == 0 || sized.units > MAX_FINGERS {
            return Err(self.error(format!(
                "{name}: {} units is outside 1 to {MAX_FINGERS}",
                sized.units
            )));
        }
        let nets = self.nets(nets)?;
        Ok(Device::Passive(Passive {
            name: name.strip_prefix('x').unwrap_or(name).to_string(),
            plus: nets[0].clone(),
            minus: nets[1].clone(),
            body: nets.get(2).cloned(),
            model: sized.model.clone(),
            width_nm,
            length_nm,
            units: sized.units,
        }))
    }

    /// Refuse a sizing that holds devices of this cell that were not placed.
    pub(crate) fn finish(self, ports: &[&str], devices: Vec<Device>) -> Result<Subckt, CellError> {
        let amplifier = &self.sizing.amplifier;
        let names = amplifier
            .transistor
            .iter()
            .map(|device| (&device.cell, &device.name))
            .chain(
                amplifier
                    .resistor
                    .iter()
                    .map(|device| (&device.cell, &device.name)),
            )
            .chain(
                amplifier
                    .capacitor
                    .iter()
                    .map(|device| (&device.cell, &device.name)),
            );
        for (cell, name) in names {
            if cell == self.cell && !self.used.contains(name) {
                return Err(self.error(format!("the sizing's {name} has no place in the cell")));
            }
        }
        Ok(Subckt {
            name: self.cell.to_string(),
            ports: self.nets(ports)?,
            devices,
        })
    }
}

/// A `cap_mim_m3_1` array of `cell`, checked as the amplifier's capacitors
/// are: sides of 2 to 30 um and 1 to 64 units.
pub(crate) fn mim_array(
    cell: &'static str,
    sizing: &Sizing,
    sized: &sizing::Passive,
    nets: &[&str],
) -> Result<Device, CellError> {
    Sized::new(cell, sizing).passive(sized, nets, CAPACITOR)
}

/// An instance of cell `of` inside `cell`, on nets in `of`'s port order.
pub(crate) fn instance(
    cell: &'static str,
    name: &str,
    of: &str,
    nets: &[&str],
) -> Result<Device, CellError> {
    Ok(Device::Instance(Instance {
        name: name.to_string(),
        cell: of.to_string(),
        nets: nets
            .iter()
            .map(|net| Net::in_cell(cell, *net))
            .collect::<Result<_, _>>()?,
    }))
}

fn from_table(
    cell: &'static str,
    ports: &[&str],
    table: &[(&str, Kind, &[&str])],
    sizing: &Sizing,
) -> Result<Subckt, CellError> {
    let mut sized = Sized::new(cell, sizing);
    let devices = table
        .iter()
        .map(|(name, kind, nets)| sized.device(name, *kind, nets))
        .collect::<Result<Vec<_>, _>>()?;
    sized.finish(ports, devices)
}

pub fn if_ota(sizing: &Sizing) -> Result<Subckt, CellError> {
    from_table("if_ota", &OTA_PORTS, OTA, sizing)
}

pub fn if_cmfb(sizing: &Sizing) -> Result<Subckt, CellError> {
    from_table("if_cmfb", &CMFB_PORTS, CMFB, sizing)
}

/// The OTA, its common-mode cell and its network. `if_cmfb` is fed from the
/// OTA's `ibias_cm` and from nothing else.
pub fn if_amp() -> Result<Subckt, CellError> {
    let cell = "if_amp";
    let instance = |name: &str, of: &str, nets: &[&str]| instance(cell, name, of, nets);
    let devices = vec![
        instance(
            "ota",
            "if_ota",
            &[
                "bb_p", "bb_n", "src_p", "src_n", "out_p", "out_n", "cmc", "ibias", "ibias_cm",
                "vdd", "vss",
            ],
        )?,
        instance(
            "cmfb",
            "if_cmfb",
            &["out_p", "out_n", "vcm", "cmc", "ibias_cm", "vdd", "vss"],
        )?,
        instance(
            "fb",
            "if_feedback",
            &["src_p", "src_n", "out_p", "out_n", "vss"],
        )?,
    ];
    Ok(Subckt {
        name: cell.to_string(),
        ports: AMP_PORTS
            .iter()
            .map(|net| Net::in_cell(cell, *net))
            .collect::<Result<_, _>>()?,
        devices,
    })
}

/// Every amplifier cell, subcells first.
pub fn amplifier_cells(sizing: &Sizing) -> Result<Vec<Subckt>, CellError> {
    Ok(vec![
        if_ota(sizing)?,
        if_cmfb(sizing)?,
        if_feedback(sizing)?,
        if_amp()?,
    ])
}
