// Temporary stand-in until the path-caps branch lands

use anyhow::{Result, bail};

use crate::config::{CapacitanceSettings, Corner};
use crate::kit::KitFiles;
use crate::kit::capacitance_reports::{PinFigures, StateValue};
use crate::liberty::header::Header;
use crate::spice::pool::Pool;
use crate::transistor::deck::CellModel;

pub struct KitCellCapacitances {
    pub rows: Vec<StateValue>,
    pub figures: Vec<PinFigures>,
}

pub fn ramp_ps(settings: &CapacitanceSettings, header: &Header) -> Result<f64> {
    let span = header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise;
    Ok(settings.slew_ps / (span / 100.0))
}

pub fn measure_cells(_pool: &Pool, models: &[&CellModel], _settings: &CapacitanceSettings, _corner: &Corner, _kit: &KitFiles, _ramp_ps: f64) -> Result<KitCellCapacitances> {
    bail!("not built: {}", models.len())
}
