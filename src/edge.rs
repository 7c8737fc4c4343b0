// Rising and falling edges

use std::fmt;

use anyhow::{Result, bail};

/// Signal edge at a pin.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn parse(text: &str) -> Result<Edge> {
        match text {
            "rise" => Ok(Edge::Rise),
            "fall" => Ok(Edge::Fall),
            _ => bail!("unknown edge '{text}'"),
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(self.name())
    }
}

/// A figure per edge.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct PerEdge<T> {
    pub rise: T,
    pub fall: T,
}

impl<T> PerEdge<T> {
    /// The figure of an edge, borrowed.
    pub fn of(&self, edge: Edge) -> &T {
        match edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }
}

impl<T: Copy> PerEdge<T> {
    pub fn get(&self, edge: Edge) -> T {
        match edge {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }

    pub fn set(&mut self, edge: Edge, value: T) {
        match edge {
            Edge::Rise => self.rise = value,
            Edge::Fall => self.fall = value,
        }
    }
}
