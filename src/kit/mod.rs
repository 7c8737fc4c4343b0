// Kit files and cell preparation

pub mod header;
pub mod lef;
pub mod netlist;

use std::path::PathBuf;

use anyhow::Result;

use crate::config::{Config, Corner, Flavour, kit_file};

/// The kit files that one flavour at one corner needs.
#[derive(Debug, Clone)]
pub struct KitFiles {
    pub netlist: PathBuf,
    pub model_card: PathBuf,
    pub osdi: PathBuf,
    pub lef: PathBuf,
}

impl KitFiles {
    /// Resolves every file and stops at the first one missing, naming it.
    pub fn locate(config: &Config, flavour: &Flavour, corner: &Corner) -> Result<KitFiles> {
        let fields = [
            ("flavour", flavour.name.as_str()),
            ("vt", flavour.vt.as_str()),
            ("process", corner.process.as_str()),
        ];
        Ok(KitFiles {
            netlist: kit_file(&config.kit.netlist, &fields)?,
            model_card: kit_file(&config.kit.model_card, &fields)?,
            osdi: kit_file(&config.kit.osdi, &fields)?,
            lef: kit_file(&config.kit.lef, &fields)?,
        })
    }
}

/// Full kit name of a catalogue cell in a flavour.
pub fn cell_name(base: &str, flavour: &Flavour) -> String {
    format!("{base}{}", flavour.suffix)
}
