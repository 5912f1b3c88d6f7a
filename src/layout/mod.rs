// Device generators, geometry and rules

pub mod contacts;
pub mod geometry;
pub mod layers;
pub mod mim;
pub mod mosfet;
pub mod resistor;
pub mod row;
pub mod rules;

use std::fmt;

/// Why a generator refused to draw.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct DrawError(pub String);

impl fmt::Display for DrawError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(&self.0)
    }
}

impl std::error::Error for DrawError {}
