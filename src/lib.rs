//! algorn: sizing, layout and sign-off of the I/Q slice on SKY130

pub mod amplifier;
pub mod cells;
pub mod emit;
pub mod kernel;
pub mod layout;
pub mod lef;
pub mod measure;
pub mod netlist;
pub mod ngspice;
pub mod plot;
#[cfg(test)]
mod scratch;
pub mod sizer;
pub mod sizing;
pub mod spec;
pub mod spice;
pub mod sweep;
pub mod tables;
pub mod units;
pub mod verify;
