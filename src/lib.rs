// levsize library

pub mod bench;
pub mod circuit;
pub mod corners;
pub mod cp1;
pub mod cp2;
pub mod design;
pub mod devices;
pub mod equations;
pub mod layout;
pub mod measure;
pub mod netlist;
pub mod sim;
pub mod spec;
pub mod sizing;
pub mod staging;
