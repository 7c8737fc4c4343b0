// Liberty reading and writing

pub mod header;
pub mod library;
pub mod parser;
pub mod rewrite;
pub mod timing;
pub mod writer;

pub use library::{Cell, Direction, Library, PgPin, Pin};
pub use parser::{Attribute, Group, Value};
pub use writer::{InputPin, OutputPin, PinCell, PinLibrary};
