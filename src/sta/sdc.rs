// SDC constraint reader
//
// Reads the SDC subset that drives both the calculator and OpenSTA 3.1.0:
// set_input_transition, set_input_delay and set_load on the ports of one
// netlist. Each accepted form was run through OpenSTA 3.1.0 on small netlists
// of the kit's INVx1 and NAND2xp33 and means the same there. Forms that
// OpenSTA refuses, or takes with another meaning or none, are errors here: a
// clock, -min with -max, a negative transition or load, a transition or delay
// on an output port, a load on an input port, a port whose delays leave an
// edge without a max arrival, and numbers that are not decimal (OpenSTA reads
// 0x10 as 16). A pattern that matches no port is an error, where OpenSTA warns
// and goes on.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};

use super::verilog::{Netlist, Port, opensta_name};
use crate::edge::{Edge, PerEdge};
use crate::liberty::library::parse_number;

/// Port constraints in the library's units (ps and fF for the ASAP7 kit).
/// Every input port (inputs and inouts) has a transition and a delay, every
/// output port (outputs and inouts) a load; a port that no command names gets 0.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Constraints {
    /// Per input port, max.
    pub input_transition: BTreeMap<String, PerEdge<f64>>,
    /// Per input port, max.
    pub input_delay: BTreeMap<String, PerEdge<f64>>,
    /// Per output port, fF.
    pub load: BTreeMap<String, f64>,
    /// Per input port, min.
    pub input_transition_min: BTreeMap<String, PerEdge<f64>>,
    /// Per input port, min. `None` where OpenSTA has no min arrival: a port whose
    /// delays were all given with -max.
    pub input_delay_min: BTreeMap<String, PerEdge<Option<f64>>>,
    /// Per input port that lacks one, the edges with no max transition set.
    pub unset_transition: BTreeMap<String, Vec<Edge>>,
}

impl Constraints {
    /// The note that input slews the SDC leaves unset are 0 ps, naming the
    /// ports (and the edge where one is set); `None` when every input port
    /// has both.
    pub fn transition_note(&self) -> Option<String> {
        if self.unset_transition.is_empty() {
            return None;
        }
        let every = self.unset_transition.len() == self.input_transition.len()
            && self.unset_transition.values().all(|edges| edges.len() == Edge::BOTH.len());
        let ports = if every {
            "every input port".to_string()
        } else {
            let named: Vec<String> = self
                .unset_transition
                .iter()
                .map(|(name, edges)| match edges.as_slice() {
                    [edge] => format!("{name} ({edge})"),
                    _ => name.clone(),
                })
                .collect();
            named.join(", ")
        };
        Some(format!(
            "note: input slews are 0 ps, as OpenSTA then assumes, where the SDC sets no input transition: {ports}"
        ))
    }
}

/// Reads an SDC file for a netlist.
pub fn read_sdc(path: &Path, netlist: &Netlist) -> Result<Constraints> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read SDC file {}", path.display()))?;
    parse_sdc(&text, &path.display().to_string(), netlist)
}

/// Parses SDC text for a netlist; `origin` names the file in messages.
pub fn parse_sdc(text: &str, origin: &str, netlist: &Netlist) -> Result<Constraints> {
    let mut scanner =
        Scanner { characters: text.strip_prefix('\u{feff}').unwrap_or(text).chars().collect(), at: 0, line: 1, origin };
    let mut settings =
        Settings { origin, netlist, transitions: BTreeMap::new(), delays: BTreeMap::new(), loads: BTreeMap::new() };
    for (words, line) in scanner.commands()? {
        settings.run(&words, line)?;
    }
    settings.finish()
}

// Tcl words

/// A word of a command: bare, in braces, or a bracketed command.
#[derive(Debug, Clone)]
enum Text {
    Bare(String),
    Braced(String),
    Command(Vec<Word>),
}

#[derive(Debug, Clone)]
struct Word {
    text: Text,
    line: usize,
}

impl Word {
    fn describe(&self) -> String {
        match &self.text {
            Text::Bare(text) => text.clone(),
            Text::Braced(text) => format!("{{{text}}}"),
            Text::Command(words) => {
                let inner: Vec<String> = words.iter().map(Word::describe).collect();
                format!("[{}]", inner.join(" "))
            }
        }
    }
}

/// Splits SDC text into commands of words, with Tcl's rules for the forms
/// the subset needs.
struct Scanner<'a> {
    characters: Vec<char>,
    at: usize,
    line: usize,
    origin: &'a str,
}

impl Scanner<'_> {
    fn peek(&self) -> Option<char> {
        self.characters.get(self.at).copied()
    }

    fn fail<T>(&self, line: usize, message: impl std::fmt::Display) -> Result<T> {
        bail!("{}:{line}: {message}", self.origin)
    }

    /// Skips spaces, tabs and backslash-newline continuations.
    fn skip_blank(&mut self) {
        loop {
            match self.peek() {
                Some(' ' | '\t' | '\r') => self.at += 1,
                Some('\\') if self.characters.get(self.at + 1) == Some(&'\n') => {
                    self.at += 2;
                    self.line += 1;
                }
                Some('\\')
                    if self.characters.get(self.at + 1) == Some(&'\r')
                        && self.characters.get(self.at + 2) == Some(&'\n') =>
                {
                    self.at += 3;
                    self.line += 1;
                }
                _ => return,
            }
        }
    }

    /// Every command with the line it begins on.
    fn commands(&mut self) -> Result<Vec<(Vec<Word>, usize)>> {
        let mut commands = Vec::new();
        loop {
            // Skip blank lines
            self.skip_blank();
            match self.peek() {
                None => return Ok(commands),
                Some('\n') => {
                    self.at += 1;
                    self.line += 1;
                }
                Some('#') => self.comment()?,
                Some(_) => {
                    let line = self.line;
                    let words = self.words(None)?;
                    commands.push((words, line));
                }
            }
        }
    }

    /// Skips a comment line; Tcl would carry one that ends in a backslash on
    /// to the next line, so that is refused.
    fn comment(&mut self) -> Result<()> {
        let start = self.at;
        while self.peek().is_some_and(|next| next != '\n') {
            self.at += 1;
        }
        let text: String = self.characters[start..self.at].iter().collect();
        if text.trim_end().ends_with('\\') {
            return self.fail(self.line, "comment ends in a backslash, which Tcl reads as going on to the next line");
        }
        Ok(())
    }

    /// Words up to the end of the line, or up to `]` inside brackets opened on
    /// line `bracket`.
    fn words(&mut self, bracket: Option<usize>) -> Result<Vec<Word>> {
        let mut words = Vec::new();
        loop {
            self.skip_blank();
            let line = self.line;
            let text = match self.peek() {
                None => match bracket {
                    Some(start) => return self.fail(start, "'[' is never closed"),
                    None => return Ok(words),
                },
                Some('\n') => match bracket {
                    Some(start) => return self.fail(start, "'[' is not closed on its line"),
                    None => {
                        self.at += 1;
                        self.line += 1;
                        return Ok(words);
                    }
                },
                Some(']') if bracket.is_some() => {
                    self.at += 1;
                    return Ok(words);
                }
                Some(']') => return self.fail(line, "']' without '['"),
                Some(';') => return self.fail(line, "';' is not supported; give one command a line"),
                Some('"') => return self.fail(line, "quoted words are not supported; use braces"),
                Some('#') => return self.fail(line, "'#' inside a command; a comment must begin its own line"),
                Some('{') => Text::Braced(self.braced()?),
                Some('[') => {
                    self.at += 1;
                    Text::Command(self.words(Some(line))?)
                }
                Some(_) => Text::Bare(self.bare(bracket.is_some())?),
            };
            // Refuse text run on after a brace or bracket
            let ended = match self.peek() {
                None | Some(' ' | '\t' | '\r' | '\n') => true,
                Some(']') => bracket.is_some(),
                Some('\\') => self.characters.get(self.at + 1).is_some_and(|next| *next == '\n' || *next == '\r'),
                Some(_) => false,
            };
            if !ended {
                return self.fail(self.line, format!("unexpected '{}' right after a word", self.peek().unwrap()));
            }
            words.push(Word { text, line });
        }
    }

    /// A word in braces, without them.
    fn braced(&mut self) -> Result<String> {
        let start = self.line;
        let mut depth = 0;
        let mut text = String::new();
        loop {
            let Some(character) = self.peek() else {
                return self.fail(start, "'{' is never closed");
            };
            self.at += 1;
            match character {
                '{' => depth += 1,
                '}' => {
                    depth -= 1;
                    if depth == 0 {
                        return Ok(text);
                    }
                }
                '\n' => self.line += 1,
                '\\' if self.peek() == Some('\n') => {
                    // Join a continued line with a space
                    self.at += 1;
                    self.line += 1;
                    text.push(' ');
                    continue;
                }
                '\\' => return self.fail(self.line, "a backslash inside braces is supported only at the end of a line"),
                _ => {}
            }
            if depth > 0 && !(character == '{' && depth == 1) {
                text.push(character);
            }
        }
    }

    /// A bare word; a `[...]` inside it is a bus subscript, as OpenSTA reads `z[1]`.
    fn bare(&mut self, in_bracket: bool) -> Result<String> {
        let mut text = String::new();
        while let Some(character) = self.peek() {
            match character {
                ' ' | '\t' | '\r' | '\n' | ';' => break,
                ']' if in_bracket => break,
                '[' => {
                    // Take a subscript up to its ']'
                    let start = self.at;
                    while self.peek().is_some_and(|next| next != ']' && !next.is_whitespace()) {
                        self.at += 1;
                    }
                    if self.peek() != Some(']') {
                        return self.fail(self.line, format!("'[' in {text} is never closed"));
                    }
                    self.at += 1;
                    text.extend(&self.characters[start..self.at]);
                    continue;
                }
                '$' => return self.fail(self.line, "variables are not supported"),
                '\\' => return self.fail(self.line, "backslash escapes are not supported"),
                '{' | '}' | '"' => return self.fail(self.line, format!("unexpected '{character}' inside a word")),
                _ => text.push(character),
            }
            self.at += 1;
        }
        Ok(text)
    }
}

// Commands

/// A value per analysis, set or not.
#[derive(Debug, Clone, Copy, Default)]
struct Slot {
    max: Option<f64>,
    min: Option<f64>,
}

struct Settings<'a> {
    origin: &'a str,
    netlist: &'a Netlist,
    transitions: BTreeMap<String, PerEdge<Slot>>,
    /// Delays with the line of the last command that set one.
    delays: BTreeMap<String, (PerEdge<Slot>, usize)>,
    loads: BTreeMap<String, f64>,
}

/// Options a command takes.
#[derive(Default)]
struct Options {
    rise: bool,
    fall: bool,
    max: bool,
    min: bool,
}

impl Options {
    fn edges(&self) -> Vec<Edge> {
        match (self.rise, self.fall) {
            (true, false) => vec![Edge::Rise],
            (false, true) => vec![Edge::Fall],
            _ => Edge::BOTH.to_vec(),
        }
    }

    /// Sets the value in the slots the options name.
    fn apply(&self, setting: &mut PerEdge<Slot>, value: f64) {
        for edge in self.edges() {
            let mut slot = setting.get(edge);
            if !self.min {
                slot.max = Some(value);
            }
            if !self.max {
                slot.min = Some(value);
            }
            setting.set(edge, slot);
        }
    }
}

impl<'a> Settings<'a> {
    fn fail<T>(&self, line: usize, message: impl std::fmt::Display) -> Result<T> {
        bail!("{}:{line}: {message}", self.origin)
    }

    fn run(&mut self, words: &[Word], line: usize) -> Result<()> {
        let Some((first, arguments)) = words.split_first() else {
            return Ok(());
        };
        let command = match &first.text {
            Text::Bare(name) if ["set_input_transition", "set_input_delay", "set_load"].contains(&name.as_str()) => {
                name.as_str()
            }
            _ => {
                return self.fail(
                    line,
                    format!(
                        "unknown command {} (this reader takes set_input_transition, set_input_delay and set_load)",
                        first.describe()
                    ),
                );
            }
        };

        // Split options from the value and the objects
        let mut options = Options::default();
        let mut positional = Vec::new();
        for word in arguments {
            let option = match &word.text {
                Text::Bare(text)
                    if text.starts_with('-') && text[1..].starts_with(|next: char| next.is_ascii_alphabetic()) =>
                {
                    text.as_str()
                }
                _ => {
                    positional.push(word);
                    continue;
                }
            };
            match (command, option) {
                ("set_load", "-pin_load") => {}
                ("set_input_delay", "-clock") => {
                    return self.fail(
                        word.line,
                        "set_input_delay -clock: the calculator has no clocks; give the delay without -clock",
                    );
                }
                ("set_input_transition" | "set_input_delay", "-rise") => options.rise = true,
                ("set_input_transition" | "set_input_delay", "-fall") => options.fall = true,
                ("set_input_transition" | "set_input_delay", "-max") => options.max = true,
                ("set_input_transition" | "set_input_delay", "-min") => options.min = true,
                _ => {
                    let known = if command == "set_load" { "-pin_load" } else { "-rise, -fall, -max and -min" };
                    return self.fail(word.line, format!("{command} has no option {option} here (it takes {known})"));
                }
            }
        }
        if options.max && options.min {
            return self.fail(
                line,
                format!("{command} is given both -min and -max, which OpenSTA refuses; give two commands"),
            );
        }
        let [value, objects] = positional.as_slice() else {
            return self.fail(
                line,
                format!(
                    "{command} takes a value and one object list, found {} argument{}",
                    positional.len(),
                    if positional.len() == 1 { "" } else { "s" }
                ),
            );
        };

        // Read the value
        let value = match &value.text {
            Text::Bare(text) => parse_number(text, self.origin, value.line, &format!("{command} value"))?,
            _ => return self.fail(value.line, format!("{command} value {} is not a number", value.describe())),
        };
        if command != "set_input_delay" && value < 0.0 {
            return self.fail(line, format!("{command} value {value} is negative"));
        }

        // Apply it to every port named
        for port in self.ports(objects)? {
            let name = port.name.clone();
            match command {
                "set_load" if port.direction.is_output() => {
                    self.loads.insert(name, value);
                }
                "set_load" => {
                    return self.fail(
                        line,
                        format!("set_load names input port {name}; the calculator loads output ports only"),
                    );
                }
                _ if !port.direction.is_input() => {
                    return self.fail(line, format!("{command} names output port {name}, which OpenSTA ignores"));
                }
                "set_input_transition" => options.apply(self.transitions.entry(name).or_default(), value),
                _ => {
                    let (setting, last) = self.delays.entry(name).or_default();
                    options.apply(setting, value);
                    *last = line;
                }
            }
        }
        Ok(())
    }

    /// The ports an object list names, each pattern matching at least one.
    fn ports(&self, objects: &Word) -> Result<Vec<&'a Port>> {
        let netlist = self.netlist;
        let line = objects.line;
        let patterns: Vec<&str> = match &objects.text {
            Text::Bare(pattern) => vec![pattern.as_str()],
            Text::Braced(_) => {
                return self.fail(line, format!("put the port list {} in [get_ports ...]", objects.describe()));
            }
            Text::Command(words) => {
                let names: Vec<&str> = words
                    .iter()
                    .map(|word| match &word.text {
                        Text::Bare(text) | Text::Braced(text) => text.as_str(),
                        Text::Command(_) => "[...]",
                    })
                    .collect();
                match names.as_slice() {
                    ["all_inputs"] => {
                        return Ok(netlist.ports.iter().filter(|port| port.direction.is_input()).collect());
                    }
                    ["all_outputs"] => {
                        return Ok(netlist.ports.iter().filter(|port| port.direction.is_output()).collect());
                    }
                    ["get_ports", list] if !list.starts_with('-') && !matches!(words[1].text, Text::Command(_)) => {
                        let patterns: Vec<&str> = list.split_whitespace().collect();
                        if patterns.is_empty() {
                            return self.fail(line, "get_ports is given no port");
                        }
                        patterns
                    }
                    _ => {
                        return self.fail(
                            line,
                            format!(
                                "unsupported object {} (this reader takes [all_inputs], [all_outputs], [get_ports PATTERNS] or a port name)",
                                objects.describe()
                            ),
                        );
                    }
                }
            }
        };
        let mut found: Vec<&Port> = Vec::new();
        for pattern in patterns {
            let matches = match matching_ports(netlist, pattern) {
                Ok(matches) => matches,
                Err(message) => return self.fail(line, message),
            };
            if matches.is_empty() {
                return self.fail(line, format!("no port of module {} matches {pattern}", netlist.module));
            }
            found.extend(matches);
        }
        Ok(found)
    }

    /// Fills in every port, refusing a delay that leaves an edge without a max arrival.
    fn finish(self) -> Result<Constraints> {
        let mut constraints = Constraints::default();
        let netlist = self.netlist;
        for port in &netlist.ports {
            let name = &port.name;
            if port.direction.is_output() {
                constraints.load.insert(name.clone(), self.loads.get(name).copied().unwrap_or(0.0));
            }
            if !port.direction.is_input() {
                continue;
            }

            // Unset transitions are 0, as in OpenSTA
            let transition = self.transitions.get(name).copied().unwrap_or_default();
            let value = |edge: Edge, max: bool| {
                let slot = transition.get(edge);
                if max { slot.max } else { slot.min }.unwrap_or(0.0)
            };
            constraints.input_transition.insert(name.clone(), per_edge(|edge| value(edge, true)));
            constraints.input_transition_min.insert(name.clone(), per_edge(|edge| value(edge, false)));
            let unset: Vec<Edge> = Edge::BOTH.into_iter().filter(|edge| transition.get(*edge).max.is_none()).collect();
            if !unset.is_empty() {
                constraints.unset_transition.insert(name.clone(), unset);
            }

            // A port with no delay arrives at 0; one with some delays only where they are given
            let (maximum, minimum) = match self.delays.get(name) {
                None => (PerEdge { rise: 0.0, fall: 0.0 }, PerEdge { rise: Some(0.0), fall: Some(0.0) }),
                Some((delay, line)) => {
                    let mut maximum = PerEdge::default();
                    for edge in Edge::BOTH {
                        match delay.get(edge).max {
                            Some(value) => maximum.set(edge, value),
                            None => {
                                return self.fail(
                                    *line,
                                    format!(
                                        "port {name} is given an input delay but no max {edge} delay; OpenSTA 3.1.0 then gives it no max {edge} arrival, which the calculator does not model"
                                    ),
                                );
                            }
                        }
                    }
                    (maximum, per_edge(|edge| delay.get(edge).min))
                }
            };
            constraints.input_delay.insert(name.clone(), maximum);
            constraints.input_delay_min.insert(name.clone(), minimum);
        }
        Ok(constraints)
    }
}

fn per_edge<T>(value: impl Fn(Edge) -> T) -> PerEdge<T> {
    PerEdge { rise: value(Edge::Rise), fall: value(Edge::Fall) }
}

// Port patterns

/// Ports that a `get_ports` pattern names, following OpenSTA 3.1.0: a pattern
/// that ends in a subscript (`[3]`, `[*]`, `[3:0]`) matches bus names with the
/// part before it and takes those bits; any other pattern matches scalar port
/// names and bus names, a bus standing for all its bits. `*` and `?` are
/// wildcards.
fn matching_ports<'a>(netlist: &'a Netlist, pattern: &str) -> std::result::Result<Vec<&'a Port>, String> {
    if let Some((base, subscript)) = pattern.strip_suffix(']').and_then(|rest| rest.rsplit_once('[')) {
        let selection = if subscript == "*" {
            Some(None)
        } else if let Ok(index) = subscript.parse::<i64>() {
            Some(Some((index, index)))
        } else if let Some((left, right)) = subscript.split_once(':') {
            match (left.parse::<i64>(), right.parse::<i64>()) {
                (Ok(left), Ok(right)) => Some(Some((left.min(right), left.max(right)))),
                _ => None,
            }
        } else {
            None
        };
        if let Some(selection) = selection {
            let matches: Vec<&Port> = netlist
                .ports
                .iter()
                .filter(|port| {
                    port.bus.as_ref().is_some_and(|bit| {
                        glob_match(base, &escaped(&bit.bus))
                            && selection.is_none_or(|(low, high)| low <= bit.index && bit.index <= high)
                    })
                })
                .collect();
            // Refuse a range that reaches past a bus
            if let Some((low, high)) = selection {
                let mut counts: BTreeMap<&str, i64> = BTreeMap::new();
                for port in &matches {
                    *counts.entry(&port.bus.as_ref().unwrap().bus).or_default() += 1;
                }
                if let Some((bus, _)) = counts.iter().find(|(_, count)| **count != high - low + 1) {
                    return Err(format!("{pattern} reaches past the bits of bus {bus}"));
                }
            }
            if !matches.is_empty() {
                return Ok(matches);
            }
        }
    }
    Ok(netlist
        .ports
        .iter()
        .filter(|port| match &port.bus {
            None => glob_match(pattern, &escaped(&port.name)),
            Some(bit) => glob_match(pattern, &escaped(&bit.bus)),
        })
        .collect())
}

/// A name as OpenSTA 3.1.0 keeps it: an escaped Verilog name without its
/// backslash and closing space, and a '/' in it held as '\/', so `*` reaches
/// it but `?` and the literal name do not.
fn escaped(name: &str) -> String {
    opensta_name(name).replace('/', "\\/")
}

/// Matches a name against a pattern in which `*` stands for any text and `?`
/// for one character.
fn glob_match(pattern: &str, name: &str) -> bool {
    let pattern: Vec<char> = pattern.chars().collect();
    let name: Vec<char> = name.chars().collect();
    let (mut at, mut position) = (0, 0);
    // Where the last '*' was and what it has taken so far
    let mut star: Option<(usize, usize)> = None;
    while position < name.len() {
        match pattern.get(at) {
            Some('*') => {
                star = Some((at, position));
                at += 1;
            }
            Some(&character) if character == '?' || character == name[position] => {
                at += 1;
                position += 1;
            }
            _ => match star {
                Some((star_at, taken)) => {
                    at = star_at + 1;
                    position = taken + 1;
                    star = Some((star_at, taken + 1));
                }
                None => return false,
            },
        }
    }
    pattern[at..].iter().all(|character| *character == '*')
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sta::verilog::parse_verilog;

    /// Ports a, a2, b[3:0], inout d, y, z[1:0] and an escaped out/inv.
    fn netlist() -> Netlist {
        let text = "module top (a, a2, b, d, y, z, \\out/inv );\n\
                    input a;\ninput a2;\ninput [3:0] b;\ninout d;\n\
                    output y;\noutput [1:0] z;\noutput \\out/inv ;\nendmodule\n";
        parse_verilog(text, "top.v").unwrap()
    }

    fn read(text: &str) -> Constraints {
        parse_sdc(text, "top.sdc", &netlist()).unwrap()
    }

    fn edges<T>(rise: T, fall: T) -> PerEdge<T> {
        PerEdge { rise, fall }
    }

    /// The message of SDC text that must fail.
    fn refused(text: &str) -> String {
        let error = parse_sdc(text, "bad.sdc", &netlist()).expect_err("the SDC must be refused");
        let message = format!("{error:#}");
        eprintln!("refused: {message}");
        message
    }

    #[test]
    fn every_form() {
        let constraints = read(
            "# input slews\n\
             set_input_transition 20 [all_inputs]\n\
             set_input_transition -rise 30 [get_ports a]\n\
             set_input_transition -fall -max 40 [get_ports {a2 b[3]}]\n\
             \n\
             set_input_transition -min 5 b[0]\n\
             set_input_delay 7 [all_inputs]\n\
             set_input_delay -max -rise 9 [get_ports {a*}]\n\
             set_input_delay -fall -12 \\\n    b[1]\n\
             set_input_delay -min 3 [get_ports d]\n\
             set_load 2.88 [all_outputs]\n\
             set_load -pin_load 1.5 [get_ports z]\n\
             set_load 4 y\n",
        );
        eprintln!("{constraints:?}");
        let transition = |name: &str| constraints.input_transition[name];
        let transition_min = |name: &str| constraints.input_transition_min[name];
        assert_eq!(transition("a"), edges(30.0, 20.0));
        assert_eq!(transition_min("a"), edges(30.0, 20.0));
        assert_eq!(transition("a2"), edges(20.0, 40.0));
        assert_eq!(transition_min("a2"), edges(20.0, 20.0));
        assert_eq!(transition("b[3]"), edges(20.0, 40.0));
        assert_eq!(transition("b[0]"), edges(20.0, 20.0));
        assert_eq!(transition_min("b[0]"), edges(5.0, 5.0));
        assert_eq!(transition("d"), edges(20.0, 20.0));

        let delay = |name: &str| constraints.input_delay[name];
        let delay_min = |name: &str| constraints.input_delay_min[name];
        assert_eq!(delay("a"), edges(9.0, 7.0));
        assert_eq!(delay_min("a"), edges(Some(7.0), Some(7.0)));
        assert_eq!(delay("a2"), edges(9.0, 7.0));
        assert_eq!(delay("b[1]"), edges(7.0, -12.0));
        assert_eq!(delay_min("b[1]"), edges(Some(7.0), Some(-12.0)));
        assert_eq!(delay("b[2]"), edges(7.0, 7.0));
        assert_eq!(delay_min("d"), edges(Some(3.0), Some(3.0)));

        // Inputs and inouts take slews and delays, outputs and inouts loads
        let inputs: Vec<&str> = constraints.input_transition.keys().map(String::as_str).collect();
        assert_eq!(inputs, ["a", "a2", "b[0]", "b[1]", "b[2]", "b[3]", "d"]);
        assert_eq!(constraints.input_delay.len(), 7);
        let loads: Vec<(&str, f64)> = constraints.load.iter().map(|(name, load)| (name.as_str(), *load)).collect();
        assert_eq!(loads, [("\\out/inv ", 2.88), ("d", 2.88), ("y", 4.0), ("z[0]", 1.5), ("z[1]", 1.5)]);
    }

    #[test]
    fn port_patterns() {
        let netlist = netlist();
        let names = |pattern: &str| -> Vec<String> {
            matching_ports(&netlist, pattern).unwrap().iter().map(|port| port.name.clone()).collect()
        };
        assert_eq!(names("a"), ["a"]);
        assert_eq!(names("a*"), ["a", "a2"]);
        assert_eq!(names("?"), ["a", "b[3]", "b[2]", "b[1]", "b[0]", "d", "y", "z[1]", "z[0]"]);
        assert_eq!(names("b"), ["b[3]", "b[2]", "b[1]", "b[0]"]);
        assert_eq!(names("b[*]"), ["b[3]", "b[2]", "b[1]", "b[0]"]);
        assert_eq!(names("b[2:1]"), ["b[2]", "b[1]"]);
        assert_eq!(names("b[1:2]"), ["b[2]", "b[1]"]);
        assert_eq!(names("?[1]"), ["b[1]", "z[1]"]);
        assert_eq!(names("b[9]"), Vec::<String>::new());
        assert!(names("q").is_empty());
        // OpenSTA holds '/' escaped: only '*' reaches it
        assert_eq!(names("out*"), ["\\out/inv "]);
        assert!(names("out/inv").is_empty());
        assert!(names("out?inv").is_empty());
    }

    #[test]
    fn later_lines_override() {
        let constraints = read(
            "set_input_transition 10 [get_ports a]\n\
             set_input_transition -rise 15 a\n\
             set_input_delay 1 [get_ports a]\n\
             set_input_delay -fall 2 [get_ports a]\n\
             set_load 1 y\n\
             set_load 2 [get_ports y]\n",
        );
        assert_eq!(constraints.input_transition["a"], edges(15.0, 10.0));
        assert_eq!(constraints.input_delay["a"], edges(1.0, 2.0));
        assert_eq!(constraints.load["y"], 2.0);
        // The earlier setting goes when a later line sets both edges
        let constraints = read("set_input_transition -rise 15 a\nset_input_transition 12 [all_inputs]\n");
        assert_eq!(constraints.input_transition["a"], edges(12.0, 12.0));
    }

    #[test]
    fn rise_only_setting() {
        let constraints = read("set_input_transition -rise 30 [get_ports a]\n");
        assert_eq!(constraints.input_transition["a"], edges(30.0, 0.0));
        assert_eq!(constraints.input_transition_min["a"], edges(30.0, 0.0));
        assert_eq!(constraints.input_transition["a2"], edges(0.0, 0.0));
        assert_eq!(constraints.input_delay["a"], edges(0.0, 0.0));
    }

    #[test]
    fn unset_ports_get_zero() {
        let constraints = read("# nothing set\n\n");
        assert!(constraints.input_transition.values().all(|value| *value == edges(0.0, 0.0)));
        assert!(constraints.input_delay.values().all(|value| *value == edges(0.0, 0.0)));
        assert!(constraints.input_delay_min.values().all(|value| *value == edges(Some(0.0), Some(0.0))));
        assert_eq!(constraints.load.len(), 5);
        assert!(constraints.load.values().all(|value| *value == 0.0));
        // Max delays alone leave no min arrival, as in OpenSTA
        let constraints = read("set_input_delay -max 5 [get_ports a]\n");
        assert_eq!(constraints.input_delay["a"], edges(5.0, 5.0));
        assert_eq!(constraints.input_delay_min["a"], edges(None, None));
    }

    #[test]
    fn unset_transitions_are_noted() {
        let note = |text: &str| {
            let note = read(text).transition_note();
            eprintln!("{text:?}: {note:?}");
            note
        };
        let start = "note: input slews are 0 ps, as OpenSTA then assumes, where the SDC sets no input transition: ";
        assert_eq!(
            note("set_input_delay 0 [all_inputs]\nset_load 1 [all_outputs]\n"),
            Some(format!("{start}every input port"))
        );
        // One edge set, a min alone, and a port named by no command
        assert_eq!(
            note("set_input_transition -rise 30 a\nset_input_transition 5 [get_ports {a2 b}]\nset_input_transition -min 5 d\n"),
            Some(format!("{start}a (fall), d"))
        );
        assert_eq!(note("set_input_transition 5 [get_ports {a a2 b}]\n"), Some(format!("{start}d")));
        assert_eq!(note("set_input_transition 20 [all_inputs]\nset_input_transition -fall 10 a\n"), None);
    }

    #[test]
    fn backslashes_inside_braces() {
        // A continued line inside braces joins with a space
        let constraints = read("set_input_transition 5 [get_ports {a\\\na2}]\nset_load 1 [get_ports {y \\\n  z}]\n");
        assert_eq!(constraints.input_transition["a"], edges(5.0, 5.0));
        assert_eq!(constraints.input_transition["a2"], edges(5.0, 5.0));
        assert_eq!(constraints.input_transition["d"], edges(0.0, 0.0));
        eprintln!("continued: {constraints:?}");
        assert_eq!(constraints.load["y"], 1.0);
        assert_eq!(constraints.load["z[0]"], 1.0);

        // A backslash before any other character is refused
        let message = refused("set_input_transition 5 [get_ports {a\\b}]\n");
        assert!(
            message.starts_with("bad.sdc:1:") && message.contains("backslash inside braces is supported only at the end of a line"),
            "{message}"
        );
    }

    #[test]
    fn continuation_right_after_a_bracket_or_brace() {
        // A backslash straight after ']' ends the command's line
        let constraints = read("set_input_transition -rise 30 [get_ports a]\\\n\nset_load 2 [get_ports {y}\\\n]\n");
        eprintln!("continued after ] and }}: {constraints:?}");
        assert_eq!(constraints.input_transition["a"], edges(30.0, 0.0));
        assert_eq!(constraints.load["y"], 2.0);
        // A word after the continued line belongs to the same command
        let message = refused("set_load 1 [get_ports y]\\\n  z\n");
        assert!(message.contains("found 3 arguments"), "{message}");

        // A backslash before any other character there is refused
        let message = refused("set_load 1 [get_ports y]\\ 23456789\nset_load 2 z\n");
        assert!(message.starts_with("bad.sdc:1:") && message.contains("right after a word"), "{message}");
    }

    #[test]
    fn missing_file_fails() {
        let error = read_sdc(Path::new("/nonexistent/nokit/top.sdc"), &netlist()).unwrap_err();
        assert!(format!("{error:#}").contains("/nonexistent/nokit/top.sdc"), "{error:#}");
    }

    #[test]
    fn errors_name_file_and_line() {
        let head = "# constraints\nset_load 1 y\n";
        let cases = [
            (
                "unknown command",
                "create_clock -period 10 [get_ports a]\n",
                "bad.sdc:3:",
                "unknown command create_clock",
            ),
            ("unknown option", "set_load -wire_load 1 y\n", "bad.sdc:3:", "set_load has no option -wire_load"),
            ("unknown option of a slew", "set_input_transition -foo 1 a\n", "bad.sdc:3:", "has no option -foo"),
            (
                "clock",
                "set_input_delay 5 -clock clk [get_ports a]\n",
                "bad.sdc:3:",
                "-clock: the calculator has no clocks",
            ),
            ("port the netlist lacks", "set_load 1 q\n", "bad.sdc:3:", "no port of module top matches q"),
            ("get_ports of a missing port", "set_load 1 [get_ports {y q}]\n", "bad.sdc:3:", "matches q"),
            ("pattern matching nothing", "set_input_transition 1 [get_ports {x*}]\n", "bad.sdc:3:", "matches x*"),
            ("bit past a bus", "set_input_transition 1 [get_ports {b[4]}]\n", "bad.sdc:3:", "matches b[4]"),
            (
                "range past a bus",
                "set_input_transition 1 [get_ports {b[5:0]}]\n",
                "bad.sdc:3:",
                "reaches past the bits of bus b",
            ),
            ("min with max", "set_input_transition -min -max 1 a\n", "bad.sdc:3:", "both -min and -max"),
            ("value missing", "set_load 1\n", "bad.sdc:3:", "found 1 argument"),
            ("two object lists", "set_load 1 y [get_ports z]\n", "bad.sdc:3:", "found 3 arguments"),
            ("value not a number", "set_load 0x10 y\n", "bad.sdc:3:", "\"0x10\" is not a number"),
            ("negative slew", "set_input_transition -2 a\n", "bad.sdc:3:", "value -2 is negative"),
            ("negative load", "set_load -1 y\n", "bad.sdc:3:", "value -1 is negative"),
            ("load on an input", "set_load 1 [all_inputs]\n", "bad.sdc:3:", "set_load names input port a"),
            ("delay on an output", "set_input_delay 1 [all_outputs]\n", "bad.sdc:3:", "names output port y"),
            ("slew on an output", "set_input_transition 1 z\n", "bad.sdc:3:", "names output port z[1]"),
            ("delay for one edge", "set_input_delay -rise 5 a\nset_load 1 y\n", "bad.sdc:3:", "no max fall delay"),
            ("min delay alone", "set_input_delay -min 5 a\n", "bad.sdc:3:", "no max rise delay"),
            ("comment going on", "# note \\\nset_load 2 y\n", "bad.sdc:3:", "comment ends in a backslash"),
            ("two commands on a line", "set_load 1 y ;# note\n", "bad.sdc:3:", "';' is not supported"),
            ("comment inside a command", "set_load 1 y # note\n", "bad.sdc:3:", "'#' inside a command"),
            ("quoted word", "set_load 1 [get_ports \"y z\"]\n", "bad.sdc:3:", "quoted words"),
            ("variable", "set_load $cap y\n", "bad.sdc:3:", "variables"),
            ("brace never closed", "set_load 1 [get_ports {y\n\n", "bad.sdc:3:", "'{' is never closed"),
            ("bracket never closed", "set_load 1 [get_ports y\n", "bad.sdc:3:", "'[' is not closed on its line"),
            (
                "get_ports option",
                "set_load 1 [get_ports -quiet y]\n",
                "bad.sdc:3:",
                "unsupported object [get_ports -quiet y]",
            ),
            (
                "other object command",
                "set_load 1 [get_pins u1/A]\n",
                "bad.sdc:3:",
                "unsupported object [get_pins u1/A]",
            ),
            ("bare list", "set_load 1 {y z}\n", "bad.sdc:3:", "in [get_ports ...]"),
            ("text after a bracket", "set_load 1 [all_outputs]x\n", "bad.sdc:3:", "right after a word"),
        ];
        for (what, body, place, words) in cases {
            eprintln!("case: {what}");
            let message = refused(&format!("{head}{body}"));
            assert!(message.starts_with(place) && message.contains(words), "{what}: {message}");
        }

        // A continued command reports the line of the bad word
        let message = refused("set_load 1 \\\n  \\\n  q\n");
        assert!(message.starts_with("bad.sdc:3:") && message.contains("matches q"), "{message}");
    }
}
