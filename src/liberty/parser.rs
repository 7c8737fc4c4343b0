// Liberty parser

use std::io::Read;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};
use nom::IResult;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::error::{ErrorKind, ParseError};

/// A Liberty group: `kind (arguments) { attributes and groups }`.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub arguments: Vec<String>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    pub line: usize,
}

/// A Liberty attribute, `name : value ;` or `name (values) ;`.
#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub value: Value,
    pub line: usize,
}

/// An attribute value with its quotes removed.
#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Simple(String),
    Complex(Vec<String>),
}

impl Group {
    /// Attributes of this group with the given name, in file order.
    pub fn attributes_named<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Attribute> {
        self.attributes
            .iter()
            .filter(move |attribute| attribute.name == name)
    }

    /// The attribute of the given name; two of them are an error.
    pub fn attribute(&self, name: &str, origin: &str) -> Result<Option<&Attribute>> {
        let mut found = self
            .attributes
            .iter()
            .filter(|attribute| attribute.name == name);
        let first = found.next();
        if let (Some(first), Some(second)) = (first, found.next()) {
            bail!(
                "{origin}:{}: {name} is given twice in {} (lines {} and {})",
                second.line,
                self.title(),
                first.line,
                second.line
            );
        }
        Ok(first)
    }

    /// The text of a simple attribute, if present.
    pub fn simple(&self, name: &str, origin: &str) -> Result<Option<(&str, usize)>> {
        match self.attribute(name, origin)? {
            None => Ok(None),
            Some(attribute) => match &attribute.value {
                Value::Simple(text) => Ok(Some((text.as_str(), attribute.line))),
                Value::Complex(_) => bail!(
                    "{origin}:{}: {name} in {} must be a simple attribute (name : value ;)",
                    attribute.line,
                    self.title()
                ),
            },
        }
    }

    /// The values of a complex attribute, if present.
    pub fn complex(&self, name: &str, origin: &str) -> Result<Option<(&[String], usize)>> {
        match self.attribute(name, origin)? {
            None => Ok(None),
            Some(attribute) => match &attribute.value {
                Value::Complex(values) => Ok(Some((values.as_slice(), attribute.line))),
                Value::Simple(_) => bail!(
                    "{origin}:{}: {name} in {} must be a complex attribute (name (values) ;)",
                    attribute.line,
                    self.title()
                ),
            },
        }
    }

    /// Child groups of the given kind, in file order.
    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// The group as written in its header, such as `pin (A)`.
    pub fn title(&self) -> String {
        format!("{} ({})", self.kind, self.arguments.join(", "))
    }
}

/// Reads a Liberty file, gzip or plain by its first bytes.
pub fn read_file(path: &Path) -> Result<Group> {
    let bytes = std::fs::read(path)
        .with_context(|| format!("cannot read Liberty file {}", path.display()))?;

    // Decompress by the gzip magic bytes, not the name
    let bytes = if bytes.starts_with(&[0x1f, 0x8b]) {
        let mut decoded = Vec::new();
        flate2::read::MultiGzDecoder::new(bytes.as_slice())
            .read_to_end(&mut decoded)
            .with_context(|| format!("{}: gzip data is damaged or truncated", path.display()))?;
        decoded
    } else {
        bytes
    };

    let origin = path.display().to_string();
    let text = String::from_utf8(bytes).map_err(|error| {
        let offset = error.utf8_error().valid_up_to();
        let line = error.as_bytes()[..offset]
            .iter()
            .filter(|&&byte| byte == b'\n')
            .count()
            + 1;
        anyhow!("{origin}:{line}: the text is not UTF-8")
    })?;
    parse(&text, &origin)
}

/// Parses Liberty text; `origin` names it in errors.
pub fn parse(text: &str, origin: &str) -> Result<Group> {
    let reader = Reader::new(text);
    let body = text.strip_prefix('\u{feff}').unwrap_or(text);
    let result = (|| -> Step<'_, Group> {
        let start = reader.skip(body)?;
        if start.is_empty() {
            return fail(start, "a library group");
        }
        let (rest, statement) = reader.statement(start)?;
        let group = match statement {
            Statement::Group(group) => group,
            Statement::Attribute(_) => return fail(start, "a library group"),
        };
        let rest = reader.skip(rest)?;
        if !rest.is_empty() {
            return fail(rest, "the end of the file after the library group");
        }
        Ok((rest, group))
    })();
    match result {
        Ok((_, group)) => Ok(group),
        Err(nom::Err::Error(failure) | nom::Err::Failure(failure)) => {
            Err(reader.describe(&failure, origin))
        }
        Err(nom::Err::Incomplete(_)) => bail!("{origin}: the text ends too early"),
    }
}

/// Where parsing stopped and what it expected there.
#[derive(Debug)]
struct Failure<'a> {
    input: &'a str,
    expected: String,
    line: Option<usize>,
}

impl<'a> ParseError<&'a str> for Failure<'a> {
    fn from_error_kind(input: &'a str, kind: ErrorKind) -> Self {
        Failure {
            input,
            expected: kind.description().to_string(),
            line: None,
        }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Step<'a, T> = IResult<&'a str, T, Failure<'a>>;

fn failure<'a>(input: &'a str, expected: impl Into<String>) -> nom::Err<Failure<'a>> {
    nom::Err::Failure(Failure {
        input,
        expected: expected.into(),
        line: None,
    })
}

fn fail<'a, T>(input: &'a str, expected: impl Into<String>) -> Step<'a, T> {
    Err(failure(input, expected))
}

fn fail_at_line<'a, T>(input: &'a str, line: usize, expected: impl Into<String>) -> Step<'a, T> {
    Err(nom::Err::Failure(Failure {
        input,
        expected: expected.into(),
        line: Some(line),
    }))
}

enum Statement {
    Group(Group),
    Attribute(Attribute),
}

/// The text being parsed, with its line starts for line numbers.
struct Reader<'a> {
    text: &'a str,
    newlines: Vec<usize>,
}

fn is_name_character(character: char) -> bool {
    character.is_ascii_alphanumeric() || character == '_' || character == '.'
}

fn is_token_character(character: char) -> bool {
    !character.is_whitespace() && !matches!(character, ',' | ';' | '(' | ')' | '{' | '}' | '"')
}

impl<'a> Reader<'a> {
    fn new(text: &'a str) -> Reader<'a> {
        let newlines = text
            .bytes()
            .enumerate()
            .filter(|&(_, byte)| byte == b'\n')
            .map(|(position, _)| position)
            .collect();
        Reader { text, newlines }
    }

    fn line(&self, input: &str) -> usize {
        let offset = self.text.len() - input.len();
        self.newlines.partition_point(|&position| position < offset) + 1
    }

    fn describe(&self, failure: &Failure, origin: &str) -> anyhow::Error {
        let line = failure.line.unwrap_or_else(|| self.line(failure.input));
        let found: String = failure
            .input
            .lines()
            .next()
            .unwrap_or("")
            .trim()
            .chars()
            .take(60)
            .collect();
        let found = if failure.input.is_empty() {
            "the end of the file".to_string()
        } else if found.is_empty() {
            "the end of the line".to_string()
        } else {
            format!("\"{found}\"")
        };
        anyhow!(
            "{origin}:{line}: expected {}, found {found}",
            failure.expected
        )
    }

    /// Skips white space, comments and line continuations.
    fn skip(&self, mut input: &'a str) -> Result<&'a str, nom::Err<Failure<'a>>> {
        loop {
            let (rest, _) = take_while::<_, _, Failure>(char::is_whitespace)(input)?;
            input = rest;
            if let Ok((rest, _)) = tag::<_, _, Failure>("/*")(input) {
                match take_until::<_, _, Failure>("*/")(rest) {
                    Ok((rest, _)) => input = &rest[2..],
                    Err(_) => return Err(failure(input, "'*/' closing this comment")),
                }
            } else if let Some(rest) = continuation(input) {
                input = rest;
            } else {
                return Ok(input);
            }
        }
    }

    /// Skips spaces, tabs and line continuations within one line.
    fn skip_inline(&self, mut input: &'a str) -> &'a str {
        loop {
            input = input.trim_start_matches([' ', '\t']);
            match continuation(input) {
                Some(rest) => input = rest,
                None => return input,
            }
        }
    }

    /// Reads one attribute or group.
    fn statement(&self, input: &'a str) -> Step<'a, Statement> {
        let line = self.line(input);
        let (rest, name) = match take_while1::<_, _, Failure>(is_name_character)(input) {
            Ok(result) => result,
            Err(_) => return fail(input, "an attribute or group name"),
        };
        let rest = self.skip(rest)?;

        // Read a simple attribute
        if let Some(rest) = rest.strip_prefix(':') {
            let (rest, value) = self.simple_value(self.skip_inline(rest), name)?;
            let rest = self.end_of_statement(rest, name)?;
            let attribute = Attribute {
                name: name.to_string(),
                value: Value::Simple(value),
                line,
            };
            return Ok((rest, Statement::Attribute(attribute)));
        }

        // Read the arguments of a group or complex attribute
        let Some(rest) = rest.strip_prefix('(') else {
            return fail(rest, format!("':' or '(' after {name}"));
        };
        let (closed, arguments) = self.arguments(rest, name)?;
        let rest = self.skip(closed)?;

        // End a complex attribute at ';' or at the end of its line
        let Some(mut rest) = rest.strip_prefix('{') else {
            let rest = self.end_of_statement(closed, name)?;
            let attribute = Attribute {
                name: name.to_string(),
                value: Value::Complex(arguments),
                line,
            };
            return Ok((rest, Statement::Attribute(attribute)));
        };

        // Read the group body
        let mut group = Group {
            kind: name.to_string(),
            arguments,
            attributes: Vec::new(),
            groups: Vec::new(),
            line,
        };
        loop {
            rest = self.skip(rest)?;
            if let Some(after) = rest.strip_prefix('}') {
                return Ok((after, Statement::Group(group)));
            }
            if rest.is_empty() {
                return fail_at_line(
                    rest,
                    line,
                    format!("'}}' closing group {} opened on this line", group.title()),
                );
            }
            match self.statement(rest)? {
                (after, Statement::Group(child)) => {
                    group.groups.push(child);
                    rest = after;
                }
                (after, Statement::Attribute(attribute)) => {
                    group.attributes.push(attribute);
                    rest = after;
                }
            }
        }
    }

    /// Passes the ';' that ends a statement, which may be left out at the
    /// end of a line (the kit writes `area : 0.20412` so).
    fn end_of_statement(
        &self,
        input: &'a str,
        name: &str,
    ) -> Result<&'a str, nom::Err<Failure<'a>>> {
        let rest = self.skip_inline(input);
        if let Some(rest) = rest.strip_prefix(';') {
            return Ok(rest);
        }
        let after = self.skip(rest)?;
        if after.is_empty() || rest[..rest.len() - after.len()].contains('\n') {
            return Ok(after);
        }
        Err(failure(rest, format!("';' ending attribute {name}")))
    }

    /// Reads the value of a simple attribute: a quoted string or one word.
    fn simple_value(&self, input: &'a str, name: &str) -> Step<'a, String> {
        if input.starts_with('"') {
            return self.quoted(input);
        }
        let end = input
            .find(|c: char| c.is_whitespace() || matches!(c, ';' | '{' | '}' | '"'))
            .unwrap_or(input.len());
        let end = input[..end].find("/*").unwrap_or(end);
        if end == 0 {
            return fail(input, format!("a value for attribute {name}"));
        }
        Ok((&input[end..], input[..end].to_string()))
    }

    /// Reads a quoted string; the quotes are dropped.
    fn quoted(&self, input: &'a str) -> Step<'a, String> {
        let mut text = String::new();
        let mut rest = &input[1..];
        loop {
            let Some(stop) = rest.find(['"', '\\']) else {
                return fail(input, "'\"' closing this string");
            };
            text.push_str(&rest[..stop]);
            let at = &rest[stop..];
            if let Some(after) = at.strip_prefix('"') {
                return Ok((after, text));
            }
            // Join a continued line, keep any other backslash
            if let Some(after) = continuation(at) {
                rest = after;
            } else if let Some(after) = at.strip_prefix("\\\"") {
                text.push('"');
                rest = after;
            } else {
                text.push('\\');
                rest = &at[1..];
            }
        }
    }

    /// Reads comma-separated values up to the closing ')'.
    fn arguments(&self, input: &'a str, name: &str) -> Step<'a, Vec<String>> {
        let mut values = Vec::new();
        let mut rest = self.skip(input)?;
        if let Some(after) = rest.strip_prefix(')') {
            return Ok((after, values));
        }
        loop {
            rest = self.skip(rest)?;
            let (after, value) = if rest.starts_with('"') {
                self.quoted(rest)?
            } else {
                match take_while1::<_, _, Failure>(is_token_character)(rest) {
                    Ok((after, token)) => (after, token.to_string()),
                    Err(_) => return fail(rest, format!("a value in {name} (...)")),
                }
            };
            values.push(value);
            rest = self.skip(after)?;
            if let Some(after) = rest.strip_prefix(',') {
                rest = after;
            } else if let Some(after) = rest.strip_prefix(')') {
                return Ok((after, values));
            } else {
                return fail(rest, format!("',' or ')' in {name} (...)"));
            }
        }
    }
}

/// The text after a backslash that ends a line, if the input starts with one.
fn continuation(input: &str) -> Option<&str> {
    let rest = input.strip_prefix('\\')?;
    let rest = rest.trim_start_matches([' ', '\t', '\r']);
    rest.strip_prefix('\n')
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = r#"/* sample library
   spanning lines */
library (sample) {
  define (drive_class, cell, string);
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  nom_voltage : 0.7 ;
  comment : "say \"hi\"";
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    index_1 ( \
      "5, 10, 20" \
    );
  }
  cell (NAND2) { /* two inputs */
    area : 0.0583;
    drive_class : "x1";
    pin (A, B) {
      direction : input;
      rise_capacitance_range (0.29, 0.51);
    }
    pin (Y) {
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("5, 10, 20");
          values ( \
            "1.0, 2.0, 3.0", \
            "4.0, 5.0, 6.0" \
          );
        }
      }
    }
    statetable ("A B", "Y") { \
      table : "L L : - : H , \
               H H : - : L "; }
  }
}
"#;

    #[test]
    fn sample_reads() {
        let library = parse(SAMPLE, "sample.lib").unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.arguments, ["sample"]);
        assert_eq!(library.line, 3);

        let define = &library.attributes[0];
        assert_eq!(define.name, "define");
        assert_eq!(
            define.value,
            Value::Complex(vec!["drive_class".into(), "cell".into(), "string".into()])
        );
        assert_eq!(library.simple("time_unit", "s").unwrap(), Some(("1ps", 6)));
        assert_eq!(
            library.simple("nom_voltage", "s").unwrap().unwrap().0,
            "0.7"
        );
        assert_eq!(
            library.simple("comment", "s").unwrap().unwrap().0,
            "say \"hi\""
        );
        let (unit, _) = library
            .complex("capacitive_load_unit", "s")
            .unwrap()
            .unwrap();
        assert_eq!(unit, ["1", "ff"]);

        let template = library.groups_of("lu_table_template").next().unwrap();
        assert_eq!(
            template.complex("index_1", "s").unwrap().unwrap().0,
            ["5, 10, 20"]
        );

        let cell = library.groups_of("cell").next().unwrap();
        assert_eq!(cell.line, 16);
        let pins: Vec<_> = cell.groups_of("pin").collect();
        assert_eq!(pins[0].arguments, ["A", "B"]);
        let (range, line) = pins[0]
            .complex("rise_capacitance_range", "s")
            .unwrap()
            .unwrap();
        assert_eq!(
            (range, line),
            (&["0.29".to_string(), "0.51".to_string()][..], 21)
        );
        let table = &pins[1].groups[0].groups[0];
        assert_eq!(table.title(), "cell_rise (delay_template)");
        let (values, line) = table.complex("values", "s").unwrap().unwrap();
        assert_eq!(values, ["1.0, 2.0, 3.0", "4.0, 5.0, 6.0"]);
        assert_eq!(line, 29);

        let statetable = cell.groups_of("statetable").next().unwrap();
        let (table, _) = statetable.simple("table", "s").unwrap().unwrap();
        assert!(
            table.starts_with("L L : - : H ,") && table.ends_with("H H : - : L "),
            "{table}"
        );
        assert!(!table.contains('\\') && !table.contains('\n'), "{table}");
    }

    fn error_of(text: &str) -> String {
        format!("{:#}", parse(text, "bad.lib").unwrap_err())
    }

    #[test]
    fn semicolon_may_end_a_line_only() {
        // Accept the kit's `area : 0.20412` at a line end
        let text = SAMPLE
            .replace("area : 0.0583;", "area : 0.0583")
            .replace("(1,ff);", "(1,ff) /* unit */");
        let library = parse(&text, "ok.lib").unwrap();
        assert_eq!(library, parse(SAMPLE, "ok.lib").unwrap());

        // Refuse a missing ';' before more text on the line
        let text = SAMPLE.replace(
            "time_unit : \"1ps\";",
            "time_unit : \"1ps\" voltage_unit : \"1V\";",
        );
        let error = error_of(&text);
        assert!(error.starts_with("bad.lib:6:"), "{error}");
        assert!(
            error.contains("';' ending attribute time_unit, found \"voltage_unit"),
            "{error}"
        );
        let text = SAMPLE.replace("area : 0.0583;", "area : 0.0583 drive : 1;");
        let error = error_of(&text);
        assert!(
            error.starts_with("bad.lib:17:") && error.contains("ending attribute area"),
            "{error}"
        );
    }

    #[test]
    fn missing_complex_semicolon_names_line() {
        let text = SAMPLE.replace("(1,ff);", "(1,ff) nom_process : 1;");
        let error = error_of(&text);
        assert!(error.starts_with("bad.lib:7:"), "{error}");
        assert!(
            error.contains("ending attribute capacitive_load_unit, found \"nom_process"),
            "{error}"
        );
    }

    #[test]
    fn unclosed_group_names_its_line() {
        let text = SAMPLE.trim_end().strip_suffix('}').unwrap();
        let error = error_of(text);
        assert!(error.starts_with("bad.lib:3:"), "{error}");
        assert!(
            error.contains("closing group library (sample) opened on this line"),
            "{error}"
        );
        assert!(error.contains("found the end of the file"), "{error}");
    }

    #[test]
    fn extra_brace_names_line() {
        let text = format!("{SAMPLE}}}\n");
        let error = error_of(&text);
        assert!(error.starts_with("bad.lib:41:"), "{error}");
        assert!(error.contains("found \"}\""), "{error}");
    }

    #[test]
    fn bad_value_names_line() {
        let text = SAMPLE.replace("(0.29, 0.51)", "(0.29 0.51)");
        let error = error_of(&text);
        assert!(error.starts_with("bad.lib:21:"), "{error}");
        assert!(error.contains("found \"0.51);\""), "{error}");
    }

    #[test]
    fn unterminated_string_and_comment_fail() {
        let error = error_of("library (x) {\n  comment : \"open;\n}\n");
        assert!(
            error.starts_with("bad.lib:2:") && error.contains("closing this string"),
            "{error}"
        );
        let error = error_of("library (x) {\n /* open\n}\n");
        assert!(
            error.starts_with("bad.lib:2:") && error.contains("'*/'"),
            "{error}"
        );
    }

    #[test]
    fn empty_and_attribute_only_texts_fail() {
        assert!(error_of("  /* nothing */ \n").contains("expected a library group"));
        let error = error_of("\ntime_unit : \"1ps\";\n");
        assert!(
            error.starts_with("bad.lib:2:") && error.contains("library group"),
            "{error}"
        );
    }

    #[test]
    fn gzip_and_plain_read_alike() {
        use std::io::Write;
        let folder = tempfile::tempdir().unwrap();

        // Write the sample plain under a .gz name and gzipped under a plain name
        let plain = folder.path().join("plain.lib.gz");
        std::fs::write(&plain, SAMPLE).unwrap();
        let zipped = folder.path().join("zipped.lib");
        let mut encoder = flate2::write::GzEncoder::new(Vec::new(), flate2::Compression::default());
        encoder.write_all(SAMPLE.as_bytes()).unwrap();
        let bytes = encoder.finish().unwrap();
        std::fs::write(&zipped, &bytes).unwrap();
        assert_eq!(read_file(&plain).unwrap(), read_file(&zipped).unwrap());

        // Cut the gzip stream short
        let truncated = folder.path().join("truncated.lib.gz");
        std::fs::write(&truncated, &bytes[..bytes.len() / 2]).unwrap();
        let error = format!("{:#}", read_file(&truncated).unwrap_err());
        assert!(
            error.contains("truncated.lib.gz") && error.contains("truncated"),
            "{error}"
        );
    }

    #[test]
    fn missing_file_is_named() {
        let error = format!(
            "{:#}",
            read_file(Path::new("/nonexistent/nokit.lib")).unwrap_err()
        );
        assert!(error.contains("/nonexistent/nokit.lib"), "{error}");
    }

    #[test]
    fn twice_given_attribute_fails() {
        let library = parse("library (x) {\n a : 1;\n a : 2;\n}\n", "twice.lib").unwrap();
        let error = library.simple("a", "twice.lib").unwrap_err().to_string();
        assert!(
            error.starts_with("twice.lib:3:") && error.contains("lines 2 and 3"),
            "{error}"
        );
    }
}
