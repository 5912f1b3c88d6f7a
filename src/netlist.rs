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

/// A net name refused while one cell was built.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct CellError {
    pub cell: &'static str,
    pub net: NetNameError,
}

impl fmt::Display for CellError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}", self.cell, self.net)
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
        Net::new(name).map_err(|net| CellError { cell, net })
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

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Device {
    Mosfet(Mosfet),
}

impl Device {
    pub fn name(&self) -> &str {
        match self {
            Device::Mosfet(mosfet) => &mosfet.name,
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
