// Hand deck: second simulation of the sensitivity check
//
// One arc, NAND3xp33_ASAP7_75t_R pin A with B = C = 1, run by `ngspice -b` on a
// deck written out below, with the kit's model card and with a copy whose pmos
// models carry dvtshift = 0.01 V. Nothing here uses the product's deck, card
// or measure code, so an error on either side shows as a disagreement.

use std::fs::File;
use std::path::Path;
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use anyhow::{Context, Result, anyhow, bail};

use crate::config::Config;
use crate::kit::KitFiles;
use crate::kit::header::KitLibrary;
use crate::kit::netlist::prepare_cells;
use crate::liberty::header::Header;

/// Cell of the hand deck and the port order its X line assumes
const CELL: &str = "NAND3xp33_ASAP7_75t_R";
const PORTS: [&str; 6] = ["VSS", "VDD", "A", "B", "C", "Y"];

/// Supply and temperature written in the deck (corner tt)
const VDD_V: f64 = 0.70;
const TEMPERATURE_C: f64 = 25.0;

/// Largest time step and stop time of the transient, in ps: 17 000 points,
/// under the project's point budget (hand_deck_runs holds them to it)
const STEP_PS: f64 = 0.05;
const STOP_PS: f64 = 850.0;

/// Threshold shift of the pmos models in the shifted card, in V
const SHIFT_V: &str = "0.01";

/// Digits of the printed `.meas` values (ngspice prints 6 unless told)
const MEASURE_DIGITS: &str = "12";

/// Rise and fall slew (10 % to 90 %, the kit's thresholds, derate 1) and delay (50 %) of the output, in ps, for one card
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct HandEdges {
    pub rise_slew_ps: f64,
    pub fall_slew_ps: f64,
    pub rise_delay_ps: f64,
    pub fall_delay_ps: f64,
}

/// Measures that every hand deck prints
const MEASURES: [&str; 10] = [
    "a_rise_50",
    "y_fall_90",
    "y_fall_50",
    "y_fall_10",
    "y_low",
    "a_fall_50",
    "y_rise_10",
    "y_rise_50",
    "y_rise_90",
    "y_high",
];

/// The deck text for one model card.
///
/// A rises at 50 ps and falls at 450 ps, each a 25 ps rail-to-rail ramp, which
/// is 20 ps between 10 % and 90 %. Y's edges at 2.88 fF last some tens of ps,
/// so each edge has about 400 ps to settle; `y_low` and `y_high` read Y at the
/// end of each window to show that it did.
fn deck_text(osdi: &Path, card: &Path, cell: &Path) -> String {
    format!(
        r#"* {CELL} pin A, B = C = VDD: hand deck of the sensitivity check
.control
pre_osdi {osdi}
pre_set num_threads=1
.endc
.include "{card}"
.include "{cell}"
.temp 25

* supplies
vvdd vdd 0 0.7
vvss vss 0 0

* side inputs held high
vb b 0 0.7
vc c 0 0.7

* input A: rise at 50 ps, fall at 450 ps
va a 0 pwl(0 0 50p 0 75p 0.7 450p 0.7 475p 0)

* cell and load
x1 vss vdd a b c y {CELL}
cload y 0 2.88f

* transient: {STOP_PS} ps / {STEP_PS} ps stays under the point budget
.tran {STEP_PS}p {STOP_PS}p 0 {STEP_PS}p

* A rises, Y falls
.meas tran a_rise_50 when v(a)=0.35 rise=1
.meas tran y_fall_90 when v(y)=0.63 fall=1
.meas tran y_fall_50 when v(y)=0.35 fall=1
.meas tran y_fall_10 when v(y)=0.07 fall=1
.meas tran y_low find v(y) at=449p

* A falls, Y rises
.meas tran a_fall_50 when v(a)=0.35 fall=1
.meas tran y_rise_10 when v(y)=0.07 rise=1
.meas tran y_rise_50 when v(y)=0.35 rise=1
.meas tran y_rise_90 when v(y)=0.63 rise=1
.meas tran y_high find v(y) at={STOP_PS}p
.end
"#,
        osdi = osdi.display(),
        card = card.display(),
        cell = cell.display(),
    )
}

/// Nominal and shifted figures of NAND3xp33_ASAP7_75t_R pin A, B = C = 1, input slew 20 ps, load 2.88 fF, tt (0.70 V, 25 C), step 0.05 ps
pub(crate) fn hand_nand3_a(folder: &Path) -> Result<(HandEdges, HandEdges)> {
    // Locate kit files
    let config = Config::load(None)?;
    let corner = config.corner("tt")?;
    let flavour = config.flavour("R")?;
    if corner.vdd != VDD_V || corner.temperature != TEMPERATURE_C {
        bail!(
            "corner tt is {} V, {} C; the hand deck is written for {VDD_V} V, {TEMPERATURE_C} C",
            corner.vdd,
            corner.temperature
        );
    }
    let files = KitFiles::locate(&config, flavour, corner)?;

    // Hold the kit thresholds to the deck's
    let kit = KitLibrary::load(
        &config.kit.liberty,
        &flavour.vt,
        &corner.process,
        &[CELL.into()],
    )?;
    let source = &kit
        .cells
        .iter()
        .find(|kept| kept.cell.name == CELL)
        .ok_or_else(|| anyhow!("kit cell {CELL} was not loaded"))?
        .source;
    check_thresholds(&Header::read(source)?)?;

    // Prepare the cell
    std::fs::create_dir_all(folder)
        .with_context(|| format!("cannot create {}", folder.display()))?;
    let prepared = prepare_cells(&files.netlist, &[CELL.into()], folder)?;
    let cell = &prepared[0];
    if cell.ports != PORTS {
        bail!(
            "{}: {CELL} ports are {:?}; the hand deck connects {PORTS:?}",
            cell.path.display(),
            cell.ports
        );
    }

    // Write the shifted card
    let nominal_card = std::fs::read_to_string(&files.model_card)
        .with_context(|| format!("cannot read model card {}", files.model_card.display()))?;
    let shifted_card = shift_pmos_card(&nominal_card, &files.model_card)?;
    check_changed(
        &changed_models(&nominal_card, &shifted_card),
        &files.model_card,
    )?;
    let shifted_folder = folder.join("shifted");
    std::fs::create_dir_all(&shifted_folder)
        .with_context(|| format!("cannot create {}", shifted_folder.display()))?;
    let card_name = files
        .model_card
        .file_name()
        .with_context(|| format!("model card {} has no file name", files.model_card.display()))?;
    let shifted_path = shifted_folder.join(card_name);
    std::fs::write(&shifted_path, &shifted_card)
        .with_context(|| format!("cannot write {}", shifted_path.display()))?;

    // Run both cards
    let mut figures = Vec::new();
    for (name, card) in [
        ("nominal", files.model_card.clone()),
        ("shifted", shifted_path),
    ] {
        let run_folder = folder.join(name);
        std::fs::create_dir_all(&run_folder)
            .with_context(|| format!("cannot create {}", run_folder.display()))?;
        let deck = run_folder.join("deck.sp");
        std::fs::write(&deck, deck_text(&files.osdi, &card, &cell.path))
            .with_context(|| format!("cannot write {}", deck.display()))?;
        eprintln!("hand deck: running {}", deck.display());
        let started = Instant::now();
        let (output, messages) = run_ngspice(Path::new("ngspice"), &deck, crate::guard::period())?;
        eprintln!(
            "hand deck: {name} card ran in {:.2} s",
            started.elapsed().as_secs_f64()
        );
        refuse_ignored_shift(&messages, &deck)?;
        figures.push(edges_from_output(&output, &deck)?);
    }
    Ok((figures[0], figures[1]))
}

/// Fails unless the kit header's thresholds are the deck's: 10/90 slew, 50 % delay, derate 1.
fn check_thresholds(header: &Header) -> Result<()> {
    let expected = [
        (
            "slew_lower_threshold_pct_rise",
            header.slew_lower_threshold_pct_rise,
            10.0,
        ),
        (
            "slew_lower_threshold_pct_fall",
            header.slew_lower_threshold_pct_fall,
            10.0,
        ),
        (
            "slew_upper_threshold_pct_rise",
            header.slew_upper_threshold_pct_rise,
            90.0,
        ),
        (
            "slew_upper_threshold_pct_fall",
            header.slew_upper_threshold_pct_fall,
            90.0,
        ),
        (
            "input_threshold_pct_rise",
            header.input_threshold_pct_rise,
            50.0,
        ),
        (
            "input_threshold_pct_fall",
            header.input_threshold_pct_fall,
            50.0,
        ),
        (
            "output_threshold_pct_rise",
            header.output_threshold_pct_rise,
            50.0,
        ),
        (
            "output_threshold_pct_fall",
            header.output_threshold_pct_fall,
            50.0,
        ),
        (
            "slew_derate_from_library",
            header.slew_derate_from_library,
            1.0,
        ),
    ];
    for (name, value, deck) in expected {
        if value != deck {
            bail!(
                "{}: {name} is {value}; the hand deck measures at {deck}",
                header.source
            );
        }
    }
    Ok(())
}

/// Fails when ngspice reports that it ignored dvtshift, which would leave both cards alike.
fn refuse_ignored_shift(messages: &str, deck: &Path) -> Result<()> {
    match messages.lines().find(|line| line.contains("(dvtshift)")) {
        Some(line) => bail!(
            "{}: ngspice did not take dvtshift: {}",
            deck.display(),
            line.trim()
        ),
        None => Ok(()),
    }
}

/// Runs `ngspice -b` on a deck in its folder and returns its standard output and error.
fn run_ngspice(program: &Path, deck: &Path, idle: Duration) -> Result<(String, String)> {
    let folder = deck.parent().unwrap_or(Path::new("."));
    let name = deck
        .file_name()
        .with_context(|| format!("deck {} has no file name", deck.display()))?;

    // Keep standard output in the log and standard error beside it
    let log = deck.with_extension("log");
    let errors = deck.with_extension("err");
    let create = |path: &Path| File::create(path).with_context(|| format!("cannot write {}", path.display()));
    let mut command = Command::new(program);
    command
        .arg("-b")
        .arg(name)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("NGSPICE_MEAS_PRECISION", MEASURE_DIGITS)
        .stdin(Stdio::null())
        .stdout(create(&log)?)
        .stderr(create(&errors)?);
    let ended = crate::guard::run(&mut command, "ngspice", &log, idle)
        .with_context(|| format!("{}: running {}", deck.display(), program.display()))?;
    let read = |path: &Path| std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()));
    let stdout = read(&log)?;
    let stderr = read(&errors)?;
    if !ended.status.success() {
        bail!(
            "{}: {} ended with {} (log {}, errors {})\n{}",
            deck.display(),
            program.display(),
            ended.status,
            log.display(),
            errors.display(),
            stderr.trim()
        );
    }
    Ok((stdout, stderr))
}

/// The value of each wanted measure from `name = value` lines of ngspice's output.
fn read_measures<const N: usize>(
    output: &str,
    wanted: &[&str; N],
    deck: &Path,
) -> Result<[f64; N]> {
    let mut found: [Option<f64>; N] = [None; N];
    for (index, line) in output.lines().enumerate() {
        // Take lines of one word, '=', a value
        let Some((left, right)) = line.split_once('=') else {
            continue;
        };
        let name = left.trim();
        let Some(slot) = wanted
            .iter()
            .position(|want| want.eq_ignore_ascii_case(name))
        else {
            continue;
        };
        let text = right.split_whitespace().next().unwrap_or("");
        let value: f64 = text.parse().map_err(|_| {
            anyhow!(
                "{}: output line {}: measure {name} is {text:?}, not a number",
                deck.display(),
                index + 1
            )
        })?;
        if !value.is_finite() {
            bail!(
                "{}: output line {}: measure {name} is {value}",
                deck.display(),
                index + 1
            );
        }
        if found[slot].replace(value).is_some() {
            bail!(
                "{}: output line {}: measure {name} printed twice",
                deck.display(),
                index + 1
            );
        }
    }
    let mut values = [0.0; N];
    for ((value, slot), name) in values.iter_mut().zip(found).zip(wanted) {
        *value =
            slot.ok_or_else(|| anyhow!("{}: measure {name} was not printed", deck.display()))?;
    }
    Ok(values)
}

/// Slews and delays of one run; Y must have settled at the end of each window.
fn edges_from_output(output: &str, deck: &Path) -> Result<HandEdges> {
    let [
        a_rise_50,
        y_fall_90,
        y_fall_50,
        y_fall_10,
        y_low,
        a_fall_50,
        y_rise_10,
        y_rise_50,
        y_rise_90,
        y_high,
    ] = read_measures(output, &MEASURES, deck)?;

    // Require settled rails (1 % of VDD)
    let settle = 0.01 * VDD_V;
    if y_low > settle || y_high < VDD_V - settle {
        bail!(
            "{}: Y did not settle: {y_low} V after the fall, {y_high} V after the rise",
            deck.display()
        );
    }
    let ps = 1e12;
    Ok(HandEdges {
        rise_slew_ps: (y_rise_90 - y_rise_10) * ps,
        fall_slew_ps: (y_fall_10 - y_fall_90) * ps,
        rise_delay_ps: (y_rise_50 - a_fall_50) * ps,
        fall_delay_ps: (y_fall_50 - a_rise_50) * ps,
    })
}

/// Lowercase name of the `.model` each line belongs to, if any.
fn model_of_lines(text: &str) -> Vec<Option<String>> {
    let mut model: Option<String> = None;
    text.lines()
        .map(|line| {
            let trimmed = line.trim_start();
            let lower = trimmed.to_ascii_lowercase();
            if lower.starts_with(".model") {
                model = trimmed
                    .split_whitespace()
                    .nth(1)
                    .map(str::to_ascii_lowercase);
            } else if !(lower.is_empty() || lower.starts_with('+') || lower.starts_with('*')) {
                model = None;
            }
            model.clone()
        })
        .collect()
}

/// Byte ranges of the values in `dvtshift = value` assignments on a line.
fn dvtshift_values(line: &str) -> Vec<(usize, usize)> {
    let lower = line.to_ascii_lowercase();
    let mut ranges = Vec::new();
    let mut from = 0;
    while let Some(offset) = lower[from..].find("dvtshift") {
        let start = from + offset;
        let end = start + "dvtshift".len();
        from = end;

        // Skip names that only contain the word
        let before = lower[..start].chars().next_back();
        if before.is_some_and(|character| character.is_ascii_alphanumeric() || character == '_') {
            continue;
        }
        let Some(after_equals) = lower[end..].trim_start().strip_prefix('=') else {
            continue;
        };
        let value_start = lower.len() - after_equals.trim_start().len();
        let value_end = lower[value_start..]
            .find(char::is_whitespace)
            .map_or(lower.len(), |length| value_start + length);
        ranges.push((value_start, value_end));
        from = value_end;
    }
    ranges
}

/// A copy of a model card with dvtshift set to 0.01 V in every `pmos_*` model.
///
/// Each pmos model must hold exactly one dvtshift, at 0, so that the copy is
/// the nominal card raised by 0.01 V; nmos models are copied unchanged.
fn shift_pmos_card(text: &str, source: &Path) -> Result<String> {
    let models = model_of_lines(text);
    let mut shifted = String::with_capacity(text.len() + 64);
    let mut counts: Vec<(String, usize, usize)> = Vec::new();
    for ((index, line), model) in text.lines().enumerate().zip(&models) {
        let number = index + 1;

        // Copy lines outside pmos models
        let Some(name) = model.as_deref().filter(|name| name.starts_with("pmos_")) else {
            shifted.push_str(line);
            shifted.push('\n');
            continue;
        };

        // Count each pmos model once
        if counts.last().is_none_or(|(last, _, _)| last != name) {
            counts.push((name.to_string(), 0, number));
        }

        // Replace each value, checking it is 0
        let mut last = 0;
        for (start, end) in dvtshift_values(line) {
            let value = &line[start..end];
            match value.parse::<f64>() {
                Ok(0.0) => {}
                Ok(other) => bail!(
                    "{}:{number}: {name} has dvtshift {other}; the hand deck raises it from 0",
                    source.display()
                ),
                Err(_) => bail!(
                    "{}:{number}: {name} dvtshift {value:?} is not a number",
                    source.display()
                ),
            }
            shifted.push_str(&line[last..start]);
            shifted.push_str(SHIFT_V);
            last = end;
            counts.last_mut().expect("counted above").1 += 1;
        }
        shifted.push_str(&line[last..]);
        shifted.push('\n');
    }

    // Require one replacement per pmos model
    for (name, count, line) in &counts {
        if *count != 1 {
            bail!(
                "{}:{line}: {name} holds {count} dvtshift values, not one",
                source.display()
            );
        }
    }
    Ok(shifted)
}

/// Models whose lines differ between two cards, in card order.
fn changed_models(nominal: &str, shifted: &str) -> Vec<String> {
    let mut changed: Vec<String> = Vec::new();
    let nominal_lines: Vec<&str> = nominal.lines().collect();
    let shifted_lines: Vec<&str> = shifted.lines().collect();
    let models = model_of_lines(nominal);
    for (index, model) in models.iter().enumerate() {
        if nominal_lines.get(index) == shifted_lines.get(index) {
            continue;
        }
        let name = model
            .clone()
            .unwrap_or_else(|| format!("line {}", index + 1));
        if !changed.contains(&name) {
            changed.push(name);
        }
    }
    if shifted_lines.len() != nominal_lines.len() {
        changed.push(format!(
            "{} lines against {}",
            shifted_lines.len(),
            nominal_lines.len()
        ));
    }
    changed
}

/// Fails unless exactly four models changed, all pmos.
fn check_changed(changed: &[String], source: &Path) -> Result<()> {
    let pmos = changed
        .iter()
        .filter(|name| name.starts_with("pmos_"))
        .count();
    if pmos != 4 || pmos != changed.len() {
        bail!(
            "{}: the shifted copy changed {changed:?}; the hand deck expects the four pmos models only",
            source.display()
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Two models of each polarity, shaped as the kit's cards
    const CARD: &str = "\
* sample card
.model nmos_rvt bsimcmg_va type = 1
+k1rsce  = 0               lpe0    = 0               dvtshift= 0               qmfactor= 2.5
+eta0    = 0.07
.model pmos_rvt bsimcmg_va type = -1
+k1rsce  = 0               lpe0    = 0               dvtshift= 0               qmfactor= 0
.model nmos_lvt bsimcmg_va type = 1
+dvtshift = 0 qmfactor = 2.5
.model pmos_lvt bsimcmg_va type = -1
* comment inside the model
+lpe0 = 0 dvtshift=0
";

    fn sample() -> &'static Path {
        Path::new("sample.pm")
    }

    #[test]
    fn card_shift_touches_pmos_only() {
        let shifted = shift_pmos_card(CARD, sample()).unwrap();
        eprintln!("shifted sample card:\n{shifted}");
        assert!(
            shifted.contains("lpe0    = 0               dvtshift= 0.01               qmfactor= 0")
        );
        assert!(shifted.contains("+lpe0 = 0 dvtshift=0.01\n"));
        assert!(shifted.contains("dvtshift= 0               qmfactor= 2.5"));
        assert!(shifted.contains("+dvtshift = 0 qmfactor = 2.5"));
        assert_eq!(changed_models(CARD, &shifted), ["pmos_rvt", "pmos_lvt"]);
    }

    #[test]
    fn card_shift_refuses_bad_values() {
        // Nominal just off zero
        let error =
            shift_pmos_card(&CARD.replace("dvtshift=0", "dvtshift=0.001"), sample()).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("sample.pm:11: pmos_lvt has dvtshift 0.001"),
            "{error}"
        );

        // Garbled value
        let error =
            shift_pmos_card(&CARD.replace("dvtshift=0", "dvtshift=0x"), sample()).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("sample.pm:11: pmos_lvt dvtshift \"0x\""),
            "{error}"
        );

        // Missing and repeated
        let error = shift_pmos_card(&CARD.replace("dvtshift=0", "vth0=0"), sample()).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("sample.pm:9: pmos_lvt holds 0 dvtshift"),
            "{error}"
        );
        let error = shift_pmos_card(
            &CARD.replace("dvtshift=0", "dvtshift=0 dvtshift=0"),
            sample(),
        )
        .unwrap_err();
        assert!(
            error.to_string().contains("pmos_lvt holds 2 dvtshift"),
            "{error}"
        );

        // Names that only contain the word
        assert_eq!(dvtshift_values("+ndvtshift = 0 dvtshifta = 0"), []);
        assert_eq!(
            dvtshift_values("+x=1 DVTSHIFT = 0 y=2 dvtshift=10"),
            [(16, 17), (31, 33)]
        );
    }

    #[test]
    fn changed_models_must_be_four_pmos() {
        let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        let four = ["pmos_lvt", "pmos_rvt", "pmos_slvt", "pmos_sram"];
        check_changed(&names(&four), sample()).unwrap();
        assert!(check_changed(&names(&four[..3]), sample()).is_err());
        let mut with_nmos = names(&four);
        with_nmos.push("nmos_rvt".into());
        assert!(check_changed(&with_nmos, sample()).is_err());

        // Wrong polarity
        let error = check_changed(
            &names(&["nmos_lvt", "nmos_rvt", "nmos_slvt", "nmos_sram"]),
            sample(),
        )
        .unwrap_err();
        assert!(
            error.to_string().contains("four pmos models only"),
            "{error}"
        );

        // Lines outside any model
        let changed = changed_models("* a\n.model pmos_rvt x\n", "* b\n.model pmos_rvt x\n");
        assert_eq!(changed, ["line 1"]);
    }

    #[test]
    fn measures_are_read_once_each() {
        let deck = Path::new("hand/deck.sp");
        let output = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\
                      y_fall_90           =   7.575688341309e-11\n\
                      Y_LOW = 1e-4 extra\n";
        let values = read_measures(output, &["y_fall_90", "y_low"], deck).unwrap();
        assert_eq!(values, [7.575688341309e-11, 1e-4]);

        // Missing, garbled, repeated, not finite
        let error = read_measures(output, &["y_fall_90", "y_high"], deck).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("hand/deck.sp: measure y_high was not printed"),
            "{error}"
        );
        let error = read_measures("y_low = failed\n", &["y_low"], deck).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("line 1: measure y_low is \"failed\""),
            "{error}"
        );
        let error = read_measures("y_low = 1\ny_low = 2\n", &["y_low"], deck).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("line 2: measure y_low printed twice"),
            "{error}"
        );
        let error = read_measures("y_low = inf\n", &["y_low"], deck).unwrap_err();
        assert!(
            error.to_string().contains("measure y_low is inf"),
            "{error}"
        );
    }

    #[test]
    fn unsettled_output_fails() {
        let deck = Path::new("hand/deck.sp");
        let line = |name: &str, value: f64| format!("{name} = {value:e}\n");
        let settled: Vec<(&str, f64)> = MEASURES
            .iter()
            .map(|&name| match name {
                "y_low" => (name, 0.0069),
                "y_high" => (name, VDD_V - 0.0069),
                _ => (name, 1e-10),
            })
            .collect();
        let text = |list: &[(&str, f64)]| {
            list.iter()
                .map(|(name, value)| line(name, *value))
                .collect::<String>()
        };
        edges_from_output(&text(&settled), deck).unwrap();

        // Just past 1 % of VDD at each end
        for (name, value) in [("y_low", 0.0071), ("y_high", VDD_V - 0.0071)] {
            let list: Vec<(&str, f64)> = settled
                .iter()
                .map(|&(other, old)| (other, if other == name { value } else { old }))
                .collect();
            let error = edges_from_output(&text(&list), deck).unwrap_err();
            assert!(
                error.to_string().contains("did not settle"),
                "{name}: {error}"
            );
        }
    }

    #[test]
    fn failed_runs_fail() {
        let folder = tempfile::tempdir().unwrap();

        // Missing program
        let deck = folder.path().join("deck.sp");
        std::fs::write(&deck, "* empty\n.end\n").unwrap();
        let missing = folder.path().join("ngspice");
        let idle = Duration::from_secs(2);
        let error = run_ngspice(&missing, &deck, idle).unwrap_err();
        assert!(format!("{error:#}").contains("cannot start"), "{error:#}");

        // Shift ignored by the model
        let messages = "unrecognized parameter (capmod) - ignored\n";
        refuse_ignored_shift(messages, &deck).unwrap();
        let messages = "unrecognized parameter (dvtshift) - ignored\n";
        let error = refuse_ignored_shift(messages, &deck).unwrap_err();
        assert!(
            error.to_string().contains("did not take dvtshift"),
            "{error}"
        );

        // Garbled deck
        std::fs::write(
            &deck,
            "* garbled\nv1 a 0 1\nq7 garbled ((\n.tran 1p 10p\n.end\n",
        )
        .unwrap();
        let error = run_ngspice(Path::new("ngspice"), &deck, idle).unwrap_err();
        let text = format!("{error:#}");
        eprintln!("garbled deck: {text}");
        assert!(
            text.contains(&deck.display().to_string()) && text.contains("ended with"),
            "{text}"
        );

        // Hung program, under a 2 s guard
        use std::os::unix::fs::PermissionsExt;
        std::fs::write(&missing, "#!/bin/sh\nexec sleep 100000\n").unwrap();
        std::fs::set_permissions(&missing, std::fs::Permissions::from_mode(0o755)).unwrap();
        eprintln!("running a stand-in ngspice that sleeps for ever, under a 2 s guard");
        let error = format!("{:#}", run_ngspice(&missing, &deck, idle).unwrap_err());
        eprintln!("{error}");
        assert!(error.contains("hang guard: ngspice used no CPU time"), "{error}");
        assert!(error.contains(&format!("log: {}", deck.with_extension("log").display())), "{error}");
    }

    #[test]
    fn kit_thresholds_are_the_decks() {
        let config = Config::load(None).unwrap();
        let kit = KitLibrary::load(&config.kit.liberty, "RVT", "TT", &[CELL.into()]).unwrap();
        let header = Header::read(&kit.cells[0].source).unwrap();
        check_thresholds(&header).unwrap();

        // Each threshold moved off the deck's
        let mut lower = header.clone();
        lower.slew_lower_threshold_pct_fall = 20.0;
        assert!(
            check_thresholds(&lower)
                .unwrap_err()
                .to_string()
                .contains("slew_lower_threshold_pct_fall is 20")
        );
        let mut upper = header.clone();
        upper.slew_upper_threshold_pct_rise = 80.0;
        assert!(check_thresholds(&upper).is_err());
        let mut delay = header.clone();
        delay.output_threshold_pct_rise = 50.5;
        assert!(check_thresholds(&delay).is_err());
        let mut derate = header.clone();
        derate.slew_derate_from_library = 0.5;
        assert!(check_thresholds(&derate).is_err());
    }

    #[test]
    fn hand_deck_runs() {
        // Bound the transient by the point budget
        let budget = Config::load(None).unwrap().capacitance.point_budget as f64;
        let points = STOP_PS / STEP_PS;
        eprintln!("hand deck: {points} points against a budget of {budget}");
        assert!(points < budget);

        let folder = tempfile::tempdir().unwrap();
        let (nominal, shifted) = hand_nand3_a(folder.path()).unwrap();
        for (name, edges) in [("nominal", nominal), ("shifted", shifted)] {
            eprintln!(
                "hand deck {name}: rise slew {:.4} ps, fall slew {:.4} ps, rise delay {:.4} ps, fall delay {:.4} ps",
                edges.rise_slew_ps, edges.fall_slew_ps, edges.rise_delay_ps, edges.fall_delay_ps
            );
            for value in [
                edges.rise_slew_ps,
                edges.fall_slew_ps,
                edges.rise_delay_ps,
                edges.fall_delay_ps,
            ] {
                assert!(value.is_finite() && value > 0.0, "{name}: {edges:?}");
            }
        }
        eprintln!(
            "hand deck change (shifted - nominal): rise slew {:+.6} ps, fall slew {:+.3e} ps, rise delay {:+.6} ps, fall delay {:+.6} ps",
            shifted.rise_slew_ps - nominal.rise_slew_ps,
            shifted.fall_slew_ps - nominal.fall_slew_ps,
            shifted.rise_delay_ps - nominal.rise_delay_ps,
            shifted.fall_delay_ps - nominal.fall_delay_ps
        );
    }
}
