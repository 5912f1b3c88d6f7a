// Netlist structures

use std::fmt;

/// A named net, a port or an internal node of one subcircuit.
#[derive(Debug, Clone, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Net(String);

impl Net {
    /// A net named `name`.
    ///
    /// Panics on an empty name or on whitespace, which no netlist format can carry.
    pub fn new(name: impl Into<String>) -> Net {
        let name = name.into();
        assert!(
            !name.is_empty() && !name.chars().any(char::is_whitespace),
            "net name {name:?} is empty or holds whitespace"
        );
        Net(name)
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
