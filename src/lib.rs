// ucslew library crate

pub mod build_lock;
pub mod check;
pub mod config;
pub mod digest;
pub mod edge;
pub mod files;
pub mod guard;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod measure;
pub mod path;
pub mod spice;
pub mod sta;
pub mod transistor;
