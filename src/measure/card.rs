// Threshold-shifted model card

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::kit::polarity::Polarity;

/// The polarity whose threshold the sensitivity run raises.
pub const SHIFTED: Polarity = Polarity::Pmos;

/// Threshold step in volts: the ageing-sensor paper's 0.01 V.
pub const SHIFT_VOLTS: f64 = 0.01;

/// BSIM-CMG's threshold shift parameter.
const PARAMETER: &str = "dvtshift";

/// One `dvtshift` value found in a card.
#[derive(Debug, Clone, PartialEq)]
struct Setting {
    /// Byte range of the value's text.
    start: usize,
    end: usize,
    value: f64,
    line: usize,
}

/// One `.model` block and its `dvtshift` settings.
#[derive(Debug, Clone, PartialEq)]
struct ModelBlock {
    name: String,
    line: usize,
    settings: Vec<Setting>,
}

/// Reads every model block and the `dvtshift` values in it. A `dvtshift`
/// before the first `.model`, or one whose value is not a number, fails.
fn read_models(text: &str, origin: &str) -> Result<Vec<ModelBlock>> {
    let mut models: Vec<ModelBlock> = Vec::new();
    let mut offset = 0;
    for (index, line) in text.split_inclusive('\n').enumerate() {
        let number = index + 1;
        let start = offset;
        offset += line.len();
        let lower = line.to_ascii_lowercase();
        let trimmed = lower.trim_start();
        if trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix(".model") {
            let name = rest.split_whitespace().next().unwrap_or_default();
            if name.is_empty() {
                bail!("{origin}:{number}: .model without a name");
            }
            models.push(ModelBlock { name: name.to_string(), line: number, settings: Vec::new() });
            continue;
        }
        // Find each parameter name, then its `=` and value
        let mut search = 0;
        while let Some(found) = lower[search..].find(PARAMETER) {
            let at = search + found;
            search = at + PARAMETER.len();
            let before = lower[..at].chars().next_back();
            if before.is_some_and(|character| character.is_ascii_alphanumeric() || character == '_') {
                continue;
            }
            let after = &lower[search..];
            let Some(equals) = after.trim_start().strip_prefix('=') else {
                bail!("{origin}:{number}: {PARAMETER} is not followed by '='");
            };
            let value_start = search + (after.len() - equals.len()) + (equals.len() - equals.trim_start().len());
            let value_text: String = lower[value_start..]
                .chars()
                .take_while(|character| !character.is_whitespace())
                .collect();
            let value: f64 = value_text
                .parse()
                .ok()
                .filter(|value: &f64| value.is_finite())
                .with_context(|| format!("{origin}:{number}: {PARAMETER} value '{value_text}' is not a number"))?;
            let Some(model) = models.last_mut() else {
                bail!("{origin}:{number}: {PARAMETER} before any .model line");
            };
            model.settings.push(Setting {
                start: start + value_start,
                end: start + value_start + value_text.len(),
                value,
                line: number,
            });
            search = value_start + value_text.len();
        }
    }
    Ok(models)
}

/// The shifted copy of a card and what was changed in it.
#[derive(Debug, Clone, PartialEq)]
pub struct ShiftedCard {
    pub text: String,
    /// Models whose `dvtshift` was raised, in card order.
    pub shifted: Vec<String>,
    /// Models left as they were.
    pub kept: Vec<String>,
}

/// Raises `dvtshift` by `step` volts in every model of `polarity`. The kit's
/// cards set `dvtshift = 0` in every block, so the value is replaced, never
/// appended.
pub fn shift_card(text: &str, origin: &str, polarity: Polarity, step: f64) -> Result<ShiftedCard> {
    let models = read_models(text, origin)?;
    let mut replacements: Vec<(usize, usize, String)> = Vec::new();
    let mut shifted = Vec::new();
    let mut kept = Vec::new();
    for model in &models {
        if Polarity::of_model(&model.name) == Some(polarity) {
            for setting in &model.settings {
                replacements.push((setting.start, setting.end, format!("{}", setting.value + step)));
            }
            shifted.push(model.name.clone());
        } else {
            kept.push(model.name.clone());
        }
    }
    let mut copy = text.to_string();
    for (start, end, value) in replacements.iter().rev() {
        copy.replace_range(*start..*end, value);
    }
    let card = ShiftedCard { text: copy, shifted, kept };
    guard(text, &card.text, origin, polarity, step)?;
    Ok(card)
}

/// Compares the copy with the card: every model of `target` polarity must
/// have exactly one `dvtshift`, raised by `step`; every other model must be
/// unchanged; and nothing else in the text may differ.
pub fn guard(nominal: &str, copy: &str, origin: &str, target: Polarity, step: f64) -> Result<()> {
    let before = read_models(nominal, origin)?;
    let after = read_models(copy, &format!("shifted copy of {origin}"))?;
    if before.len() != after.len() {
        bail!("{origin}: the shifted copy has {} models against {}", after.len(), before.len());
    }
    let mut targeted = 0;
    for (old, new) in before.iter().zip(&after) {
        if old.name != new.name || old.settings.len() != new.settings.len() {
            bail!("{origin}:{}: model {} differs in the shifted copy beyond its {PARAMETER}", old.line, old.name);
        }
        let raised = old
            .settings
            .iter()
            .zip(&new.settings)
            .filter(|(was, now)| (now.value - was.value - step).abs() < step * 1e-6)
            .count();
        let changed = old.settings.iter().zip(&new.settings).filter(|(was, now)| was.value != now.value).count();
        if Polarity::of_model(&old.name) == Some(target) {
            targeted += 1;
            if old.settings.len() != 1 || raised != 1 || changed != 1 {
                bail!(
                    "{origin}:{}: {target} model {} has {} {PARAMETER} values and {raised} raised by {step} V; exactly one must be",
                    old.line,
                    old.name,
                    old.settings.len()
                );
            }
        } else if changed != 0 {
            bail!("{origin}:{}: model {} is not {target} but {changed} {PARAMETER} values changed", old.line, old.name);
        }
    }
    if targeted == 0 {
        bail!("{origin}: no {target}_* model to shift");
    }

    // Put the nominal values back: the rest of the text must match
    let mut restored = copy.to_string();
    for (old, new) in before.iter().zip(&after).rev() {
        for (was, now) in old.settings.iter().zip(&new.settings).rev() {
            restored.replace_range(now.start..now.end, &nominal[was.start..was.end]);
        }
    }
    if restored != nominal {
        bail!("{origin}: the shifted copy differs from the card outside the {PARAMETER} values");
    }
    Ok(())
}

/// Writes the shifted copy of a card into `folder`, under the card's own file
/// name, and returns its path.
pub fn write_shifted(card: &Path, folder: &Path) -> Result<PathBuf> {
    let text = std::fs::read_to_string(card).with_context(|| format!("cannot read the model card {}", card.display()))?;
    let origin = card.display().to_string();
    let shifted = shift_card(&text, &origin, SHIFTED, SHIFT_VOLTS)?;
    let name = card.file_name().with_context(|| format!("{origin} has no file name"))?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let path = folder.join(name);
    crate::files::write_atomically(&path, shifted.text.as_bytes())?;
    eprintln!(
        "sense: {} with {PARAMETER} +{SHIFT_VOLTS} V on {} ({}); {} kept",
        path.display(),
        shifted.shifted.join(", "),
        SHIFTED,
        shifted.kept.len()
    );
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CARD: &str = "* a two-model card\n.model nmos_rvt bsimcmg_va type = 1\n+k1rsce  = 0  dvtshift= 0  qmfactor= 2.5\n\n.model pmos_rvt bsimcmg_va type = -1\n+lpe0 = 0 DVTSHIFT = 0 qmfactor= 0\n";

    #[test]
    fn pmos_value_replaced() {
        eprintln!("shifting a two-model card");
        let card = shift_card(CARD, "card.pm", Polarity::Pmos, 0.01).unwrap();
        assert_eq!(card.shifted, ["pmos_rvt"]);
        assert_eq!(card.kept, ["nmos_rvt"]);
        assert!(card.text.contains("+lpe0 = 0 DVTSHIFT = 0.01 qmfactor= 0\n"), "{}", card.text);
        assert!(card.text.contains("dvtshift= 0  qmfactor= 2.5"), "{}", card.text);
        assert_eq!(card.text.len(), CARD.len() + 3);
    }

    #[test]
    fn kit_card_shifts_four_pmos_models() {
        let config = crate::config::Config::load(None).unwrap();
        let flavour = config.flavour("R").unwrap();
        let corner = config.corner("tt").unwrap();
        let kit = crate::kit::KitFiles::locate(&config, flavour, corner).unwrap();
        eprintln!("shifting {}", kit.model_card.display());
        let text = std::fs::read_to_string(&kit.model_card).unwrap();
        let card = shift_card(&text, "kit", SHIFTED, SHIFT_VOLTS).unwrap();
        assert_eq!(card.shifted, ["pmos_lvt", "pmos_rvt", "pmos_slvt", "pmos_sram"]);
        assert_eq!(card.kept, ["nmos_lvt", "nmos_rvt", "nmos_slvt", "nmos_sram"]);
        assert_eq!(card.text.matches("dvtshift= 0.01 ").count(), 4);
    }

    #[test]
    fn guard_refuses_wrong_copies() {
        let good = shift_card(CARD, "card.pm", Polarity::Pmos, 0.01).unwrap().text;

        // Shift on the other polarity, judged as pmos
        let nmos = CARD.replacen("dvtshift= 0 ", "dvtshift= 0.01 ", 1);
        let error = guard(CARD, &nmos, "card.pm", Polarity::Pmos, 0.01).unwrap_err().to_string();
        assert!(error.contains("nmos_rvt is not pmos"), "{error}");

        // Step twice the size
        let double = CARD.replace("DVTSHIFT = 0 ", "DVTSHIFT = 0.02 ");
        let error = guard(CARD, &double, "card.pm", Polarity::Pmos, 0.01).unwrap_err().to_string();
        assert!(error.contains("0 raised by 0.01 V"), "{error}");

        // Value appended instead of replaced
        let appended = CARD.replace("DVTSHIFT = 0 ", "DVTSHIFT = 0 dvtshift = 0.01 ");
        let error = guard(CARD, &appended, "card.pm", Polarity::Pmos, 0.01).unwrap_err().to_string();
        assert!(error.contains("differs in the shifted copy"), "{error}");

        // Other text changed
        let edited = good.replace("qmfactor= 2.5", "qmfactor= 2.6");
        let error = guard(CARD, &edited, "card.pm", Polarity::Pmos, 0.01).unwrap_err().to_string();
        assert!(error.contains("outside the dvtshift values"), "{error}");

        // The right copy passes under either targeted polarity's own shift
        guard(CARD, &good, "card.pm", Polarity::Pmos, 0.01).unwrap();
        guard(CARD, &nmos, "card.pm", Polarity::Nmos, 0.01).unwrap();
    }

    #[test]
    fn garbled_cards_fail() {
        let cases = [
            (".model pmos_rvt bsimcmg_va\n+dvtshift = zero\n", "card.pm:2: dvtshift value 'zero' is not a number"),
            ("+dvtshift = 0\n.model pmos_rvt bsimcmg_va\n", "card.pm:1: dvtshift before any .model line"),
            (".model pmos_rvt bsimcmg_va\n+dvtshift 0\n", "card.pm:2: dvtshift is not followed by '='"),
            (".model nmos_rvt bsimcmg_va\n+dvtshift = 0\n", "card.pm: no pmos_* model to shift"),
            (".model pmos_rvt bsimcmg_va\n+toxg = 1.8e-9\n", "pmos model pmos_rvt has 0 dvtshift values"),
            (
                ".model pmos_rvt bsimcmg_va\n+dvtshift = 0 dvtshift = 0\n",
                "pmos model pmos_rvt has 2 dvtshift values and 2 raised",
            ),
            ("", "card.pm: no pmos_* model to shift"),
        ];
        for (text, expected) in cases {
            eprintln!("garbled card: {expected}");
            let error = shift_card(text, "card.pm", Polarity::Pmos, 0.01).unwrap_err().to_string();
            assert!(error.contains(expected), "{error}");
        }
    }

    #[test]
    fn missing_card_fails() {
        let folder = tempfile::tempdir().unwrap();
        let error = write_shifted(Path::new("/nonexistent/nokit/7nm_TT.pm"), folder.path()).unwrap_err();
        assert!(format!("{error:#}").contains("cannot read the model card /nonexistent/nokit/7nm_TT.pm"), "{error:#}");
    }
}
