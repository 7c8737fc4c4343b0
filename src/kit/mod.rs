// Kit files and cell preparation

pub mod capacitance_reports;
pub mod header;
pub mod lef;
pub mod netlist;
pub mod polarity;
pub mod stages;
pub mod states;
pub mod thresholds;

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

#[cfg(test)]
mod tests {
    use std::collections::BTreeSet;

    use super::*;
    use crate::kit::header::KitLibrary;
    use crate::logic::Expression;

    #[test]
    fn catalogue_matches_kit_netlists_and_liberty() {
        let config = Config::load(None).unwrap();
        let corner = config.corner("tt").unwrap();
        let folder = tempfile::tempdir().unwrap();
        for flavour in &config.flavours {
            eprintln!("catalogue against the kit: flavour {}", flavour.name);
            let files = KitFiles::locate(&config, flavour, corner).unwrap();
            let names: Vec<String> =
                config.cells.iter().map(|cell| cell_name(&cell.name, flavour)).collect();
            let prepared =
                netlist::prepare_cells(&files.netlist, &names, &folder.path().join(&flavour.name))
                    .unwrap();
            let kit = KitLibrary::load(&config.kit.liberty, &flavour.vt, &corner.process, &names)
                .unwrap();
            for (entry, cell) in config.cells.iter().zip(&prepared) {
                // Ports of the netlist
                let ports: BTreeSet<&str> = cell.ports.iter().map(String::as_str).collect();
                let mut expected: BTreeSet<&str> =
                    entry.inputs.iter().map(String::as_str).collect();
                expected.extend([entry.output.as_str(), "VDD", "VSS"]);
                assert_eq!(ports, expected, "{}", cell.name);

                // Function of the kit Liberty
                let library_cell = kit.cell(&cell.name).unwrap();
                let function = library_cell.pin(&entry.output).unwrap().function.clone().unwrap();
                let kit_function = Expression::parse(&function).unwrap();
                let catalogue = Expression::parse(&entry.function).unwrap();
                assert!(kit_function.equivalent(&catalogue, &entry.inputs).unwrap(), "{}", cell.name);
            }
        }
    }
}
