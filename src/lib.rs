//! algorn: sizing, layout and sign-off of the I/Q slice on SKY130

pub mod cells;
pub mod emit;
pub mod layout;
pub mod netlist;
pub mod spec;
pub mod spice;
pub mod units;
