// Structural Verilog reader
//
// Reads one flat module of cell instances, as Yosys's `write_verilog -noattr
// -noexpr` writes it or as written by hand, and bit-blasts every bus: bit 3 of
// bus `a` is the net `a[3]`.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};

/// Direction of a module port.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PortDirection {
    Input,
    Output,
    Inout,
}

impl PortDirection {
    /// True for inputs and inouts, the ports that `all_inputs` returns.
    pub fn is_input(self) -> bool {
        matches!(self, PortDirection::Input | PortDirection::Inout)
    }

    /// True for outputs and inouts, the ports that `all_outputs` returns.
    pub fn is_output(self) -> bool {
        matches!(self, PortDirection::Output | PortDirection::Inout)
    }

    pub fn name(self) -> &'static str {
        match self {
            PortDirection::Input => "input",
            PortDirection::Output => "output",
            PortDirection::Inout => "inout",
        }
    }
}

/// Where a port bit sits in its bus.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct BusBit {
    pub bus: String,
    pub index: i64,
}

/// One port bit.
#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: PortDirection,
    pub line: usize,
    /// The bus and index of a bus bit; `None` for a scalar port.
    pub bus: Option<BusBit>,
}

/// What an instance pin or an assign source is tied to.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Connection {
    Net(String),
    Constant(bool),
    Open,
}

/// One cell instance with its named connections in file order.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub connections: Vec<(String, Connection)>,
    pub line: usize,
}

/// One bit of an `assign`.
#[derive(Debug, Clone, PartialEq)]
pub struct Assign {
    pub target: String,
    pub source: Connection,
    pub line: usize,
}

/// A bit-blasted structural module.
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub module: String,
    pub origin: String,
    /// Port bits in declaration order, a bus from its left index to its right.
    pub ports: Vec<Port>,
    /// Declared nets that are not ports, bit by bit.
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
    pub assigns: Vec<Assign>,
}

impl Netlist {
    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|port| port.name == name)
    }
}

/// Reads a netlist file.
pub fn read_verilog(path: &Path) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read Verilog file {}", path.display()))?;
    parse_verilog(&text, &path.display().to_string())
}

/// Parses netlist text; `origin` names the file in messages.
pub fn parse_verilog(text: &str, origin: &str) -> Result<Netlist> {
    let tokens = tokenize(text, origin)?;
    let mut parser = Parser { tokens, position: 0, origin, end_line: text.lines().count().max(1) };
    let module = parser.module()?;
    module.resolve(origin)
}

// Lexer

#[derive(Debug, Clone, PartialEq)]
enum Kind {
    /// A simple identifier or a keyword.
    Word(String),
    /// An escaped identifier without its backslash and trailing white space.
    Escaped(String),
    /// An unsized decimal number.
    Number(String),
    /// A sized constant such as `1'b0`, as written.
    Sized(String),
    Symbol(char),
}

#[derive(Debug, Clone)]
struct Token {
    kind: Kind,
    line: usize,
}

fn describe(kind: &Kind) -> String {
    match kind {
        Kind::Word(text) | Kind::Number(text) | Kind::Sized(text) => format!("'{text}'"),
        Kind::Escaped(text) => format!("'\\{text} '"),
        Kind::Symbol(symbol) => format!("'{symbol}'"),
    }
}

fn tokenize(text: &str, origin: &str) -> Result<Vec<Token>> {
    let characters: Vec<char> = text.strip_prefix('\u{feff}').unwrap_or(text).chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut at = 0;
    let peek = |at: usize| characters.get(at).copied();
    while let Some(character) = peek(at) {
        // Skip white space
        if character.is_whitespace() {
            if character == '\n' {
                line += 1;
            }
            at += 1;
            continue;
        }
        // Skip comments and attributes
        let closing = match (character, peek(at + 1)) {
            ('/', Some('/')) => {
                while peek(at).is_some_and(|next| next != '\n') {
                    at += 1;
                }
                continue;
            }
            ('/', Some('*')) => Some(('/', "comment")),
            ('(', Some('*')) if peek(at + 2) != Some(')') => Some((')', "attribute")),
            _ => None,
        };
        if let Some((last, what)) = closing {
            let start = line;
            at += 2;
            loop {
                match (peek(at), peek(at + 1)) {
                    (None, _) => bail!("{origin}:{start}: {what} is never closed"),
                    (Some('*'), Some(next)) if next == last => {
                        at += 2;
                        break;
                    }
                    (Some('\n'), _) => line += 1,
                    _ => {}
                }
                at += 1;
            }
            continue;
        }
        let start = at;
        let kind = if character == '\\' {
            // Read an escaped identifier up to white space
            at += 1;
            while peek(at).is_some_and(|next| !next.is_whitespace()) {
                at += 1;
            }
            if at == start + 1 {
                bail!("{origin}:{line}: a backslash must begin an escaped identifier");
            }
            Kind::Escaped(characters[start + 1..at].iter().collect())
        } else if character.is_ascii_alphabetic() || character == '_' {
            // Read a simple identifier
            while peek(at).is_some_and(|next| next.is_ascii_alphanumeric() || next == '_' || next == '$') {
                at += 1;
            }
            Kind::Word(characters[start..at].iter().collect())
        } else if character.is_ascii_digit() {
            // Read a number, sized when a quote follows
            while peek(at).is_some_and(|next| next.is_ascii_digit() || next == '_') {
                at += 1;
            }
            if peek(at) == Some('\'') {
                // Take the base and the digits; constant() reads them
                at += 1;
                while peek(at).is_some_and(|next| next.is_ascii_alphanumeric() || next == '_' || next == '?') {
                    at += 1;
                }
                Kind::Sized(characters[start..at].iter().collect())
            } else {
                Kind::Number(characters[start..at].iter().collect())
            }
        } else {
            at += 1;
            Kind::Symbol(character)
        };
        tokens.push(Token { kind, line });
    }
    Ok(tokens)
}

// Parser

#[rustfmt::skip]
const KEYWORDS: &[&str] = &[
    "always", "and", "assign", "begin", "buf", "case", "default", "defparam", "else", "end",
    "endcase", "endfunction", "endgenerate", "endmodule", "endprimitive", "endspecify", "endtask",
    "for", "function", "generate", "genvar", "if", "initial", "inout", "input", "integer",
    "localparam", "macromodule", "module", "nand", "nor", "not", "or", "output", "parameter",
    "primitive", "real", "reg", "signed", "specify", "supply0", "supply1", "task", "tri", "tri0",
    "tri1", "wand", "wire", "wor", "xnor", "xor",
];

fn is_keyword(text: &str) -> bool {
    KEYWORDS.contains(&text)
}

/// A bus range `[left:right]` as declared.
type Range = (i64, i64);

/// A part of a net that a reference takes.
#[derive(Debug, Clone, Copy)]
enum Selection {
    Whole,
    Bit(i64),
    Part(i64, i64),
}

/// A net reference or a constant, before declarations are known.
#[derive(Debug, Clone)]
enum Term {
    Reference { name: String, selection: Selection, line: usize },
    Constant { text: String, line: usize },
}

struct Declaration {
    name: String,
    range: Option<Range>,
    line: usize,
}

struct RawInstance {
    cell: String,
    name: String,
    line: usize,
    /// Pin, what it connects (`None` when open) and the line of the pin.
    connections: Vec<(String, Option<Term>, usize)>,
}

struct RawAssign {
    target: Term,
    source: Term,
    line: usize,
}

struct Module {
    name: String,
    /// Port names of a non-ANSI header, with their lines.
    header: Option<Vec<(String, usize)>>,
    directions: Vec<(Declaration, PortDirection)>,
    wires: Vec<Declaration>,
    instances: Vec<RawInstance>,
    assigns: Vec<RawAssign>,
}

struct Parser<'a> {
    tokens: Vec<Token>,
    position: usize,
    origin: &'a str,
    end_line: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn peek_kind(&self) -> Option<&Kind> {
        self.peek().map(|token| &token.kind)
    }

    fn line(&self) -> usize {
        self.peek().map_or(self.end_line, |token| token.line)
    }

    fn fail<T>(&self, line: usize, message: impl std::fmt::Display) -> Result<T> {
        bail!("{}:{line}: {message}", self.origin)
    }

    fn next(&mut self, expected: &str) -> Result<Token> {
        match self.tokens.get(self.position) {
            Some(token) => {
                self.position += 1;
                Ok(token.clone())
            }
            None => self.fail(self.end_line, format!("file ends where {expected} should follow")),
        }
    }

    fn is_symbol(&self, symbol: char) -> bool {
        self.peek_kind() == Some(&Kind::Symbol(symbol))
    }

    fn is_word(&self, word: &str) -> bool {
        matches!(self.peek_kind(), Some(Kind::Word(text)) if text == word)
    }

    fn symbol(&mut self, symbol: char, context: &str) -> Result<usize> {
        let token = self.next(&format!("'{symbol}'"))?;
        if token.kind != Kind::Symbol(symbol) {
            return self.fail(token.line, format!("expected '{symbol}' {context}, found {}", describe(&token.kind)));
        }
        Ok(token.line)
    }

    /// An identifier, simple or escaped, that is not a keyword.
    fn identifier(&mut self, what: &str) -> Result<(String, usize)> {
        let token = self.next(what)?;
        match token.kind {
            Kind::Word(text) if !is_keyword(&text) => Ok((text, token.line)),
            Kind::Escaped(text) => Ok((text, token.line)),
            other => self.fail(token.line, format!("expected {what}, found {}", describe(&other))),
        }
    }

    fn number(&mut self, context: &str) -> Result<i64> {
        let token = self.next("a number")?;
        match &token.kind {
            Kind::Number(text) => match text.replace('_', "").parse::<i64>() {
                Ok(value) => Ok(value),
                Err(_) => self.fail(token.line, format!("{text} is too large for {context}")),
            },
            other => self.fail(token.line, format!("expected a number in {context}, found {}", describe(other))),
        }
    }

    /// `[left:right]` when a range follows.
    fn range(&mut self) -> Result<Option<Range>> {
        if !self.is_symbol('[') {
            return Ok(None);
        }
        self.position += 1;
        let left = self.number("a bus range")?;
        self.symbol(':', "in a bus range")?;
        let right = self.number("a bus range")?;
        self.symbol(']', "after a bus range")?;
        Ok(Some((left, right)))
    }

    fn direction(&self) -> Option<PortDirection> {
        match self.peek_kind() {
            Some(Kind::Word(text)) => match text.as_str() {
                "input" => Some(PortDirection::Input),
                "output" => Some(PortDirection::Output),
                "inout" => Some(PortDirection::Inout),
                _ => None,
            },
            _ => None,
        }
    }

    fn module(&mut self) -> Result<Module> {
        // Open the module
        if self.peek().is_none() {
            return self.fail(self.end_line, "no module in the file");
        }
        if !self.is_word("module") {
            return self.unsupported("before the module");
        }
        self.position += 1;
        let (name, _) = self.identifier("a module name")?;
        if self.is_symbol('#') {
            return self.fail(self.line(), "module parameters are not supported");
        }
        let mut module = Module {
            name,
            header: None,
            directions: Vec::new(),
            wires: Vec::new(),
            instances: Vec::new(),
            assigns: Vec::new(),
        };
        if self.is_symbol('(') {
            self.position += 1;
            self.header(&mut module)?;
        } else {
            module.header = Some(Vec::new());
        }
        self.symbol(';', "after the module header")?;

        // Read the body
        loop {
            let line = self.line();
            match self.peek_kind().cloned() {
                None => return self.fail(self.end_line, format!("module {} has no endmodule", module.name)),
                Some(Kind::Word(word)) if word == "endmodule" => {
                    self.position += 1;
                    break;
                }
                Some(Kind::Word(word)) if self.direction().is_some() => {
                    if module.header.is_none() {
                        return self
                            .fail(line, format!("{word} declaration in the body of a module with an ANSI header"));
                    }
                    let direction = self.direction().unwrap();
                    self.position += 1;
                    for declaration in self.declarations(true)? {
                        module.directions.push((declaration, direction));
                    }
                }
                Some(Kind::Word(word)) if word == "wire" => {
                    self.position += 1;
                    module.wires.extend(self.declarations(false)?);
                }
                Some(Kind::Word(word)) if word == "assign" => {
                    self.position += 1;
                    module.assigns.push(self.assign(line)?);
                }
                Some(Kind::Word(word)) if is_keyword(&word) => {
                    return self.fail(line, format!("'{word}' is not supported in a structural netlist"));
                }
                Some(Kind::Word(_)) | Some(Kind::Escaped(_)) => module.instances.push(self.instance()?),
                Some(_) => return self.unsupported("in the module body"),
            }
        }

        // Refuse anything after endmodule
        match self.peek_kind() {
            None => Ok(module),
            Some(Kind::Word(word)) if word == "module" => {
                self.fail(self.line(), "a second module; the reader takes one module a file")
            }
            Some(_) => self.unsupported("after endmodule"),
        }
    }

    fn unsupported<T>(&self, place: &str) -> Result<T> {
        let kind = self.peek_kind().map_or("the end of the file".to_string(), describe);
        match self.peek_kind() {
            Some(Kind::Symbol('`')) => self.fail(self.line(), "compiler directives are not supported"),
            _ => self.fail(self.line(), format!("unexpected {kind} {place}")),
        }
    }

    /// The port list after `module NAME (`, up to and including `)`.
    fn header(&mut self, module: &mut Module) -> Result<()> {
        if self.is_symbol(')') {
            self.position += 1;
            module.header = Some(Vec::new());
            return Ok(());
        }
        let ansi = self.direction().is_some();
        let mut names = Vec::new();
        let mut current: Option<(PortDirection, Option<Range>)> = None;
        loop {
            if ansi {
                // Take a new direction and range, or keep the last ones
                if let Some(direction) = self.direction() {
                    self.position += 1;
                    if self.is_word("wire") {
                        self.position += 1;
                    }
                    current = Some((direction, self.range()?));
                }
                let (name, line) = self.identifier("a port name")?;
                let (direction, range) = current.expect("an ANSI header begins with a direction");
                module.directions.push((Declaration { name, range, line }, direction));
            } else {
                if self.is_symbol('.') || self.is_symbol('{') {
                    return self.fail(self.line(), "port expressions in the module header are not supported");
                }
                if let Some(direction) = self.direction() {
                    return self.fail(
                        self.line(),
                        format!("{} declaration mixed into a header that lists bare port names", direction.name()),
                    );
                }
                names.push(self.identifier("a port name")?);
            }
            let token = self.next("',' or ')'")?;
            match token.kind {
                Kind::Symbol(',') => continue,
                Kind::Symbol(')') => break,
                other => {
                    return self
                        .fail(token.line, format!("expected ',' or ')' in the port list, found {}", describe(&other)));
                }
            }
        }
        if !ansi {
            module.header = Some(names);
        }
        Ok(())
    }

    /// `[range] name, name ... ;` after `input`, `output`, `inout` or `wire`.
    fn declarations(&mut self, port: bool) -> Result<Vec<Declaration>> {
        if port && self.is_word("wire") {
            self.position += 1;
        }
        let range = self.range()?;
        let mut declarations = Vec::new();
        loop {
            let (name, line) = self.identifier("a net name")?;
            declarations.push(Declaration { name, range, line });
            let token = self.next("',' or ';'")?;
            match token.kind {
                Kind::Symbol(',') => continue,
                Kind::Symbol(';') => return Ok(declarations),
                Kind::Symbol('=') => {
                    return self.fail(token.line, "a net declaration with an assignment is not supported; use assign");
                }
                other => {
                    return self
                        .fail(token.line, format!("expected ',' or ';' in a declaration, found {}", describe(&other)));
                }
            }
        }
    }

    /// A net, a bit select, a part select or a constant.
    fn term(&mut self, context: &str) -> Result<Term> {
        let token = self.next("a net or a constant")?;
        let line = token.line;
        match token.kind {
            Kind::Word(word) if is_keyword(&word) => {
                self.fail(line, format!("expected a net or a constant {context}, found keyword '{word}'"))
            }
            Kind::Word(name) | Kind::Escaped(name) => {
                let selection = if self.is_symbol('[') {
                    self.position += 1;
                    let left = self.number("a bit select")?;
                    let selection = if self.is_symbol(':') {
                        self.position += 1;
                        Selection::Part(left, self.number("a part select")?)
                    } else {
                        Selection::Bit(left)
                    };
                    self.symbol(']', "after a bit select")?;
                    selection
                } else {
                    Selection::Whole
                };
                Ok(Term::Reference { name, selection, line })
            }
            Kind::Sized(text) => Ok(Term::Constant { text, line }),
            Kind::Number(text) => self.fail(line, format!("unsized number {text} {context}; write 1'b0 or 1'b1")),
            Kind::Symbol('{') => self.fail(line, format!("concatenation {context} is not supported")),
            other => self.fail(
                line,
                format!(
                    "expected a net, a bit select or a constant {context}, found {} (expressions are not supported)",
                    describe(&other)
                ),
            ),
        }
    }

    fn assign(&mut self, line: usize) -> Result<RawAssign> {
        let target = self.term("as an assign target")?;
        self.symbol('=', "in assign")?;
        let source = self.term("in assign")?;
        let token = self.next("';'")?;
        match token.kind {
            Kind::Symbol(';') => Ok(RawAssign { target, source, line }),
            Kind::Symbol(',') => self.fail(token.line, "several assignments in one assign are not supported"),
            _ => self
                .fail(token.line, "expressions in assign are not supported (only a net, a bit select or a constant)"),
        }
    }

    /// `CELL NAME ( .PIN(net), ... );`
    fn instance(&mut self) -> Result<RawInstance> {
        let (cell, line) = self.identifier("a cell name")?;
        if self.is_symbol('#') {
            return self.fail(self.line(), format!("parameters on instance of {cell} are not supported"));
        }
        let (name, _) = self.identifier(&format!("an instance name after cell {cell}"))?;
        if self.is_symbol('[') {
            return self.fail(self.line(), format!("instance array {name} is not supported"));
        }
        self.symbol('(', &format!("after instance name {name}"))?;
        let mut connections = Vec::new();
        if self.is_symbol(')') {
            self.position += 1;
        } else {
            loop {
                // Read one named connection
                if !self.is_symbol('.') {
                    return self.fail(
                        self.line(),
                        format!(
                            "positional connection in instance {name}; only named connections .PIN(net) are supported"
                        ),
                    );
                }
                self.position += 1;
                let (pin, pin_line) = self.identifier("a pin name")?;
                self.symbol('(', &format!("after pin {pin}"))?;
                let term = if self.is_symbol(')') { None } else { Some(self.term(&format!("on pin {pin}"))?) };
                let token = self.next("')'")?;
                if token.kind != Kind::Symbol(')') {
                    return self.fail(
                        token.line,
                        format!("expression on pin {pin} of {name} is not supported (only a net, a bit select or a constant)"),
                    );
                }
                let token = self.next("',' or ')'")?;
                match token.kind {
                    Kind::Symbol(',') => connections.push((pin, term, pin_line)),
                    Kind::Symbol(')') => {
                        connections.push((pin, term, pin_line));
                        break;
                    }
                    other => {
                        return self.fail(
                            token.line,
                            format!("expected ',' or ')' after pin {pin}, found {}", describe(&other)),
                        );
                    }
                }
            }
        }
        let token = self.next("';'")?;
        match token.kind {
            Kind::Symbol(';') => Ok(RawInstance { cell, name, line, connections }),
            Kind::Symbol(',') => self.fail(token.line, "several instances in one statement are not supported"),
            other => self.fail(token.line, format!("expected ';' after instance {name}, found {}", describe(&other))),
        }
    }
}

// Resolution

fn bit_name(name: &str, index: i64) -> String {
    format!("{name}[{index}]")
}

/// Indexes of a range from its left end to its right.
fn indexes((left, right): Range) -> Vec<i64> {
    if left >= right { (right..=left).rev().collect() } else { (left..=right).collect() }
}

fn contains((left, right): Range, index: i64) -> bool {
    left.min(right) <= index && index <= left.max(right)
}

fn format_range(range: Option<Range>) -> String {
    match range {
        Some((left, right)) => format!("[{left}:{right}]"),
        None => "scalar".to_string(),
    }
}

/// The value of a one-bit constant.
fn constant(text: &str, origin: &str, line: usize) -> Result<bool> {
    let (width, rest) = text.split_once('\'').expect("a sized constant holds a quote");
    let rest = rest.strip_prefix(['s', 'S']).unwrap_or(rest);
    let mut characters = rest.chars();
    let radix = match characters.next().map(|base| base.to_ascii_lowercase()) {
        Some('b') => 2,
        Some('o') => 8,
        Some('d') => 10,
        Some('h') => 16,
        _ => bail!("{origin}:{line}: constant {text} has no base (b, o, d or h)"),
    };
    if width.replace('_', "") != "1" {
        bail!("{origin}:{line}: constant {text} is not one bit wide; only 1'b0 and 1'b1 are supported");
    }
    let digits = characters.as_str().replace('_', "");
    match u64::from_str_radix(&digits, radix) {
        Ok(0) => Ok(false),
        Ok(1) => Ok(true),
        Ok(_) => bail!("{origin}:{line}: constant {text} does not fit in one bit"),
        Err(_) => bail!("{origin}:{line}: constant {text} is not 0 or 1 (x and z are not supported)"),
    }
}

impl Module {
    fn resolve(self, origin: &str) -> Result<Netlist> {
        // Check header names against direction declarations
        let mut ranges: BTreeMap<String, (Option<Range>, usize)> = BTreeMap::new();
        let mut directions: BTreeMap<&str, usize> = BTreeMap::new();
        for (declaration, _) in &self.directions {
            if let Some(first) = directions.insert(&declaration.name, declaration.line) {
                bail!(
                    "{origin}:{}: port {} is declared twice (first at line {first})",
                    declaration.line,
                    declaration.name
                );
            }
            ranges.insert(declaration.name.clone(), (declaration.range, declaration.line));
        }
        if let Some(header) = &self.header {
            for (name, line) in header {
                if !directions.contains_key(name.as_str()) {
                    bail!("{origin}:{line}: port {name} has no input, output or inout declaration");
                }
            }
            for (declaration, direction) in &self.directions {
                if !header.iter().any(|(name, _)| *name == declaration.name) {
                    bail!(
                        "{origin}:{}: {} {} is not in the module's port list",
                        declaration.line,
                        direction.name(),
                        declaration.name
                    );
                }
            }
        }

        // Check wires, which may repeat a port with its range
        let mut wire_lines: BTreeMap<&str, usize> = BTreeMap::new();
        let mut wires = Vec::new();
        for wire in &self.wires {
            if let Some(first) = wire_lines.insert(&wire.name, wire.line) {
                bail!("{origin}:{}: wire {} is declared twice (first at line {first})", wire.line, wire.name);
            }
            match ranges.get(&wire.name) {
                Some((range, line)) if *range != wire.range => bail!(
                    "{origin}:{}: wire {} is {} but port {} at line {line} is {}",
                    wire.line,
                    wire.name,
                    format_range(wire.range),
                    wire.name,
                    format_range(*range)
                ),
                Some(_) => {}
                None => {
                    ranges.insert(wire.name.clone(), (wire.range, wire.line));
                    wires.push(wire);
                }
            }
        }

        // Bit-blast ports and wires, refusing a bit name given twice
        let mut bits: BTreeMap<String, usize> = BTreeMap::new();
        let mut claim = |name: String, line: usize| -> Result<String> {
            if let Some(first) = bits.insert(name.clone(), line) {
                bail!("{origin}:{line}: net {name} is declared twice (first at line {first})");
            }
            Ok(name)
        };
        let mut ports = Vec::new();
        for (declaration, direction) in &self.directions {
            match declaration.range {
                None => ports.push(Port {
                    name: claim(declaration.name.clone(), declaration.line)?,
                    direction: *direction,
                    line: declaration.line,
                    bus: None,
                }),
                Some(range) => {
                    for index in indexes(range) {
                        ports.push(Port {
                            name: claim(bit_name(&declaration.name, index), declaration.line)?,
                            direction: *direction,
                            line: declaration.line,
                            bus: Some(BusBit { bus: declaration.name.clone(), index }),
                        });
                    }
                }
            }
        }
        let mut wire_bits = Vec::new();
        for wire in wires {
            match wire.range {
                None => wire_bits.push(claim(wire.name.clone(), wire.line)?),
                Some(range) => {
                    for index in indexes(range) {
                        wire_bits.push(claim(bit_name(&wire.name, index), wire.line)?);
                    }
                }
            }
        }

        let nets = Nets { ranges: &ranges, origin };

        // Resolve instances
        let mut instance_lines: BTreeMap<&str, usize> = BTreeMap::new();
        let mut instances = Vec::new();
        for raw in &self.instances {
            if let Some(first) = instance_lines.insert(&raw.name, raw.line) {
                bail!("{origin}:{}: instance {} is given twice (first at line {first})", raw.line, raw.name);
            }
            let mut connections: Vec<(String, Connection)> = Vec::new();
            let mut pin_lines: BTreeMap<&str, usize> = BTreeMap::new();
            for (pin, term, line) in &raw.connections {
                if let Some(first) = pin_lines.insert(pin, *line) {
                    bail!(
                        "{origin}:{line}: pin {pin} of instance {} is connected twice (first at line {first})",
                        raw.name
                    );
                }
                let connection = match term {
                    None => Connection::Open,
                    Some(term) => {
                        let mut resolved = nets.bits(term)?;
                        if resolved.len() != 1 {
                            bail!(
                                "{origin}:{line}: pin {pin} of instance {} is given {} bits; a pin takes one",
                                raw.name,
                                resolved.len()
                            );
                        }
                        resolved.remove(0)
                    }
                };
                connections.push((pin.clone(), connection));
            }
            instances.push(Instance { name: raw.name.clone(), cell: raw.cell.clone(), connections, line: raw.line });
        }

        // Resolve assigns bit by bit
        let mut assigns = Vec::new();
        for raw in &self.assigns {
            let targets = match &raw.target {
                Term::Constant { text, line } => bail!("{origin}:{line}: assign to constant {text}"),
                reference => nets.bits(reference)?,
            };
            let sources = nets.bits(&raw.source)?;
            if targets.len() != sources.len() {
                bail!(
                    "{origin}:{}: assign drives {} bits from {}; both sides must have the same width",
                    raw.line,
                    targets.len(),
                    sources.len()
                );
            }
            for (target, source) in targets.into_iter().zip(sources) {
                let Connection::Net(target) = target else { unreachable!("a reference resolves to nets") };
                assigns.push(Assign { target, source, line: raw.line });
            }
        }

        Ok(Netlist { module: self.name, origin: origin.to_string(), ports, wires: wire_bits, instances, assigns })
    }
}

/// Declared nets by name, for resolving references.
struct Nets<'a> {
    ranges: &'a BTreeMap<String, (Option<Range>, usize)>,
    origin: &'a str,
}

impl Nets<'_> {
    /// The bits a term stands for, from left to right.
    fn bits(&self, term: &Term) -> Result<Vec<Connection>> {
        let origin = self.origin;
        let (name, selection, line) = match term {
            Term::Constant { text, line } => return Ok(vec![Connection::Constant(constant(text, origin, *line)?)]),
            Term::Reference { name, selection, line } => (name, *selection, *line),
        };
        let Some((range, _)) = self.ranges.get(name) else {
            bail!("{origin}:{line}: net {name} is used but never declared");
        };
        let net = |index| Connection::Net(bit_name(name, index));
        match (selection, *range) {
            (Selection::Whole, None) => Ok(vec![Connection::Net(name.clone())]),
            (Selection::Whole, Some(range)) => Ok(indexes(range).into_iter().map(net).collect()),
            (_, None) => bail!("{origin}:{line}: {name} is a scalar net and has no bits to select"),
            (Selection::Bit(index), Some(range)) | (Selection::Part(index, _), Some(range))
                if !contains(range, index) =>
            {
                bail!("{origin}:{line}: bit {index} is outside {name}{}", format_range(Some(range)))
            }
            (Selection::Part(_, index), Some(range)) if !contains(range, index) => {
                bail!("{origin}:{line}: bit {index} is outside {name}{}", format_range(Some(range)))
            }
            (Selection::Bit(index), Some(_)) => Ok(vec![net(index)]),
            (Selection::Part(left, right), Some(_)) => Ok(indexes((left, right)).into_iter().map(net).collect()),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/verilog").join(name)
    }

    fn net(name: &str) -> Connection {
        Connection::Net(name.to_string())
    }

    fn read_case(name: &str) -> Netlist {
        let netlist = read_verilog(&case(name)).unwrap();
        eprintln!(
            "read {} with {} ports and {} instances",
            netlist.origin,
            netlist.ports.len(),
            netlist.instances.len()
        );
        netlist
    }

    /// Module bodies after `head` that must fail: what each shows, the body, the
    /// place and the words of the message.
    fn assert_refused(head: &str, cases: &[(&str, &str, &str, &str)]) {
        for (what, body, place, words) in cases {
            eprintln!("case: {what}");
            let message = refused(&format!("{head}{body}endmodule\n"));
            assert!(message.starts_with(place) && message.contains(words), "{what}: {message}");
        }
    }

    /// The message of a netlist that must fail.
    fn refused(text: &str) -> String {
        let error = parse_verilog(text, "bad.v").expect_err("the netlist must be refused");
        let message = format!("{error:#}");
        eprintln!("refused: {message}");
        message
    }

    #[test]
    fn hand_written_netlist() {
        let netlist = read_case("hand.v");
        assert_eq!(netlist.module, "hand");
        assert!(netlist.origin.ends_with("tests/cases/verilog/hand.v"));

        // Ports bit by bit, a bus from its left index
        let ports: Vec<(&str, PortDirection, usize)> =
            netlist.ports.iter().map(|port| (port.name.as_str(), port.direction, port.line)).collect();
        assert_eq!(
            ports,
            [
                ("a[1]", PortDirection::Input, 4),
                ("a[0]", PortDirection::Input, 4),
                ("sel", PortDirection::Input, 5),
                ("y", PortDirection::Output, 6),
                ("out/inv", PortDirection::Output, 7),
                ("mirror[0]", PortDirection::Output, 8),
                ("mirror[1]", PortDirection::Output, 8),
            ]
        );
        assert_eq!(netlist.ports[0].bus, Some(BusBit { bus: "a".to_string(), index: 1 }));
        assert_eq!(netlist.ports[2].bus, None);
        assert_eq!(netlist.wires, ["n/1", "spare[2]", "spare[1]", "spare[0]"]);

        // Instances with the bit select, escaped net, constant and open pin
        let [u1, u2, u3, u4] = netlist.instances.as_slice() else { panic!("four instances") };
        assert_eq!((u1.name.as_str(), u1.cell.as_str(), u1.line), ("u1", "NAND2xp33_ASAP7_75t_R", 13));
        assert_eq!(
            u1.connections,
            [("A".to_string(), net("a[1]")), ("B".to_string(), net("sel")), ("Y".to_string(), net("n/1"))]
        );
        assert_eq!(u2.connections[1], ("Y".to_string(), net("out/inv")));
        assert_eq!(u3.connections[1], ("B".to_string(), Connection::Constant(true)));
        assert_eq!(u3.connections[2], ("Y".to_string(), net("spare[2]")));
        assert_eq!(u4.connections[1], ("Y".to_string(), Connection::Open));
        assert_eq!(u4.line, 17);

        // Assigns, the bus one bit by bit in declared order
        let assigns: Vec<(&str, &Connection, usize)> =
            netlist.assigns.iter().map(|assign| (assign.target.as_str(), &assign.source, assign.line)).collect();
        assert_eq!(
            assigns,
            [("y", &net("spare[2]"), 18), ("mirror[0]", &net("a[1]"), 19), ("mirror[1]", &net("a[0]"), 19)]
        );
    }

    #[test]
    fn yosys_netlist() {
        let netlist = read_case("adder_yosys.v");
        assert_eq!(netlist.module, "top");
        let names: Vec<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(
            names,
            ["a[1]", "a[0]", "b[1]", "b[0]", "cin", "sum[1]", "sum[0]", "cout", "copy[1]", "copy[0]", "low"]
        );
        assert_eq!(netlist.wires, ["_00_", "_01_", "_02_", "_03_", "_04_", "_05_", "_06_"]);
        assert_eq!(netlist.instances.len(), 10);
        let first = &netlist.instances[0];
        assert_eq!((first.name.as_str(), first.cell.as_str()), ("_07_", "$_NAND_"));
        assert_eq!(
            first.connections,
            [("A".to_string(), net("a[1]")), ("B".to_string(), net("b[1]")), ("Y".to_string(), net("_06_"))]
        );
        let last = netlist.instances.last().unwrap();
        assert_eq!((last.name.as_str(), last.cell.as_str()), ("_16_", "$_XOR_"));
        assert_eq!(last.connections[2], ("Y".to_string(), net("sum[0]")));
        let assigns: Vec<(&str, &Connection)> =
            netlist.assigns.iter().map(|assign| (assign.target.as_str(), &assign.source)).collect();
        assert_eq!(
            assigns,
            [("low", &Connection::Constant(false)), ("copy[1]", &net("b[1]")), ("copy[0]", &net("b[0]"))]
        );
    }

    #[test]
    fn ansi_header_and_constants() {
        let text = "module m (input [1:0] a, b, input wire c, output y, output [0:0] z);\n\
                    g u1 (.A(b[0]), .B(1'h1), .C(1'b0), .D(1'h0), .E(a[1:1]), .Y(y));\n\
                    g u2 (.A(z), .Y(z[0]));\nendmodule\n";
        let netlist = parse_verilog(text, "ansi.v").unwrap();
        let names: Vec<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(names, ["a[1]", "a[0]", "b[1]", "b[0]", "c", "y", "z[0]"]);
        let pins: Vec<&Connection> =
            netlist.instances[0].connections.iter().map(|(_, connection)| connection).collect();
        assert_eq!(
            pins,
            [
                &net("b[0]"),
                &Connection::Constant(true),
                &Connection::Constant(false),
                &Connection::Constant(false),
                &net("a[1]"),
                &net("y")
            ]
        );
        // A one-bit bus connects by its name
        assert_eq!(netlist.instances[1].connections[0].1, net("z[0]"));
    }

    #[test]
    fn missing_file_fails() {
        let error = read_verilog(Path::new("/nonexistent/nokit/top.v")).unwrap_err();
        assert!(format!("{error:#}").contains("/nonexistent/nokit/top.v"), "{error:#}");
    }

    #[test]
    fn unsupported_constructs_fail() {
        let head = "module m (a, y);\ninput a;\noutput y;\n";
        let cases = [
            ("expression", "assign y = a & a;\n", "bad.v:4:", "expressions in assign"),
            ("expression on a pin", "g u1 (.A(~a), .Y(y));\n", "bad.v:4:", "on pin A"),
            ("concatenation", "assign y = {a};\n", "bad.v:4:", "concatenation"),
            ("positional connections", "g u1 (a, y);\n", "bad.v:4:", "positional connection"),
            ("wide part select on a pin", "wire [3:0] w;\ng u1 (.A(w[2:1]), .Y(y));\n", "bad.v:5:", "given 2 bits"),
            ("whole bus on a pin", "wire [3:0] w;\ng u1 (.A(w), .Y(y));\n", "bad.v:5:", "given 4 bits"),
            ("always", "always @(a) y = a;\n", "bad.v:4:", "'always' is not supported"),
            ("generate", "generate\nendgenerate\n", "bad.v:4:", "'generate' is not supported"),
            ("reg", "reg r;\n", "bad.v:4:", "'reg' is not supported"),
            ("parameters on an instance", "g #(.W(2)) u1 (.A(a), .Y(y));\n", "bad.v:4:", "parameters"),
            ("wide constant", "g u1 (.A(2'b01), .Y(y));\n", "bad.v:4:", "not one bit wide"),
            ("x constant", "g u1 (.A(1'bx), .Y(y));\n", "bad.v:4:", "x and z"),
            ("unsized number", "g u1 (.A(0), .Y(y));\n", "bad.v:4:", "unsized number"),
            ("assign width", "wire [1:0] w;\nassign w = a;\n", "bad.v:5:", "same width"),
            (
                "several instances in a statement",
                "g u1 (.A(a), .Y(y)), u2 (.A(a), .Y(y));\n",
                "bad.v:4:",
                "several instances",
            ),
            ("compiler directive", "`define X 1\n", "bad.v:4:", "compiler directives"),
        ];
        assert_refused(head, &cases);

        // A second module after the first
        let message = refused(&format!("{head}endmodule\n\nmodule n;\nendmodule\n"));
        assert!(message.starts_with("bad.v:6:") && message.contains("second module"), "{message}");

        // Attributes and comments are skipped, an unclosed comment is not
        let message = refused(&format!("{head}(* keep *) // note\n/* open\n\nendmodule\n"));
        assert!(message.starts_with("bad.v:5:") && message.contains("never closed"), "{message}");

        // Text ending inside the module
        let message = refused(head);
        assert!(message.starts_with("bad.v:3:") && message.contains("no endmodule"), "{message}");
        let message = refused("");
        assert!(message.starts_with("bad.v:1:") && message.contains("no module"), "{message}");
    }

    #[test]
    fn read_time_checks_fail() {
        let head = "module m (a, y);\ninput [1:0] a;\noutput y;\nwire w;\n";
        let cases = [
            (
                "pin connected twice",
                "g u1 (.A(a[0]),\n .A(w), .Y(y));\n",
                "bad.v:6:",
                "pin A of instance u1 is connected twice (first at line 5)",
            ),
            ("net never declared", "g u1 (.A(a[0]), .Y(n));\n", "bad.v:5:", "net n is used but never declared"),
            ("assign of an undeclared net", "assign y = n;\n", "bad.v:5:", "net n is used but never declared"),
            (
                "instance given twice",
                "g u1 (.A(a[0]), .Y(w));\ng u1 (.A(w), .Y(y));\n",
                "bad.v:6:",
                "instance u1 is given twice (first at line 5)",
            ),
            ("bit above the range", "g u1 (.A(a[2]), .Y(y));\n", "bad.v:5:", "bit 2 is outside a[1:0]"),
            ("bit below the range", "wire [3:2] v;\ng u1 (.A(v[1]), .Y(y));\n", "bad.v:6:", "bit 1 is outside v[3:2]"),
            ("part select past the range", "assign y = a[3:3];\n", "bad.v:5:", "bit 3 is outside a[1:0]"),
            ("bit select of a scalar", "g u1 (.A(w[0]), .Y(y));\n", "bad.v:5:", "w is a scalar net"),
            ("wire declared twice", "wire w;\n", "bad.v:5:", "wire w is declared twice (first at line 4)"),
            ("wire narrower than its port", "wire a;\n", "bad.v:5:", "wire a is scalar but port a at line 2 is [1:0]"),
            ("direction without a header entry", "input b;\n", "bad.v:5:", "input b is not in the module's port list"),
        ];
        assert_refused(head, &cases);

        // A header port with no direction
        let message = refused("module m (a,\n y);\ninput a;\nendmodule\n");
        assert!(
            message.starts_with("bad.v:2:") && message.contains("port y has no input, output or inout"),
            "{message}"
        );
        // An escaped name that repeats a bus bit
        let message = refused("module m (a);\ninput [1:0] a;\nwire \\a[1] ;\nendmodule\n");
        assert!(message.starts_with("bad.v:3:") && message.contains("net a[1] is declared twice"), "{message}");
    }
}
