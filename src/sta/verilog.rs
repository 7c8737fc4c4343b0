// Structural Verilog reader
//
// Reads structural Verilog of cell instances, as Yosys writes it or as written
// by hand: one module, or several that the top instantiates, flattened into
// one netlist. Every bus is bit-blasted, and every name is printed the way
// Verilog writes it, so that no two nets share a name:
//
// | what                          | printed name          |
// |-------------------------------|-----------------------|
// | bit 3 of bus `a`              | `a[3]`                |
// | the escaped scalar `\a[3] `   | `\a[3] `              |
// | bit 0 of escaped bus `\b/c `  | `\b/c [0]`            |
// | `\abc `, the same as `abc`    | `abc`                 |
// | instance `g1` in instance `u1`| `u1/g1`               |
// | a pin of a flattened instance | `u1/\g[2] /A`         |
//
// `opensta_name` gives OpenSTA 3.1.0's name of a printed name.

use std::collections::{BTreeMap, HashMap, HashSet};
use std::path::Path;
use std::rc::Rc;

use anyhow::{Context, Result, anyhow, bail};

use crate::liberty::library::Library;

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
    /// The bus's printed name.
    pub bus: String,
    pub index: i64,
}

/// One port bit of the top module.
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

/// One cell instance with its connections by pin name, in file order.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    /// The printed path from the top, such as `u1/g3`.
    pub name: String,
    pub cell: String,
    pub connections: Vec<(String, Connection)>,
    pub line: usize,
}

/// One bit of an `assign`, or the join of a submodule's port to the net that
/// its instance connects.
#[derive(Debug, Clone, PartialEq)]
pub struct Assign {
    pub target: String,
    pub source: Connection,
    pub line: usize,
}

/// A bit-blasted structural netlist, flattened below its top module.
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    /// The top module.
    pub module: String,
    pub origin: String,
    /// Port bits of the top in declaration order, a bus from its left index to its right.
    pub ports: Vec<Port>,
    /// Declared nets that are not top ports, bit by bit: the top's wires, then
    /// each submodule instance's ports and wires under its path.
    pub wires: Vec<String>,
    /// Cell instances; a submodule instance gives way to the cells it holds.
    pub instances: Vec<Instance>,
    pub assigns: Vec<Assign>,
}

impl Netlist {
    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|port| port.name == name)
    }
}

/// One pin of a cell in the order that positional connections take them.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct CellPin {
    pub name: String,
    /// A power or ground pin (Liberty `pg_pin`); its connection is left out of
    /// the netlist, as OpenSTA does not time it.
    pub power: bool,
}

/// Gives a cell's pins in positional order, or `None` where the order is not known.
pub type PinOrder<'a> = &'a dyn Fn(&str) -> Option<Vec<CellPin>>;

/// The pins of each cell of a Liberty file in the order that OpenSTA 3.1.0
/// takes positional connections: `pin` and `pg_pin` groups as the file gives
/// them. A cell with a bus or bundle, which a positional connection takes
/// whole, is left out.
pub fn liberty_pin_orders(library: &Library) -> BTreeMap<String, Vec<CellPin>> {
    let mut orders = BTreeMap::new();
    'cells: for cell in library.tree.groups_of("cell") {
        let [name] = cell.arguments.as_slice() else { continue };
        let mut pins = Vec::new();
        for group in &cell.groups {
            let power = match group.kind.as_str() {
                "pin" => false,
                "pg_pin" => true,
                "bus" | "bundle" => continue 'cells,
                _ => continue,
            };
            pins.extend(group.arguments.iter().map(|pin| CellPin { name: pin.clone(), power }));
        }
        orders.insert(name.clone(), pins);
    }
    orders
}

/// Reads a netlist file with its top found and no pin order for positional connections.
pub fn read_verilog(path: &Path) -> Result<Netlist> {
    read_verilog_with(path, None, &|_| None)
}

/// Reads a netlist file: `top` names the top module (else it is the one module
/// that no other instantiates), and `pin_order` gives the pins of a cell that
/// an instance connects by position.
pub fn read_verilog_with(path: &Path, top: Option<&str>, pin_order: PinOrder) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read Verilog file {}", path.display()))?;
    parse_verilog_with(&text, &path.display().to_string(), top, pin_order)
}

/// The cells that a netlist file's modules instantiate, each once in name
/// order, other modules left out; read before the cells' pin orders are known.
pub fn cell_names(path: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read Verilog file {}", path.display()))?;
    let origin = path.display().to_string();
    let tokens = tokenize(&text, &origin)?;
    let mut parser = Parser { tokens, position: 0, origin: &origin, end_line: text.lines().count().max(1) };
    let modules = parser.modules()?;
    let defined: Vec<&str> = modules.iter().map(|module| module.name).collect();
    let mut cells: Vec<String> = modules
        .iter()
        .flat_map(|module| module.instances.iter())
        .filter(|instance| !defined.contains(&instance.cell))
        .map(|instance| instance.cell.to_string())
        .collect();
    cells.sort();
    cells.dedup();
    Ok(cells)
}

/// Parses netlist text with its top found; `origin` names the file in messages.
pub fn parse_verilog(text: &str, origin: &str) -> Result<Netlist> {
    parse_verilog_with(text, origin, None, &|_| None)
}

/// Parses netlist text as `read_verilog_with` reads a file.
pub fn parse_verilog_with(text: &str, origin: &str, top: Option<&str>, pin_order: PinOrder) -> Result<Netlist> {
    let tokens = tokenize(text, origin)?;
    let mut parser = Parser { tokens, position: 0, origin, end_line: text.lines().count().max(1) };
    let modules = parser.modules()?;
    // Free the tokens before the netlist grows; the modules borrow the text only
    drop(parser);

    // Resolve every module, refusing a name given twice
    let mut resolved: Vec<Resolved> = Vec::new();
    for module in modules {
        if let Some(first) = resolved.iter().find(|other| other.name == module.name) {
            bail!("{origin}:{}: module {} is defined twice (first at line {})", module.line, module.name, first.line);
        }
        resolved.push(module.resolve(origin)?);
    }

    // Flatten below the top
    let top = find_top(&resolved, top, origin)?;
    let mut flattener = Flattener {
        origin,
        modules: resolved.iter().map(|module| (module.name.as_str(), module)).collect(),
        pin_order,
        orders: HashMap::new(),
        path: vec![top.name.as_str()],
        wires: Vec::new(),
        instances: Vec::new(),
        assigns: Vec::new(),
    };
    flattener.place(top, "")?;
    Ok(Netlist {
        module: top.name.clone(),
        origin: origin.to_string(),
        ports: top.ports.clone(),
        wires: flattener.wires,
        instances: flattener.instances,
        assigns: flattener.assigns,
    })
}

/// OpenSTA 3.1.0's full name of a printed port, net, instance or pin name:
/// each escaped part loses its backslash and closing space and has a
/// backslash in it doubled. Bus bits and escaped names can then meet: `a[0]`
/// and `\a[0] ` are both `a[0]` to OpenSTA.
pub fn opensta_name(name: &str) -> String {
    let mut full = String::with_capacity(name.len());
    let mut escaped = false;
    for character in name.chars() {
        match (escaped, character) {
            (false, '\\') => escaped = true,
            (true, ' ') => escaped = false,
            (true, '\\') => full.push_str("\\\\"),
            (_, other) => full.push(other),
        }
    }
    full
}

/// The printed name of an identifier: bare where Verilog allows it bare,
/// else escaped with a backslash and a closing space.
fn printed(identifier: &str) -> String {
    Printed(identifier).to_string()
}

/// An identifier that prints as `printed` gives it, for messages built only when needed.
struct Printed<'a>(&'a str);

impl std::fmt::Display for Printed<'_> {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let identifier = self.0;
        let mut characters = identifier.chars();
        let simple = characters.next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
            && characters.all(|next| next.is_ascii_alphanumeric() || next == '_' || next == '$');
        if simple && !is_keyword(identifier) { formatter.write_str(identifier) } else { write!(formatter, "\\{identifier} ") }
    }
}

// Lexer

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind<'a> {
    /// A simple identifier or a keyword.
    Word(&'a str),
    /// An escaped identifier without its backslash and trailing white space.
    Escaped(&'a str),
    /// An unsized decimal number.
    Number(&'a str),
    /// A sized constant such as `1'b0`, as written.
    Sized(&'a str),
    Symbol(char),
}

/// A token, borrowing its text from the file.
#[derive(Debug, Clone, Copy)]
struct Token<'a> {
    kind: Kind<'a>,
    line: usize,
}

fn describe(kind: &Kind) -> String {
    match kind {
        Kind::Word(text) | Kind::Number(text) | Kind::Sized(text) => format!("'{text}'"),
        Kind::Escaped(text) => format!("'\\{text} '"),
        Kind::Symbol(symbol) => format!("'{symbol}'"),
    }
}

fn tokenize<'a>(text: &'a str, origin: &str) -> Result<Vec<Token<'a>>> {
    let text = text.strip_prefix('\u{feff}').unwrap_or(text);
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut at = 0;
    // Read the character at a byte offset, and step past it
    let peek = |at: usize| text.get(at..).and_then(|rest| rest.chars().next());
    let after = |at: usize| at + peek(at).map_or(1, char::len_utf8);
    while let Some(character) = peek(at) {
        // Skip white space
        if character.is_whitespace() {
            if character == '\n' {
                line += 1;
            }
            at = after(at);
            continue;
        }
        // Skip comments and attributes
        let closing = match (character, peek(after(at))) {
            ('/', Some('/')) => {
                while peek(at).is_some_and(|next| next != '\n') {
                    at = after(at);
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
                match (peek(at), peek(after(at))) {
                    (None, _) => bail!("{origin}:{start}: {what} is never closed"),
                    (Some('*'), Some(next)) if next == last => {
                        at += 2;
                        break;
                    }
                    (Some('\n'), _) => line += 1,
                    // Step over a string in an attribute, which may hold '*)'
                    (Some('"'), _) if last == ')' => {
                        at += 1;
                        while let Some(next) = peek(at).filter(|next| *next != '"') {
                            match next {
                                '\n' => line += 1,
                                '\\' => at = after(at),
                                _ => {}
                            }
                            at = after(at);
                        }
                        if peek(at).is_none() {
                            bail!("{origin}:{start}: {what} is never closed");
                        }
                    }
                    _ => {}
                }
                at = after(at);
            }
            continue;
        }
        let start = at;
        let kind = if character == '\\' {
            // Read an escaped identifier up to white space
            at += 1;
            while peek(at).is_some_and(|next| !next.is_whitespace()) {
                at = after(at);
            }
            if at == start + 1 {
                bail!("{origin}:{line}: a backslash must begin an escaped identifier");
            }
            Kind::Escaped(&text[start + 1..at])
        } else if character.is_ascii_alphabetic() || character == '_' {
            // Read a simple identifier
            while peek(at).is_some_and(|next| next.is_ascii_alphanumeric() || next == '_' || next == '$') {
                at += 1;
            }
            Kind::Word(&text[start..at])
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
                Kind::Sized(&text[start..at])
            } else {
                Kind::Number(&text[start..at])
            }
        } else {
            at = after(at);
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
    // Keywords hold lower-case letters and digits only; the list is sorted, which a test holds
    text.bytes().all(|byte| byte.is_ascii_lowercase() || byte.is_ascii_digit()) && KEYWORDS.binary_search(&text).is_ok()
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
enum Term<'a> {
    Reference { name: &'a str, selection: Selection, line: usize },
    Constant { text: &'a str, line: usize },
}

struct Declaration<'a> {
    name: &'a str,
    range: Option<Range>,
    line: usize,
}

struct RawInstance<'a> {
    cell: &'a str,
    name: &'a str,
    line: usize,
    connections: RawConnections<'a>,
}

/// An instance's connections as written.
enum RawConnections<'a> {
    /// Pin, what it connects (`None` when open) and the line of the pin.
    Named(Vec<(&'a str, Option<Term<'a>>, usize)>),
    Positional(Vec<Term<'a>>),
}

struct RawAssign<'a> {
    target: Term<'a>,
    source: Term<'a>,
    line: usize,
}

/// A module as written, its names borrowed from the file.
struct Module<'a> {
    name: &'a str,
    line: usize,
    /// Port names of a non-ANSI header, with their lines.
    header: Option<Vec<(&'a str, usize)>>,
    directions: Vec<(Declaration<'a>, PortDirection)>,
    wires: Vec<Declaration<'a>>,
    instances: Vec<RawInstance<'a>>,
    assigns: Vec<RawAssign<'a>>,
}

struct Parser<'a> {
    tokens: Vec<Token<'a>>,
    position: usize,
    origin: &'a str,
    end_line: usize,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<Token<'a>> {
        self.tokens.get(self.position).copied()
    }

    fn peek_kind(&self) -> Option<Kind<'a>> {
        self.peek().map(|token| token.kind)
    }

    fn line(&self) -> usize {
        self.peek().map_or(self.end_line, |token| token.line)
    }

    fn fail<T>(&self, line: usize, message: impl std::fmt::Display) -> Result<T> {
        bail!("{}:{line}: {message}", self.origin)
    }

    fn next(&mut self, expected: impl std::fmt::Display) -> Result<Token<'a>> {
        match self.peek() {
            Some(token) => {
                self.position += 1;
                Ok(token)
            }
            None => self.fail(self.end_line, format!("file ends where {expected} should follow")),
        }
    }

    fn is_symbol(&self, symbol: char) -> bool {
        self.peek_kind() == Some(Kind::Symbol(symbol))
    }

    fn is_word(&self, word: &str) -> bool {
        matches!(self.peek_kind(), Some(Kind::Word(text)) if text == word)
    }

    fn symbol(&mut self, symbol: char, context: impl std::fmt::Display) -> Result<usize> {
        let token = self.next(format_args!("'{symbol}'"))?;
        if token.kind != Kind::Symbol(symbol) {
            return self.fail(token.line, format!("expected '{symbol}' {context}, found {}", describe(&token.kind)));
        }
        Ok(token.line)
    }

    /// An identifier, simple or escaped, that is not a keyword.
    fn identifier(&mut self, what: impl std::fmt::Display) -> Result<(&'a str, usize)> {
        let token = self.next(&what)?;
        match token.kind {
            Kind::Word(text) if !is_keyword(text) => Ok((text, token.line)),
            Kind::Escaped(text) => Ok((text, token.line)),
            other => self.fail(token.line, format!("expected {what}, found {}", describe(&other))),
        }
    }

    fn number(&mut self, context: &str) -> Result<i64> {
        let token = self.next("a number")?;
        match token.kind {
            Kind::Number(text) => match text.replace('_', "").parse::<i64>() {
                Ok(value) => Ok(value),
                Err(_) => self.fail(token.line, format!("{text} is too large for {context}")),
            },
            other => self.fail(token.line, format!("expected a number in {context}, found {}", describe(&other))),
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
            Some(Kind::Word(text)) => match text {
                "input" => Some(PortDirection::Input),
                "output" => Some(PortDirection::Output),
                "inout" => Some(PortDirection::Inout),
                _ => None,
            },
            _ => None,
        }
    }

    /// Every module of the file.
    fn modules(&mut self) -> Result<Vec<Module<'a>>> {
        if self.peek().is_none() {
            return self.fail(self.end_line, "no module in the file");
        }
        let mut modules = Vec::new();
        while self.peek().is_some() {
            if !self.is_word("module") {
                return self.unsupported(if modules.is_empty() { "before the module" } else { "after endmodule" });
            }
            modules.push(self.module()?);
        }
        Ok(modules)
    }

    fn module(&mut self) -> Result<Module<'a>> {
        // Open the module
        let line = self.line();
        self.position += 1;
        let (name, _) = self.identifier("a module name")?;
        if self.is_symbol('#') {
            return self.fail(self.line(), "module parameters are not supported");
        }
        let mut module = Module {
            name,
            line,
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
            match self.peek_kind() {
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
                Some(Kind::Word(word)) if is_keyword(word) => {
                    return self.fail(line, format!("'{word}' is not supported in a structural netlist"));
                }
                Some(Kind::Word(_)) | Some(Kind::Escaped(_)) => module.instances.push(self.instance()?),
                Some(_) => return self.unsupported("in the module body"),
            }
        }

        Ok(module)
    }

    fn unsupported<T>(&self, place: &str) -> Result<T> {
        let kind = self.peek_kind().map_or("the end of the file".to_string(), |kind| describe(&kind));
        match self.peek_kind() {
            Some(Kind::Symbol('`')) => self.fail(self.line(), "compiler directives are not supported"),
            _ => self.fail(self.line(), format!("unexpected {kind} {place}")),
        }
    }

    /// The port list after `module NAME (`, up to and including `)`.
    fn header(&mut self, module: &mut Module<'a>) -> Result<()> {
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
    fn declarations(&mut self, port: bool) -> Result<Vec<Declaration<'a>>> {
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
    fn term(&mut self, context: impl std::fmt::Display) -> Result<Term<'a>> {
        let token = self.next("a net or a constant")?;
        let line = token.line;
        match token.kind {
            Kind::Word(word) if is_keyword(word) => {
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

    fn assign(&mut self, line: usize) -> Result<RawAssign<'a>> {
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

    /// `CELL NAME ( .PIN(net), ... );` or `CELL NAME ( net, ... );`
    fn instance(&mut self) -> Result<RawInstance<'a>> {
        let (cell, line) = self.identifier("a cell name")?;
        if self.is_symbol('#') {
            return self.fail(self.line(), format!("parameters on instance of {cell} are not supported"));
        }
        let (name, _) = self.identifier(format_args!("an instance name after cell {cell}"))?;
        if self.is_symbol('[') {
            return self.fail(self.line(), format!("instance array {} is not supported", printed(name)));
        }
        self.symbol('(', format_args!("after instance name {}", Printed(name)))?;
        let connections = if self.is_symbol(')') {
            self.position += 1;
            RawConnections::Named(Vec::new())
        } else if self.is_symbol('.') {
            RawConnections::Named(self.named_connections(name)?)
        } else {
            RawConnections::Positional(self.positional_connections(name)?)
        };
        let token = self.next("';'")?;
        match token.kind {
            Kind::Symbol(';') => Ok(RawInstance { cell, name, line, connections }),
            Kind::Symbol(',') => self.fail(token.line, "several instances in one statement are not supported"),
            other => self.fail(
                token.line,
                format!("expected ';' after instance {}, found {}", printed(name), describe(&other)),
            ),
        }
    }

    /// `.PIN(net), ... )` up to and including the closing parenthesis.
    fn named_connections(&mut self, name: &str) -> Result<Vec<(&'a str, Option<Term<'a>>, usize)>> {
        let name = Printed(name);
        let mut connections = Vec::new();
        loop {
            if !self.is_symbol('.') {
                return self.fail(self.line(), format!("positional connection after named ones in instance {name}"));
            }
            self.position += 1;
            let (pin, pin_line) = self.identifier("a pin name")?;
            self.symbol('(', format_args!("after pin {pin}"))?;
            let term = if self.is_symbol(')') { None } else { Some(self.term(format_args!("on pin {pin}"))?) };
            let token = self.next("')'")?;
            if token.kind != Kind::Symbol(')') {
                return self.fail(
                    token.line,
                    format!(
                        "expression on pin {pin} of {name} is not supported (only a net, a bit select or a constant)"
                    ),
                );
            }
            connections.push((pin, term, pin_line));
            let token = self.next("',' or ')'")?;
            match token.kind {
                Kind::Symbol(',') => continue,
                Kind::Symbol(')') => return Ok(connections),
                other => {
                    return self
                        .fail(token.line, format!("expected ',' or ')' after pin {pin}, found {}", describe(&other)));
                }
            }
        }
    }

    /// `net, ... )` up to and including the closing parenthesis.
    fn positional_connections(&mut self, name: &str) -> Result<Vec<Term<'a>>> {
        let name = Printed(name);
        let mut connections = Vec::new();
        loop {
            if self.is_symbol('.') {
                return self.fail(self.line(), format!("named connection after positional ones in instance {name}"));
            }
            if self.is_symbol(',') || self.is_symbol(')') {
                return self.fail(
                    self.line(),
                    format!("empty positional connection in instance {name}; leave a pin open by name"),
                );
            }
            let position = connections.len() + 1;
            connections.push(self.term(format_args!("in positional connection {position} of {name}"))?);
            let token = self.next("',' or ')'")?;
            match token.kind {
                Kind::Symbol(',') => continue,
                Kind::Symbol(')') => return Ok(connections),
                _ => {
                    return self.fail(
                        token.line,
                        format!(
                            "expression in positional connection {position} of {name} is not supported \
                             (only a net, a bit select or a constant)"
                        ),
                    );
                }
            }
        }
    }
}

// Resolution

/// The printed name of one bit of a bus.
fn bit_name(name: &str, index: i64) -> String {
    format!("{}[{index}]", printed(name))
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

/// Printed names of a declaration's bits, from left to right.
fn bit_names(name: &str, range: Option<Range>) -> Vec<String> {
    match range {
        None => vec![printed(name)],
        Some(range) => indexes(range).into_iter().map(|index| bit_name(name, index)).collect(),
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

/// One port of a module in its header's order, which positional connections take.
struct HeaderPort {
    name: String,
    direction: PortDirection,
    /// Printed names of its bits, from left to right.
    bits: Vec<String>,
}

/// An instance with its connections resolved to bits of its module's nets.
struct LocalInstance {
    cell: String,
    /// The printed name in its module.
    name: String,
    line: usize,
    connections: LocalConnections,
}

/// Bits that each connection gives, from left to right.
enum LocalConnections {
    /// Pin, bits (`None` when open) and the line of the pin.
    Named(Vec<(String, Option<Vec<Connection>>, usize)>),
    /// Bits and the line of each connection.
    Positional(Vec<(Vec<Connection>, usize)>),
}

/// A module with its declarations checked and its names printed, before flattening.
struct Resolved {
    name: String,
    line: usize,
    header: Vec<HeaderPort>,
    /// Port bits in declaration order.
    ports: Vec<Port>,
    wires: Vec<String>,
    instances: Vec<LocalInstance>,
    assigns: Vec<Assign>,
}

impl Module<'_> {
    fn resolve(self, origin: &str) -> Result<Resolved> {
        // Check header names against direction declarations
        let mut ranges: HashMap<&str, (Option<Range>, usize)> = HashMap::new();
        let mut directions: BTreeMap<&str, usize> = BTreeMap::new();
        for (declaration, _) in &self.directions {
            if let Some(first) = directions.insert(declaration.name, declaration.line) {
                bail!(
                    "{origin}:{}: port {} is declared twice (first at line {first})",
                    declaration.line,
                    printed(declaration.name)
                );
            }
            ranges.insert(declaration.name, (declaration.range, declaration.line));
        }
        if let Some(header) = &self.header {
            for (name, line) in header {
                if !directions.contains_key(name) {
                    bail!("{origin}:{line}: port {} has no input, output or inout declaration", printed(name));
                }
            }
            for (declaration, direction) in &self.directions {
                if !header.iter().any(|(name, _)| *name == declaration.name) {
                    bail!(
                        "{origin}:{}: {} {} is not in the module's port list",
                        declaration.line,
                        direction.name(),
                        printed(declaration.name)
                    );
                }
            }
        }

        // Check wires, which may repeat a port with its range
        let mut wire_lines: HashMap<&str, usize> = HashMap::new();
        let mut wires = Vec::new();
        for wire in &self.wires {
            if let Some(first) = wire_lines.insert(wire.name, wire.line) {
                let name = Printed(wire.name);
                bail!("{origin}:{}: wire {name} is declared twice (first at line {first})", wire.line);
            }
            match ranges.get(wire.name) {
                Some((range, line)) if *range != wire.range => bail!(
                    "{origin}:{}: wire {name} is {} but port {name} at line {line} is {}",
                    wire.line,
                    format_range(wire.range),
                    format_range(*range),
                    name = Printed(wire.name)
                ),
                Some(_) => {}
                None => {
                    ranges.insert(wire.name, (wire.range, wire.line));
                    wires.extend(bit_names(wire.name, wire.range));
                }
            }
        }

        // Bit-blast ports in declaration order and in the header's
        let mut ports = Vec::new();
        for (declaration, direction) in &self.directions {
            let buses = match declaration.range {
                None => vec![None],
                Some(range) => indexes(range)
                    .into_iter()
                    .map(|index| Some(BusBit { bus: printed(&declaration.name), index }))
                    .collect(),
            };
            for (name, bus) in bit_names(&declaration.name, declaration.range).into_iter().zip(buses) {
                ports.push(Port { name, direction: *direction, line: declaration.line, bus });
            }
        }
        let order: Vec<&str> = match &self.header {
            Some(header) => header.iter().map(|(name, _)| *name).collect(),
            None => self.directions.iter().map(|(declaration, _)| declaration.name).collect(),
        };
        let header = order
            .into_iter()
            .map(|name| {
                let (declaration, direction) =
                    self.directions.iter().find(|(declaration, _)| declaration.name == name).expect("checked above");
                HeaderPort { name: name.to_string(), direction: *direction, bits: bit_names(name, declaration.range) }
            })
            .collect();

        let nets = Nets { ranges: &ranges, origin };

        // Resolve instances
        let mut instance_lines: HashMap<&str, usize> = HashMap::new();
        let mut instances = Vec::new();
        for raw in &self.instances {
            let name = printed(raw.name);
            if let Some(first) = instance_lines.insert(raw.name, raw.line) {
                bail!("{origin}:{}: instance {name} is given twice (first at line {first})", raw.line);
            }
            let connections = match &raw.connections {
                RawConnections::Named(named) => {
                    let mut connections = Vec::new();
                    for (index, (pin, term, line)) in named.iter().enumerate() {
                        if let Some((_, _, first)) = named[..index].iter().find(|(other, _, _)| other == pin) {
                            bail!(
                                "{origin}:{line}: pin {pin} of instance {name} is connected twice (first at line {first})"
                            );
                        }
                        let bits = term.as_ref().map(|term| nets.bits(term)).transpose()?;
                        connections.push((pin.to_string(), bits, *line));
                    }
                    LocalConnections::Named(connections)
                }
                RawConnections::Positional(terms) => LocalConnections::Positional(
                    terms.iter().map(|term| Ok((nets.bits(term)?, term.line()))).collect::<Result<_>>()?,
                ),
            };
            instances.push(LocalInstance { cell: raw.cell.to_string(), name, line: raw.line, connections });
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

        Ok(Resolved { name: self.name.to_string(), line: self.line, header, ports, wires, instances, assigns })
    }
}

impl Term<'_> {
    fn line(&self) -> usize {
        match self {
            Term::Reference { line, .. } | Term::Constant { line, .. } => *line,
        }
    }
}

/// Declared nets by name, for resolving references.
struct Nets<'a> {
    ranges: &'a HashMap<&'a str, (Option<Range>, usize)>,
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
        let shown = Printed(name);
        let Some((range, _)) = self.ranges.get(name) else {
            bail!("{origin}:{line}: net {shown} is used but never declared");
        };
        let net = |index| Connection::Net(bit_name(name, index));
        match (selection, *range) {
            (Selection::Whole, range) => Ok(bit_names(name, range).into_iter().map(Connection::Net).collect()),
            (_, None) => bail!("{origin}:{line}: {shown} is a scalar net and has no bits to select"),
            (Selection::Bit(index), Some(range)) | (Selection::Part(index, _), Some(range))
                if !contains(range, index) =>
            {
                bail!("{origin}:{line}: bit {index} is outside {shown}{}", format_range(Some(range)))
            }
            (Selection::Part(_, index), Some(range)) if !contains(range, index) => {
                bail!("{origin}:{line}: bit {index} is outside {shown}{}", format_range(Some(range)))
            }
            (Selection::Bit(index), Some(_)) => Ok(vec![net(index)]),
            (Selection::Part(left, right), Some(_)) => Ok(indexes((left, right)).into_iter().map(net).collect()),
        }
    }
}

/// The top module: the one named, else the one that no other instantiates.
fn find_top<'m>(modules: &'m [Resolved], top: Option<&str>, origin: &str) -> Result<&'m Resolved> {
    if let Some(name) = top {
        return modules.iter().find(|module| module.name == name).ok_or_else(|| {
            let names: Vec<&str> = modules.iter().map(|module| module.name.as_str()).collect();
            anyhow!("{origin}: no module {name} to take as the top (the file holds {})", names.join(", "))
        });
    }
    let instantiated: HashSet<&str> =
        modules.iter().flat_map(|module| module.instances.iter().map(|instance| instance.cell.as_str())).collect();
    let candidates: Vec<&Resolved> =
        modules.iter().filter(|module| !instantiated.contains(module.name.as_str())).collect();
    match candidates.as_slice() {
        [only] => Ok(only),
        [] => bail!(
            "{origin}:{}: every module is instantiated by another, so none is the top; name the top module",
            modules[0].line
        ),
        [.., last] => {
            let listed: Vec<String> =
                candidates.iter().map(|module| format!("{} (line {})", module.name, module.line)).collect();
            let (others, _) = listed.split_at(listed.len() - 1);
            bail!(
                "{origin}:{}: modules {} and {} are instantiated by no other module; name the top module",
                last.line,
                others.join(", "),
                listed[listed.len() - 1]
            )
        }
    }
}

/// Flattens the modules below the top into cell instances and assigns.
struct Flattener<'a> {
    origin: &'a str,
    modules: BTreeMap<&'a str, &'a Resolved>,
    pin_order: PinOrder<'a>,
    /// Pin orders asked for so far, by cell.
    orders: HashMap<String, Option<Rc<Vec<CellPin>>>>,
    /// Modules from the top down to the one being placed.
    path: Vec<&'a str>,
    wires: Vec<String>,
    instances: Vec<Instance>,
    assigns: Vec<Assign>,
}

impl<'a> Flattener<'a> {
    /// Places a module's nets, instances and assigns under `prefix`: empty
    /// for the top, else the instance's path with a closing '/'.
    fn place(&mut self, module: &'a Resolved, prefix: &str) -> Result<()> {
        // Declare the nets, a submodule's ports among them
        if !prefix.is_empty() {
            let bits = module.header.iter().flat_map(|port| &port.bits);
            self.wires.extend(bits.map(|bit| format!("{prefix}{bit}")));
        }
        self.wires.extend(module.wires.iter().map(|wire| format!("{prefix}{wire}")));

        // Place cells and submodules
        for instance in &module.instances {
            let name = format!("{prefix}{}", instance.name);
            match self.modules.get(instance.cell.as_str()).copied() {
                Some(child) => self.place_module(child, instance, &name, prefix)?,
                None => self.place_cell(instance, name, prefix)?,
            }
        }

        // Place assigns
        for assign in &module.assigns {
            self.assigns.push(Assign {
                target: format!("{prefix}{}", assign.target),
                source: global(&assign.source, prefix),
                line: assign.line,
            });
        }
        Ok(())
    }

    /// Places a cell instance with its connections by pin name.
    fn place_cell(&mut self, instance: &LocalInstance, name: String, prefix: &str) -> Result<()> {
        let origin = self.origin;
        let order = match self.orders.get(&instance.cell) {
            Some(order) => order.clone(),
            None => {
                let order = (self.pin_order)(&instance.cell).map(Rc::new);
                self.orders.insert(instance.cell.clone(), order.clone());
                order
            }
        };
        let one_bit = |pin: &str, bits: Option<&[Connection]>, line: usize| -> Result<Connection> {
            match bits {
                None => Ok(Connection::Open),
                Some([bit]) => Ok(global(bit, prefix)),
                Some(bits) => {
                    bail!("{origin}:{line}: pin {pin} of instance {name} is given {} bits; a pin takes one", bits.len())
                }
            }
        };
        let mut connections = Vec::new();
        match &instance.connections {
            LocalConnections::Named(named) => {
                for (pin, bits, line) in named {
                    connections.push((pin.clone(), one_bit(pin, bits.as_deref(), *line)?));
                }
            }
            LocalConnections::Positional(positional) => {
                // Take pins in the cell's order
                let Some(order) = &order else {
                    bail!(
                        "{origin}:{}: instance {name} makes positional connections to cell {}, whose pin order is \
                         not known here; connect its pins by name",
                        instance.line,
                        instance.cell
                    );
                };
                if positional.len() > order.len() {
                    let pins: Vec<&str> = order.iter().map(|pin| pin.name.as_str()).collect();
                    bail!(
                        "{origin}:{}: instance {name} makes {} positional connections, but cell {} has {} pins ({})",
                        instance.line,
                        positional.len(),
                        instance.cell,
                        pins.len(),
                        pins.join(", ")
                    );
                }
                for ((bits, line), pin) in positional.iter().zip(order.iter()) {
                    connections.push((pin.name.clone(), one_bit(&pin.name, Some(bits), *line)?));
                }
            }
        }

        // Leave out power pins, which OpenSTA does not time
        if let Some(order) = &order {
            connections.retain(|(pin, _)| !order.iter().any(|known| known.power && known.name == *pin));
        }
        self.instances.push(Instance { name, cell: instance.cell.clone(), connections, line: instance.line });
        Ok(())
    }

    /// Places a submodule instance: joins each connected port to the parent's
    /// bits, then places the submodule's contents under the instance's path.
    fn place_module(&mut self, child: &'a Resolved, instance: &LocalInstance, name: &str, prefix: &str) -> Result<()> {
        let origin = self.origin;
        if self.path.contains(&child.name.as_str()) {
            bail!(
                "{origin}:{}: module {} instantiates itself ({} -> {})",
                instance.line,
                child.name,
                self.path.join(" -> "),
                child.name
            );
        }

        // Pair the connections with the submodule's ports
        let mut given: Vec<(&HeaderPort, &Vec<Connection>, usize)> = Vec::new();
        match &instance.connections {
            LocalConnections::Named(named) => {
                for (pin, bits, line) in named {
                    let Some(port) = child.header.iter().find(|port| port.name == *pin) else {
                        bail!("{origin}:{line}: module {} has no port {} (instance {name})", child.name, printed(pin));
                    };
                    if let Some(bits) = bits {
                        given.push((port, bits, *line));
                    }
                }
            }
            LocalConnections::Positional(positional) => {
                if positional.len() > child.header.len() {
                    bail!(
                        "{origin}:{}: instance {name} makes {} positional connections, but module {} has {} ports",
                        instance.line,
                        positional.len(),
                        child.name,
                        child.header.len()
                    );
                }
                given.extend(child.header.iter().zip(positional).map(|(port, (bits, line))| (port, bits, *line)));
            }
        }

        // Join each port bit to the parent's net or constant
        let inner = format!("{name}/");
        for (port, bits, line) in given {
            let port_name = printed(&port.name);
            if bits.len() != port.bits.len() {
                let width = match port.bits.len() {
                    1 => "1 bit".to_string(),
                    count => format!("{count} bits"),
                };
                bail!(
                    "{origin}:{line}: port {port_name} of module {} has {width}, but instance {name} gives it {}",
                    child.name,
                    bits.len()
                );
            }
            for (bit, outer) in port.bits.iter().zip(bits) {
                let inside = format!("{inner}{bit}");
                let outer = global(outer, prefix);
                let assign = match (port.direction, outer) {
                    (PortDirection::Input, source) => Assign { target: inside, source, line },
                    (PortDirection::Output, Connection::Net(target)) => {
                        Assign { target, source: Connection::Net(inside), line }
                    }
                    (PortDirection::Output, Connection::Constant(value)) => bail!(
                        "{origin}:{line}: instance {name} ties output {port_name} of module {} to 1'b{}",
                        child.name,
                        u8::from(value)
                    ),
                    (PortDirection::Output, Connection::Open) => {
                        unreachable!("a connection's bits are nets or constants")
                    }
                    (PortDirection::Inout, _) => bail!(
                        "{origin}:{line}: inout port {port_name} of module {} is supported only on the top (instance {name})",
                        child.name
                    ),
                };
                self.assigns.push(assign);
            }
        }

        // Place the contents
        self.path.push(&child.name);
        self.place(child, &inner)?;
        self.path.pop();
        Ok(())
    }
}

/// A module's connection under the path `prefix`.
fn global(connection: &Connection, prefix: &str) -> Connection {
    match connection {
        Connection::Net(name) if prefix.is_empty() => Connection::Net(name.clone()),
        Connection::Net(name) => Connection::Net(format!("{prefix}{name}")),
        other => other.clone(),
    }
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeSet;
    use std::path::PathBuf;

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
        assert_refused_by(|body| refused(&format!("{head}{body}endmodule\n")), cases);
    }

    /// Cases that must fail, each turned into its message by `message`.
    fn assert_refused_by(message: impl Fn(&str) -> String, cases: &[(&str, &str, &str, &str)]) {
        for (what, body, place, words) in cases {
            eprintln!("case: {what}");
            let message = message(body);
            assert!(message.starts_with(place) && message.contains(words), "{what}: {message}");
        }
    }

    /// Checks that a message begins with its place and holds the words.
    fn assert_says(message: &str, place: &str, words: &str) {
        assert!(message.starts_with(place) && message.contains(words), "{message}");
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
                ("\\out/inv ", PortDirection::Output, 7),
                ("mirror[0]", PortDirection::Output, 8),
                ("mirror[1]", PortDirection::Output, 8),
            ]
        );
        assert_eq!(netlist.ports[0].bus, Some(BusBit { bus: "a".to_string(), index: 1 }));
        assert_eq!(netlist.ports[2].bus, None);
        assert_eq!(netlist.wires, ["\\n/1 ", "spare[2]", "spare[1]", "spare[0]"]);

        // Instances with the bit select, escaped net, constant and open pin
        let [u1, u2, u3, u4] = netlist.instances.as_slice() else { panic!("four instances") };
        assert_eq!((u1.name.as_str(), u1.cell.as_str(), u1.line), ("u1", "NAND2xp33_ASAP7_75t_R", 13));
        assert_eq!(
            u1.connections,
            [("A".to_string(), net("a[1]")), ("B".to_string(), net("sel")), ("Y".to_string(), net("\\n/1 "))]
        );
        assert_eq!(u2.connections[1], ("Y".to_string(), net("\\out/inv ")));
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
    fn keywords_are_sorted_for_the_search() {
        assert!(KEYWORDS.windows(2).all(|pair| pair[0] < pair[1]), "KEYWORDS must stay sorted");
        assert!(["always", "module", "xor"].iter().all(|word| is_keyword(word)));
        assert!(!["alway", "modules", "xz", "AND"].iter().any(|word| is_keyword(word)));
    }

    #[test]
    fn characters_beyond_ascii_read() {
        // Multibyte characters in a comment, an attribute string and an escaped
        // name; a no-break space ends an escaped name as a plain one does
        let text = "// délai\nmodule m (a, y);\n  (* note = \"µ *) \" *) input a;\n  output y;\n  \\inv→1\u{a0}\\g→2  (.A(a), .Y(y));\nendmodule\n";
        let netlist = parse_verilog(text, "utf8.v").unwrap();
        let instance = &netlist.instances[0];
        assert_eq!((instance.cell.as_str(), instance.name.as_str(), instance.line), ("inv→1", "\\g→2 ", 5));

        eprintln!("reading an unclosed comment after a multibyte character");
        let error = parse_verilog("module m; /* ünclosed\n", "open.v").unwrap_err().to_string();
        assert_eq!(error, "open.v:1: comment is never closed");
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
            (
                "positional connections without a pin order",
                "g u1 (a, y);\n",
                "bad.v:4:",
                "positional connections to cell g",
            ),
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

        // A second module after the first, which makes two tops
        let message = refused(&format!("{head}endmodule\n\nmodule n;\nendmodule\n"));
        assert_says(&message, "bad.v:6:", "modules m (line 1) and n (line 6)");

        // Attributes and comments are skipped, an unclosed comment is not
        let message = refused(&format!("{head}(* keep *) // note\n/* open\n\nendmodule\n"));
        assert_says(&message, "bad.v:5:", "never closed");

        // Text ending inside the module
        let message = refused(head);
        assert_says(&message, "bad.v:3:", "no endmodule");
        let message = refused("");
        assert_says(&message, "bad.v:1:", "no module");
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
        assert_says(&message, "bad.v:2:", "port y has no input, output or inout");
    }

    // Kit files and OpenSTA

    /// Kit Liberty files of the RVT TT corner, by the part of their names before the corner.
    fn kit_files(groups: &[&str]) -> Vec<PathBuf> {
        groups
            .iter()
            .map(|group| {
                let name = match *group {
                    "INVBUF" => "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz".to_string(),
                    "SEQ" => "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib".to_string(),
                    other => format!("asap7sc7p5t_{other}_RVT_TT_nldm_211120.lib.gz"),
                };
                crate::config::kit_file(&format!("$FLOW_HOME/platforms/asap7/lib/NLDM/{name}"), &[]).unwrap()
            })
            .collect()
    }

    /// Pin orders of Liberty files, gathered as the timer gathers them.
    fn pin_orders(files: &[PathBuf]) -> BTreeMap<String, Vec<CellPin>> {
        let mut orders = BTreeMap::new();
        for file in files {
            orders.extend(liberty_pin_orders(&Library::read(file).unwrap()));
        }
        orders
    }

    fn read_with_orders(path: &Path, orders: &BTreeMap<String, Vec<CellPin>>) -> Netlist {
        read_verilog_with(path, None, &|cell| orders.get(cell).cloned()).unwrap()
    }

    /// A netlist as OpenSTA 3.1.0 names and joins it: its ports, its leaf pins
    /// with the net each one touches (`None` when unconnected), and the leaf
    /// pins and ports of each net across the hierarchy. Flip-flops' internal
    /// pins (IQ, IQN) are left out, as Liberty declares no such pin.
    struct OpenstaView {
        ports: Vec<String>,
        pins: Vec<(String, Option<String>)>,
        nets: BTreeSet<Vec<String>>,
    }

    const VIEW_SCRIPT: &str = r#"
foreach file [split $::env(UCSLEW_LIBERTY) :] { read_liberty $file }
read_verilog $::env(UCSLEW_NETLIST)
link_design $::env(UCSLEW_TOP)
foreach port [get_ports *] { puts "port\t[get_full_name $port]" }
# Leave out the internal pins that OpenSTA makes of a flip-flop's state
# variables; an unconnected pin's net prints as NULL
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin is_hierarchical] || [get_property $pin direction] == "internal"} { continue }
  set net [get_nets -quiet -of_objects $pin]
  if {$net == "NULL"} {
    puts "pin\t[get_full_name $pin]"
  } else {
    puts "pin\t[get_full_name $pin]\t[get_full_name $net]"
  }
}
# report_net lists a net's leaf pins and ports through the hierarchy
foreach net [get_nets -hierarchical *] {
  sta::redirect_string_begin
  report_net [get_full_name $net]
  set report [sta::redirect_string_end]
  set names {}
  set listing 0
  foreach line [split $report "\n"] {
    if {$line == "Driver pins" || $line == "Load pins"} { set listing 1; continue }
    if {$line == "" || $line == "Hierarchical pins"} { set listing 0; continue }
    if {$listing} { lappend names [lindex [split [string trim $line] " "] 0] }
  }
  puts "net\t[join $names \t]"
}
"#;

    fn opensta_view(netlist: &Path, top: &str, files: &[PathBuf]) -> OpenstaView {
        let folder = tempfile::tempdir().unwrap();
        let script = folder.path().join("view.tcl");
        std::fs::write(&script, VIEW_SCRIPT).unwrap();
        let log = folder.path().join("sta.log");
        let output = std::fs::File::create(&log).unwrap();
        let liberty: Vec<String> = files.iter().map(|file| file.display().to_string()).collect();
        let mut command = std::process::Command::new("sta");
        command
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script)
            .env("UCSLEW_LIBERTY", liberty.join(":"))
            .env("UCSLEW_NETLIST", netlist)
            .env("UCSLEW_TOP", top)
            .stdin(std::process::Stdio::null())
            .stdout(output.try_clone().unwrap())
            .stderr(output);
        eprintln!("running OpenSTA on {}", netlist.display());
        let ended = crate::guard::run(&mut command, "OpenSTA", &log, crate::guard::period()).unwrap();
        let text = std::fs::read_to_string(&log).unwrap();
        assert!(ended.status.success() && !text.contains("Error"), "OpenSTA failed:\n{text}");
        let mut view = OpenstaView { ports: Vec::new(), pins: Vec::new(), nets: BTreeSet::new() };
        for line in text.lines() {
            let fields: Vec<&str> = line.split('\t').collect();
            match fields.as_slice() {
                ["port", name] => view.ports.push(name.to_string()),
                ["pin", name] => view.pins.push((name.to_string(), None)),
                ["pin", name, net] => view.pins.push((name.to_string(), Some(net.to_string()))),
                ["net", names @ ..] => {
                    let mut names: Vec<String> =
                        names.iter().filter(|name| !name.is_empty()).map(|name| name.to_string()).collect();
                    names.sort();
                    if !names.is_empty() {
                        view.nets.insert(names);
                    }
                }
                _ => {}
            }
        }
        view.ports.sort();
        view.pins.sort();
        eprintln!("OpenSTA: {} ports, {} pins, {} nets", view.ports.len(), view.pins.len(), view.nets.len());
        view
    }

    /// The same view of ucslew's netlist, in OpenSTA's names: every signal pin
    /// of each cell, and the nets joined through assigns.
    fn ucslew_view(netlist: &Netlist, orders: &BTreeMap<String, Vec<CellPin>>) -> OpenstaView {
        let mut ports: Vec<String> = netlist.ports.iter().map(|port| opensta_name(&port.name)).collect();
        ports.sort();

        // Join nets through assigns
        let mut root: BTreeMap<String, String> = BTreeMap::new();
        fn find(root: &BTreeMap<String, String>, name: &str) -> String {
            let mut at = name.to_string();
            while let Some(next) = root.get(&at) {
                at = next.clone();
            }
            at
        }
        for assign in &netlist.assigns {
            if let Connection::Net(source) = &assign.source {
                let (target, source) = (find(&root, &assign.target), find(&root, source));
                if target != source {
                    root.insert(target, source);
                }
            }
        }

        // Name pins and gather each net's members
        let mut members: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for port in &netlist.ports {
            members.entry(find(&root, &port.name)).or_default().push(opensta_name(&port.name));
        }
        let mut pins = Vec::new();
        for instance in &netlist.instances {
            for pin in orders[&instance.cell].iter().filter(|pin| !pin.power) {
                let name = opensta_name(&format!("{}/{}", instance.name, pin.name));
                let connection = instance.connections.iter().find(|(connected, _)| *connected == pin.name);
                let net = match connection.map(|(_, connection)| connection) {
                    Some(Connection::Net(net)) => {
                        members.entry(find(&root, net)).or_default().push(name.clone());
                        Some(opensta_name(net))
                    }
                    Some(Connection::Constant(value)) => Some(format!("1'b{}", u8::from(*value))),
                    Some(Connection::Open) | None => None,
                };
                pins.push((name, net));
            }
        }
        pins.sort();
        let nets = members
            .into_values()
            .map(|mut names| {
                names.sort();
                names
            })
            .collect();
        OpenstaView { ports, pins, nets }
    }

    /// Holds ucslew's reading of a netlist to OpenSTA's: names, each pin's
    /// net and, where `joined`, the nets through the hierarchy.
    fn assert_as_opensta(path: &Path, top: &str, groups: &[&str], joined: bool) {
        let files = kit_files(groups);
        let orders = pin_orders(&files);
        let netlist = read_verilog_with(path, Some(top), &|cell| orders.get(cell).cloned()).unwrap();
        let ours = ucslew_view(&netlist, &orders);
        let theirs = opensta_view(path, top, &files);
        assert_eq!(ours.ports, theirs.ports, "ports of {}", path.display());
        assert_eq!(ours.pins.len(), theirs.pins.len(), "pins of {}", path.display());
        for (our, their) in ours.pins.iter().zip(&theirs.pins) {
            assert_eq!(our, their, "pin of {}", path.display());
        }
        if joined {
            assert_eq!(ours.nets, theirs.nets, "nets of {}", path.display());
        }
        eprintln!("{}: {} ports and {} pins as OpenSTA names them", path.display(), ours.ports.len(), ours.pins.len());
    }

    // Escaped names

    #[test]
    fn escaped_names_stay_apart() {
        let netlist = read_case("escaped.v");
        let ports: Vec<(&str, Option<&BusBit>)> =
            netlist.ports.iter().map(|port| (port.name.as_str(), port.bus.as_ref())).collect();
        let bit = |bus: &str, index| BusBit { bus: bus.to_string(), index };
        assert_eq!(
            ports,
            [
                ("\\a[0] ", None),
                ("a[1]", Some(&bit("a", 1))),
                ("a[0]", Some(&bit("a", 0))),
                ("\\b/c [1]", Some(&bit("\\b/c ", 1))),
                ("\\b/c [0]", Some(&bit("\\b/c ", 0))),
                ("\\out/inv ", None),
                ("y", None),
                ("abc", None),
            ]
        );
        assert_eq!(netlist.wires, ["\\n/1 ", "\\m[2] ", "\\q\\x "]);

        // Instances keep escaped names; \u4 is u4, and \abc is abc
        let names: Vec<&str> = netlist.instances.iter().map(|instance| instance.name.as_str()).collect();
        assert_eq!(names, ["\\u/1 ", "\\g[3] ", "u3", "u4", "\\p\\q "]);
        assert_eq!(
            netlist.instances[0].connections[..2],
            [("A".to_string(), net("\\a[0] ")), ("B".to_string(), net("a[0]"))]
        );
        assert_eq!(netlist.instances[2].connections[0], ("A".to_string(), net("abc")));
        assert_eq!(netlist.instances[3].connections[1], ("B".to_string(), net("\\b/c [1]")));

        // An escaped scalar beside the bus bit it spells
        let netlist = parse_verilog("module m (a);\ninput [1:0] a;\nwire \\a[1] ;\nendmodule\n", "apart.v").unwrap();
        assert_eq!(netlist.wires, ["\\a[1] "]);
        assert_eq!(netlist.ports[0].name, "a[1]");
        // Keywords and names that need escaping stay escaped
        let netlist =
            parse_verilog("module m (\\wire , \\1x , \\k$1 );\ninput \\wire , \\1x , \\k$1 ;\nendmodule\n", "kw.v")
                .unwrap();
        let names: Vec<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(names, ["\\wire ", "\\1x ", "k$1"]);
    }

    #[test]
    fn opensta_names_of_both_forms() {
        let cases = [
            ("a[0]", "a[0]"),
            ("\\a[0] ", "a[0]"),
            ("\\out/inv ", "out/inv"),
            ("\\b/c [1]", "b/c[1]"),
            ("\\p\\q ", "p\\\\q"),
            ("\\p\\q /Y", "p\\\\q/Y"),
            ("u1/\\s/3 /\\g/2 /A", "u1/s/3/g/2/A"),
            ("\\u[2] /u2/g1/A", "u[2]/u2/g1/A"),
            ("u1/g1/A", "u1/g1/A"),
        ];
        for (ours, theirs) in cases {
            eprintln!("{ours:?} -> {theirs:?}");
            assert_eq!(opensta_name(ours), theirs);
        }
    }

    #[test]
    fn escaped_names_as_opensta_reads_them() {
        // OpenSTA's report_net finds \a[0] by name as the bus bit, so its nets are not held
        assert_as_opensta(&case("escaped.v"), "top", &["SIMPLE", "INVBUF"], false);
    }

    // Hierarchy

    #[test]
    fn hierarchy_flattens() {
        let netlist = read_case("hier.v");
        assert_eq!(netlist.module, "top");
        let ports: Vec<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(ports, ["i[1]", "i[0]", "j", "o", "p"]);

        // Instances under their paths, in file order below each instance
        let names: Vec<&str> = netlist.instances.iter().map(|instance| instance.name.as_str()).collect();
        assert_eq!(
            names,
            [
                "u1/u2/g1",
                "u1/u2/\\g/2 ",
                "u1/n1",
                "u1/\\s/3 /g1",
                "u1/\\s/3 /\\g/2 ",
                "\\u[2] /u2/g1",
                "\\u[2] /u2/\\g/2 ",
                "\\u[2] /n1",
                "\\u[2] /\\s/3 /g1",
                "\\u[2] /\\s/3 /\\g/2 ",
            ]
        );
        let n1 = &netlist.instances[2];
        assert_eq!(
            n1.connections,
            [("A".to_string(), net("u1/w")), ("B".to_string(), net("u1/x[0]")), ("Y".to_string(), net("u1/z"))]
        );
        assert_eq!(netlist.instances[1].connections[1], ("Y".to_string(), net("u1/u2/y")));

        // Ports joined to their instances' nets: inputs inward, outputs outward
        let joins: Vec<(&str, &Connection, usize)> =
            netlist.assigns.iter().map(|assign| (assign.target.as_str(), &assign.source, assign.line)).collect();
        for join in [
            ("u1/x[1]", &net("i[1]"), 25),
            ("u1/s", &net("j"), 25),
            ("o", &net("u1/z"), 25),
            ("unused", &net("u1/spare"), 25),
            ("u1/u2/a", &net("u1/x[1]"), 14),
            ("u1/w", &net("u1/u2/y"), 14),
            ("u1/\\s/3 /a", &net("u1/s"), 16),
            ("\\u[2] /s", &Connection::Constant(true), 26),
            ("p", &net("\\u[2] /z"), 26),
        ] {
            assert!(joins.contains(&join), "{join:?} in {joins:?}");
        }
        assert_eq!(joins.len(), 17);
        // The open output of \u[2] reaches nothing outside it
        assert!(!joins.iter().any(|(_, source, _)| **source == net("\\u[2] /spare")));
        assert!(netlist.wires.contains(&"\\u[2] /\\s/3 /n".to_string()));
        assert!(netlist.wires.contains(&"u1/x[0]".to_string()));

        // A port left open by name joins nothing
        let text = "module m (q);\noutput q;\nsub u (.a(), .y(q));\nendmodule\n\
                    module sub (a, y);\ninput a;\noutput y;\nINVx1_ASAP7_75t_R g (.A(a), .Y(y));\nendmodule\n";
        let netlist = parse_verilog(text, "open.v").unwrap();
        assert_eq!(netlist.assigns, [Assign { target: "q".to_string(), source: net("u/y"), line: 3 }]);
        assert_eq!(netlist.wires, ["u/a", "u/y"]);
    }

    #[test]
    fn hierarchy_as_opensta_reads_it() {
        assert_as_opensta(&case("hier.v"), "top", &["SIMPLE", "INVBUF"], true);
    }

    #[test]
    fn hierarchy_times() {
        let design = crate::sta::Design {
            netlist: case("hier.v"),
            libraries: kit_files(&["SIMPLE", "INVBUF"]),
            sdc: case("positional.sdc"),
            load_model: crate::sta::LoadModel::Liberty,
            caps: None,
        };
        let timing = crate::sta::time_design(&design).unwrap();
        // Input i[1] reaches o through u1's buffer and NAND; \u[2]'s tied buffer has no arrival
        let o = timing.pin("o").expect("o is timed");
        let through = timing.pin("u1/n1/A").expect("u1/n1/A is timed");
        assert!(o.rise.is_some() && o.fall.is_some(), "{o:?}");
        assert!(through.rise.unwrap().arrival_ps > 0.0, "{through:?}");
        let tied = timing.pin("\\u[2] /\\s/3 /g1/A").expect("the tied pin is listed");
        assert!(tied.rise.is_none() && tied.fall.is_none(), "{tied:?}");
        eprintln!("o rises at {:.4} ps", o.rise.unwrap().arrival_ps);
    }

    #[test]
    fn top_named_or_found() {
        let text = "module leaf (a, y);\ninput a;\noutput y;\nINVx1_ASAP7_75t_R g (.A(a), .Y(y));\nendmodule\n\
                    module one (a, y);\ninput a;\noutput y;\nleaf u (a, y);\nendmodule\n\
                    module two (b, z);\ninput b;\noutput z;\nleaf u (.a(b), .y(z));\nendmodule\n";
        let message = format!("{:#}", parse_verilog(text, "tops.v").unwrap_err());
        assert_says(&message, "tops.v:11:", "one (line 6) and two (line 11)");

        // Each of them taken by name
        for top in ["one", "two", "leaf"] {
            let netlist = parse_verilog_with(text, "tops.v", Some(top), &|_| None).unwrap();
            assert_eq!(netlist.module, top);
            let expected = if top == "leaf" { "g" } else { "u/g" };
            assert_eq!(netlist.instances[0].name, expected);
        }
        let message = format!("{:#}", parse_verilog_with(text, "tops.v", Some("three"), &|_| None).unwrap_err());
        assert!(message.contains("no module three") && message.contains("leaf, one, two"), "{message}");

        // Three tops are named in file order
        let message = refused("module a;\nendmodule\nmodule b;\nendmodule\nmodule c;\nendmodule\n");
        assert_says(&message, "bad.v:5:", "a (line 1), b (line 3) and c (line 5)");
    }

    #[test]
    fn hierarchy_errors() {
        let sub = "module sub (a, y);\ninput [1:0] a;\noutput y;\nwire w;\nendmodule\n";
        let head = "module m (p, q);\ninput [1:0] p;\noutput q;\n";
        let cases = [
            ("unknown port", "sub u (.b(p));\n", "bad.v:4:", "module sub has no port b (instance u)"),
            (
                "port too narrow",
                "sub u (.a(p[0]));\n",
                "bad.v:4:",
                "port a of module sub has 2 bits, but instance u gives it 1",
            ),
            (
                "port too wide",
                "sub u (.y(p));\n",
                "bad.v:4:",
                "port y of module sub has 1 bit, but instance u gives it 2",
            ),
            (
                "too many positional",
                "sub u (p, q, q);\n",
                "bad.v:4:",
                "makes 3 positional connections, but module sub has 2 ports",
            ),
            ("output tied", "sub u (.y(1'b0));\n", "bad.v:4:", "instance u ties output y of module sub to 1'b0"),
            (
                "port connected twice",
                "sub u (.a(p),\n.a(p));\n",
                "bad.v:5:",
                "pin a of instance u is connected twice (first at line 4)",
            ),
        ];
        assert_refused_by(|body| refused(&format!("{head}{body}endmodule\n{sub}")), &cases);

        // Inout ports below the top
        let message =
            refused("module m (p);\ninput p;\nio u (.d(p));\nendmodule\nmodule io (d);\ninout d;\nendmodule\n");
        assert_says(&message, "bad.v:3:", "inout port d of module io");

        // A module within itself, directly or through another
        let looped = "module m (a);\ninput a;\nn u (a);\nendmodule\nmodule n (a);\ninput a;\nm v (a);\nendmodule\n";
        let message = format!("{:#}", parse_verilog_with(looped, "loop.v", Some("m"), &|_| None).unwrap_err());
        assert_says(&message, "loop.v:7:", "module m instantiates itself (m -> n -> m)");
        let message = format!("{:#}", parse_verilog(looped, "loop.v").unwrap_err());
        assert_says(&message, "loop.v:1:", "every module is instantiated by another");

        // A module defined twice
        let message = refused("module m;\nendmodule\nmodule m;\nendmodule\n");
        assert_says(&message, "bad.v:3:", "module m is defined twice (first at line 1)");

        // Text after endmodule that begins no module
        let message = refused("module m;\nendmodule\nwire w;\n");
        assert_says(&message, "bad.v:3:", "unexpected 'wire' after endmodule");

        // A wrong declaration in a module that the top does not reach
        let message = refused(&format!("{head}endmodule\nmodule spare;\nwire w;\nwire w;\nendmodule\n"));
        assert_says(&message, "bad.v:7:", "wire w is declared twice");
    }

    // Positional connections

    #[test]
    fn liberty_pin_order_as_written() {
        let text = "library (order) {\n  cell (MIXED) {\n    pin (A) { direction : input; }\n    \
                    pg_pin (VDD) { pg_type : primary_power; }\n    pin (Y) { direction : output; }\n    \
                    pg_pin (VSS) { pg_type : primary_ground; }\n    pin (B) { direction : input; }\n  }\n  \
                    cell (WIDE) {\n    pin (A) { direction : input; }\n    bus (D) {\n      pin (D[0]) { direction : input; }\n    }\n  }\n}\n";
        let library =
            Library::from_tree(crate::liberty::parser::parse(text, "order.lib").unwrap(), "order.lib").unwrap();
        let orders = liberty_pin_orders(&library);
        let order: Vec<(&str, bool)> = orders["MIXED"].iter().map(|pin| (pin.name.as_str(), pin.power)).collect();
        assert_eq!(order, [("A", false), ("VDD", true), ("Y", false), ("VSS", true), ("B", false)]);
        assert!(!orders.contains_key("WIDE"), "a cell with a bus has no positional order");

        // The kit's cells give power pins first
        let kit = pin_orders(&kit_files(&["SIMPLE"]));
        let nand: Vec<&str> = kit["NAND2xp33_ASAP7_75t_R"].iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(nand, ["VDD", "VSS", "Y", "A", "B"]);
    }

    #[test]
    fn positional_connections_follow_the_pin_order() {
        let orders = pin_orders(&kit_files(&["SIMPLE", "AO", "INVBUF"]));
        let positional = read_with_orders(&case("positional.v"), &orders);
        let named = read_with_orders(&case("positional_by_name.v"), &orders);
        assert_eq!(positional.instances.len(), named.instances.len());
        for (ours, by_name) in positional.instances.iter().zip(&named.instances) {
            let mut sorted = by_name.connections.clone();
            sorted.sort_by(|left, right| left.0.cmp(&right.0));
            let mut taken = ours.connections.clone();
            taken.sort_by(|left, right| left.0.cmp(&right.0));
            eprintln!("{}: {taken:?}", ours.name);
            assert_eq!(taken, sorted, "instance {}", ours.name);
        }
        // Power pins are left out, in pin order otherwise
        let u2: Vec<&str> = positional.instances[1].connections.iter().map(|(pin, _)| pin.as_str()).collect();
        assert_eq!(u2, ["Y", "A1", "A2", "B"]);

        // Fewer connections leave the last pins open
        let text = "module m (y);\noutput y;\nwire vdd, vss;\nINVx1_ASAP7_75t_R u (vdd, vss, y);\nendmodule\n";
        let netlist = parse_verilog_with(text, "few.v", None, &|cell| orders.get(cell).cloned()).unwrap();
        assert_eq!(netlist.instances[0].connections, [("Y".to_string(), net("y"))]);
        // A named power pin is left out too
        let text = "module m (a, y);\ninput a;\noutput y;\nwire vdd;\nINVx1_ASAP7_75t_R u (.VDD(vdd), .A(a), .Y(y));\nendmodule\n";
        let netlist = parse_verilog_with(text, "named.v", None, &|cell| orders.get(cell).cloned()).unwrap();
        assert_eq!(netlist.instances[0].connections, [("A".to_string(), net("a")), ("Y".to_string(), net("y"))]);
    }

    #[test]
    fn positional_connections_as_opensta_reads_them() {
        assert_as_opensta(&case("positional.v"), "positional", &["SIMPLE", "AO", "INVBUF"], true);
    }

    #[test]
    fn positional_timing_matches_named() {
        let design = |name: &str| crate::sta::Design {
            netlist: case(name),
            libraries: kit_files(&["SIMPLE", "AO", "INVBUF"]),
            sdc: case("positional.sdc"),
            load_model: crate::sta::LoadModel::Liberty,
            caps: None,
        };
        let positional = crate::sta::time_design(&design("positional.v")).unwrap();
        let named = crate::sta::time_design(&design("positional_by_name.v")).unwrap();
        assert_eq!(positional, named);
        let y = positional.pin("y").unwrap();
        eprintln!("y rises at {:.4} ps by position and by name", y.rise.unwrap().arrival_ps);
    }

    #[test]
    fn positional_errors() {
        let orders: BTreeMap<String, Vec<CellPin>> = [(
            "g".to_string(),
            vec![
                CellPin { name: "VDD".to_string(), power: true },
                CellPin { name: "Y".to_string(), power: false },
                CellPin { name: "A".to_string(), power: false },
            ],
        )]
        .into();
        let parse = |body: &str| {
            let text = format!("module m (a, y);\ninput [1:0] a;\noutput y;\nwire v;\n{body}endmodule\n");
            let error = parse_verilog_with(&text, "bad.v", None, &|cell| orders.get(cell).cloned()).unwrap_err();
            let message = format!("{error:#}");
            eprintln!("refused: {message}");
            message
        };
        let cases = [
            (
                "unknown order",
                "h u (y, a[0]);\n",
                "bad.v:5:",
                "positional connections to cell h, whose pin order is not known",
            ),
            (
                "too many",
                "g u (v, y, a[0],\n a[1]);\n",
                "bad.v:5:",
                "makes 4 positional connections, but cell g has 3 pins (VDD, Y, A)",
            ),
            ("two bits on a pin", "g u (v, y,\n a);\n", "bad.v:6:", "pin A of instance u is given 2 bits"),
            ("empty connection", "g u (v, , a[0]);\n", "bad.v:5:", "empty positional connection in instance u"),
            ("named after positional", "g u (v, .Y(y));\n", "bad.v:5:", "named connection after positional ones"),
            ("positional after named", "g u (.Y(y), v);\n", "bad.v:5:", "positional connection after named ones"),
            ("expression", "g u (v, ~y);\n", "bad.v:5:", "expected a net"),
        ];
        assert_refused_by(parse, &cases);
    }

    // Synthesised netlists

    #[test]
    fn attributes_where_yosys_writes_them() {
        let text = "(* top = 1 *)\n(* src = \"x.v:1 (* nested *)\" *)\nmodule m ((* a *) a, y);\n\
                    (* src = \"x.v:2\" *) input a;\n(* keep *)\noutput y;\n\
                    (* src = \"*) \\\" still in\" *)\nINVx1 (* inline *) u1 (.A(a), .Y((* s *) y));\nendmodule\n";
        let netlist = parse_verilog(text, "attributes.v").unwrap();
        assert_eq!(netlist.instances[0].connections, [("A".to_string(), net("a")), ("Y".to_string(), net("y"))]);
        assert_eq!(netlist.instances[0].line, 8);

        // A string left open inside an attribute
        let message = refused("module m;\n(* src = \"open *)\nendmodule\n");
        assert_says(&message, "bad.v:2:", "attribute is never closed");
    }

    fn gcd() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/verilog/gcd_1_2_yosys.v")
    }

    #[test]
    fn gcd_from_the_flow_reads() {
        let netlist = read_verilog(&gcd()).unwrap();
        assert_eq!(netlist.module, "gcd");
        assert_eq!(netlist.instances.len(), 291);
        let kinds: BTreeSet<&str> = netlist.instances.iter().map(|instance| instance.cell.as_str()).collect();
        assert_eq!(kinds.len(), 27);
        assert_eq!(netlist.ports.len(), 54);
        let register = netlist.instances.iter().find(|instance| instance.cell == "DFFHQx4_ASAP7_75t_R").unwrap();
        assert_eq!(register.name, "\\ctrl.state.out[0]$_DFF_P_ ");
        assert!(netlist.wires.contains(&"\\dpath.a_lt_b$in1[6] ".to_string()));
        eprintln!("gcd: {} instances of {} cells", netlist.instances.len(), kinds.len());
    }

    #[test]
    fn gcd_as_opensta_reads_it() {
        assert_as_opensta(&gcd(), "gcd", &["SIMPLE", "AO", "OA", "INVBUF", "SEQ"], true);
    }
}
