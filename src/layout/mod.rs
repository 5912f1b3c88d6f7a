// Device generators, geometry and rules

pub mod contacts;
pub mod geometry;
pub mod layers;
pub mod mim;
pub mod mosfet;
pub mod resistor;
pub mod row;
pub mod rules;
