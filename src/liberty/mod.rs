// Liberty reading and writing
//
// parser: text to a generic group tree; library: typed cells and pins over
// the tree; writer: ucslew's pin libraries.

pub mod library;
pub mod parser;
pub mod writer;

pub use library::{Cell, Direction, Library, PgPin, Pin};
pub use parser::{Attribute, Group, Value};
pub use writer::{InputPin, OutputPin, PinCell, PinLibrary};
