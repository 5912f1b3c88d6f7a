// Netlist structures

use std::fmt;

/// A named net, a port or an internal node of one subcircuit.
#[derive(Debug, Clone, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Net(String);

/// A net name that no netlist format can carry: empty or holding whitespace.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct NetNameError {
    pub name: String,
}

impl fmt::Display for NetNameError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.name.is_empty() {
            write!(f, "net name {:?} is empty", self.name)
        } else {
            write!(f, "net name {:?} holds whitespace", self.name)
        }
    }
}

impl std::error::Error for NetNameError {}

/// A cell that cannot be built: a refused net name, or a sizing that does
/// not hold the cell's devices.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct CellError {
    pub cell: &'static str,
    pub message: String,
}

impl CellError {
    pub fn new(cell: &'static str, message: impl Into<String>) -> CellError {
        CellError {
            cell,
            message: message.into(),
        }
    }
}

impl fmt::Display for CellError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.cell, self.message)
    }
}

impl std::error::Error for CellError {}

impl Net {
    /// A net named `name`, refused when empty or holding whitespace.
    pub fn new(name: impl Into<String>) -> Result<Net, NetNameError> {
        let name = name.into();
        if name.is_empty() || name.chars().any(char::is_whitespace) {
            return Err(NetNameError { name });
        }
        Ok(Net(name))
    }

    /// A net of `cell`, whose refusal names the cell.
    pub fn in_cell(cell: &'static str, name: impl Into<String>) -> Result<Net, CellError> {
        Net::new(name).map_err(|net| CellError::new(cell, net.to_string()))
    }

    pub fn name(&self) -> &str {
        &self.0
    }
}

impl fmt::Display for Net {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

/// One MOSFET instance of a kit model, with sizes in whole nanometres.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Mosfet {
    pub name: String,
    pub drain: Net,
    pub gate: Net,
    pub source: Net,
    pub body: Net,
    pub model: String,
    pub width_nm: i64,
    pub length_nm: i64,
    pub multiplier: u32,
}

/// A res_high_po or cap_mim_m3_1 of `units` equal parts in parallel.
///
/// The kit's subcircuits take `mult` into their mismatch only, so the units
/// are written as `m` with `mult` beside it.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Passive {
    pub name: String,
    /// First terminal: a resistor's end, a capacitor's top plate.
    pub plus: Net,
    pub minus: Net,
    /// A resistor's body; a capacitor has none.
    pub body: Option<Net>,
    pub model: String,
    pub width_nm: i64,
    pub length_nm: i64,
    pub units: u32,
}

/// An instance of another cell, its nets in the cell's port order.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<Net>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Device {
    Mosfet(Mosfet),
    Passive(Passive),
    Instance(Instance),
}

impl Device {
    pub fn name(&self) -> &str {
        match self {
            Device::Mosfet(mosfet) => &mosfet.name,
            Device::Passive(passive) => &passive.name,
            Device::Instance(instance) => &instance.name,
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<Net>,
    pub devices: Vec<Device>,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn empty_name_is_refused() {
        let error = Net::new("").unwrap_err();
        assert_eq!(error.name, "");
        assert_eq!(error.to_string(), "net name \"\" is empty");
    }

    #[test]
    fn whitespace_is_refused() {
        for name in ["bb 0", " vss", "lo_0\t", "rf\np"] {
            let error = Net::new(name).unwrap_err();
            assert_eq!(error.name, name);
            assert!(error.to_string().ends_with("holds whitespace"), "{error}");
        }
        assert_eq!(Net::new("bb_0").unwrap().name(), "bb_0");
    }

    #[test]
    fn cell_error_names_the_cell() {
        let error = Net::in_cell("iq_mixer", "").unwrap_err();
        assert_eq!(error.to_string(), "iq_mixer: net name \"\" is empty");
        let error = Net::in_cell("iq_mixer", "bb 90").unwrap_err();
        assert_eq!(
            error.to_string(),
            "iq_mixer: net name \"bb 90\" holds whitespace"
        );
    }
}
