// Measurements

pub mod arcs;
pub mod cap;
pub mod card;
pub mod sense;
pub mod figures;
pub mod kit_cell;
pub mod plan;
pub mod bench;
pub mod characterise;
pub mod tables;
