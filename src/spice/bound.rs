// Time-point bound of a transient deck

use anyhow::{Result, bail};

/// A SPICE number: a value with an optional scale suffix and unit letters.
///
/// `M` is milli and `MEG` mega, as in SPICE; letters after the scale are a unit
/// and carry no weight (`150ps` is 150e-12, `150s` is 150).
pub fn spice_number(text: &str) -> Option<f64> {
    let text = text.trim();
    let split = text
        .char_indices()
        .find(|&(index, character)| {
            character.is_ascii_alphabetic()
                && !(matches!(character, 'e' | 'E')
                    && text[index + 1..]
                        .chars()
                        .next()
                        .is_some_and(|next| next.is_ascii_digit() || next == '-' || next == '+'))
        })
        .map_or(text.len(), |(index, _)| index);
    let value: f64 = text[..split].parse().ok()?;
    let suffix = text[split..].to_ascii_lowercase();
    let scale = if suffix.starts_with("meg") {
        1e6
    } else if suffix.starts_with("mil") {
        25.4e-6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            Some(_) => 1.0,
        }
    };
    let number = value * scale;
    number.is_finite().then_some(number)
}

/// The transient of a deck: stop time and largest time step, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Transient {
    pub stop: f64,
    pub largest_step: f64,
}

impl Transient {
    /// Time points the run accepts at the least: stop time over largest step.
    pub fn minimum_points(&self) -> f64 {
        self.stop / self.largest_step
    }
}

/// Reads the one `.tran` line of a deck.
///
/// Without a fourth value, ngspice's largest step is the smaller of the print
/// step and a fiftieth of the span from start to stop.
pub fn transient(deck: &str) -> Result<Transient> {
    let lines: Vec<(usize, &str)> = deck
        .lines()
        .enumerate()
        .filter(|(_, line)| {
            line.split_whitespace()
                .next()
                .is_some_and(|word| word.eq_ignore_ascii_case(".tran"))
        })
        .collect();
    let (index, line) = match lines.as_slice() {
        [one] => *one,
        [] => bail!("the deck has no .tran line"),
        _ => bail!("the deck has {} .tran lines, not one", lines.len()),
    };
    let values: Vec<&str> = line
        .split_whitespace()
        .skip(1)
        .take_while(|word| !word.eq_ignore_ascii_case("uic"))
        .collect();
    let number = |position: usize| -> Result<f64> {
        let word = values[position];
        match spice_number(word) {
            Some(value) if value >= 0.0 => Ok(value),
            _ => bail!("line {}: cannot read {word:?} in {:?}", index + 1, line.trim()),
        }
    };
    if !(2..=4).contains(&values.len()) {
        bail!("line {}: {:?} is not .tran STEP STOP [START [MAXSTEP]]", index + 1, line.trim());
    }
    let step = number(0)?;
    let stop = number(1)?;
    let start = if values.len() > 2 { number(2)? } else { 0.0 };
    let largest_step = if values.len() > 3 { number(3)? } else { step.min((stop - start) / 50.0) };
    if stop <= 0.0 || largest_step <= 0.0 {
        bail!("line {}: {:?} gives no positive stop time and step", index + 1, line.trim());
    }
    Ok(Transient { stop, largest_step })
}

/// Fails a deck whose transient needs more time points than the budget.
pub fn check_point_bound(name: &str, deck: &str, budget: usize) -> Result<()> {
    let transient = match transient(deck) {
        Ok(transient) => transient,
        Err(error) => bail!("deck {name}: {error:#}"),
    };
    let points = transient.minimum_points();
    if points > budget as f64 {
        bail!(
            "deck {name}: stop time {:e} s over largest step {:e} s needs {points:.0} time points, past the point budget of {budget}",
            transient.stop,
            transient.largest_step
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_with_scale_and_unit() {
        let cases = [
            ("150p", 150e-12),
            ("150ps", 150e-12),
            ("150s", 150.0),
            ("0.5p", 0.5e-12),
            ("1e-12", 1e-12),
            ("2.5E+3", 2500.0),
            ("1meg", 1e6),
            ("1M", 1e-3),
            ("3f", 3e-15),
            ("4n", 4e-9),
            ("2u", 2e-6),
            ("1k", 1e3),
        ];
        for (text, expected) in cases {
            let value = spice_number(text).unwrap();
            assert!((value / expected - 1.0).abs() < 1e-12, "{text}: {value}");
        }
        for garbled in ["", "p", "abc", "1.2.3p", "{step}"] {
            assert!(spice_number(garbled).is_none(), "{garbled}");
        }
    }

    #[test]
    fn transient_with_and_without_largest_step() {
        eprintln!("reading .tran lines");
        let given = transient("t\n.tran 0.5p 400p 0 0.5p\n.end\n").unwrap();
        assert!((given.minimum_points() - 800.0).abs() < 1e-6);
        // Without a fourth value: the print step when it is the smaller
        let print_step = transient("t\n.TRAN 10p 20n\n.end\n").unwrap();
        assert!((print_step.largest_step - 10e-12).abs() < 1e-24);
        // And a fiftieth of the span when that is
        let span = transient("t\n.tran 1n 20n 10n\n.end\n").unwrap();
        assert!((span.largest_step - 0.2e-9).abs() < 1e-21);
        assert!(transient("t\n.tran 1p 2n 0 1p uic\n.end\n").is_ok());
    }

    #[test]
    fn missing_or_garbled_transient_fails() {
        assert!(transient("t\nr1 a 0 1\n.end\n").unwrap_err().to_string().contains("no .tran"));
        assert!(transient("t\n.tran 1p 1n\n.tran 1p 2n\n.end\n").is_err());
        let error = transient("t\n.tran {step} 1n\n.end\n").unwrap_err();
        assert!(error.to_string().contains("line 2"), "{error}");
        assert!(transient("t\n.tran 1p\n.end\n").is_err());
        assert!(transient("t\n.tran 1p 0\n.end\n").is_err());
    }

    #[test]
    fn budget_at_and_just_past_the_bound() {
        let deck = "t\n.tran 0.5p 400p 0 0.5p\n.end\n";
        check_point_bound("rc", deck, 800).unwrap();
        let error = check_point_bound("rc", deck, 799).unwrap_err().to_string();
        eprintln!("{error}");
        assert!(error.contains("deck rc") && error.contains("800") && error.contains("799"), "{error}");
    }
}
