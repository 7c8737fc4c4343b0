// Transistor polarity

use std::fmt;

/// Transistor polarity of a model, by the prefix of its name.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    Pmos,
    Nmos,
}

impl Polarity {
    fn prefix(self) -> &'static str {
        match self {
            Polarity::Pmos => "pmos_",
            Polarity::Nmos => "nmos_",
        }
    }

    /// Polarity of a model name, if it has one of the kit's prefixes.
    pub fn of_model(name: &str) -> Option<Polarity> {
        let lower = name.to_ascii_lowercase();
        [Polarity::Pmos, Polarity::Nmos].into_iter().find(|polarity| lower.starts_with(polarity.prefix()))
    }
}

impl fmt::Display for Polarity {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(match self {
            Polarity::Pmos => "pmos",
            Polarity::Nmos => "nmos",
        })
    }
}
