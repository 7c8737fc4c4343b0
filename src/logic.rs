// Liberty Boolean functions

use std::collections::BTreeMap;

use anyhow::{Result, bail};

/// A parsed Liberty `function` expression.
#[derive(Debug, Clone, PartialEq)]
pub enum Expression {
    Constant(bool),
    Variable(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokenise(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&character) = chars.peek() {
        match character {
            ' ' | '\t' => {
                chars.next();
            }
            '!' => {
                chars.next();
                tokens.push(Token::Not);
            }
            '\'' => {
                chars.next();
                tokens.push(Token::Postfix);
            }
            '*' | '&' => {
                chars.next();
                tokens.push(Token::And);
            }
            '+' | '|' => {
                chars.next();
                tokens.push(Token::Or);
            }
            '^' => {
                chars.next();
                tokens.push(Token::Xor);
            }
            '(' => {
                chars.next();
                tokens.push(Token::Open);
            }
            ')' => {
                chars.next();
                tokens.push(Token::Close);
            }
            c if c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']' => {
                let mut name = String::new();
                while let Some(&c) = chars.peek() {
                    if c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']' {
                        name.push(c);
                        chars.next();
                    } else {
                        break;
                    }
                }
                tokens.push(Token::Name(name));
            }
            other => bail!("unexpected character '{other}' in function \"{text}\""),
        }
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [Token],
    position: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    // Precedence: ^ below + below * (and juxtaposition) below ! and '
    fn xor(&mut self) -> Result<Expression> {
        let mut left = self.or()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            let right = self.or()?;
            left = Expression::Xor(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn or(&mut self) -> Result<Expression> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            let right = self.and()?;
            left = Expression::Or(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expression> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some(Token::And) => {
                    self.position += 1;
                }
                // Liberty reads juxtaposed operands as AND
                Some(Token::Name(_)) | Some(Token::Not) | Some(Token::Open) => {}
                _ => break,
            }
            let right = self.unary()?;
            left = Expression::And(Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expression> {
        let mut expression = match self.peek().cloned() {
            Some(Token::Not) => {
                self.position += 1;
                Expression::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.position += 1;
                let inner = self.xor()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("missing ')' in function \"{}\"", self.text);
                }
                self.position += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.position += 1;
                match name.as_str() {
                    "0" => Expression::Constant(false),
                    "1" => Expression::Constant(true),
                    _ if name.starts_with(|c: char| c.is_ascii_digit()) => {
                        bail!("bad operand {name} in function \"{}\"", self.text)
                    }
                    _ => Expression::Variable(name),
                }
            }
            _ => bail!("expected an operand in function \"{}\"", self.text),
        };
        while self.peek() == Some(&Token::Postfix) {
            self.position += 1;
            expression = Expression::Not(Box::new(expression));
        }
        Ok(expression)
    }
}

impl Expression {
    pub fn parse(text: &str) -> Result<Expression> {
        let tokens = tokenise(text)?;
        let mut parser = Parser { tokens: &tokens, position: 0, text };
        let expression = parser.xor()?;
        if parser.position != tokens.len() {
            bail!("unexpected text after position {} in function \"{text}\"", parser.position);
        }
        Ok(expression)
    }

    /// Variables in first-seen order, each once.
    pub fn variables(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expression::Constant(_) => {}
            Expression::Variable(name) => {
                if !names.contains(name) {
                    names.push(name.clone());
                }
            }
            Expression::Not(inner) => inner.collect(names),
            Expression::And(a, b) | Expression::Or(a, b) | Expression::Xor(a, b) => {
                a.collect(names);
                b.collect(names);
            }
        }
    }

    /// Value under an assignment; a variable missing from it is an error.
    pub fn evaluate(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expression::Constant(value) => *value,
            Expression::Variable(name) => match values.get(name) {
                Some(value) => *value,
                None => bail!("no value for {name}"),
            },
            Expression::Not(inner) => !inner.evaluate(values)?,
            Expression::And(a, b) => a.evaluate(values)? && b.evaluate(values)?,
            Expression::Or(a, b) => a.evaluate(values)? || b.evaluate(values)?,
            Expression::Xor(a, b) => a.evaluate(values)? ^ b.evaluate(values)?,
        })
    }

    /// True when both give the same output for every assignment of the inputs.
    pub fn equivalent(&self, other: &Expression, inputs: &[String]) -> Result<bool> {
        for assignment in assignments(inputs) {
            if self.evaluate(&assignment)? != other.evaluate(&assignment)? {
                return Ok(false);
            }
        }
        Ok(true)
    }
}

/// Every assignment of the named inputs, the first name as the most significant bit.
pub fn assignments(inputs: &[String]) -> Vec<BTreeMap<String, bool>> {
    let count = inputs.len();
    (0..1u32 << count)
        .map(|bits| {
            inputs
                .iter()
                .enumerate()
                .map(|(index, name)| (name.clone(), bits >> (count - 1 - index) & 1 == 1))
                .collect()
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn catalogue_forms_match_kit_forms() {
        let cases = [
            ("!(A * B * C)", "(!A) + (!B) + (!C)", names(&["A", "B", "C"])),
            (
                "!(A1 * A2 + B1 * B2)",
                "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)",
                names(&["A1", "A2", "B1", "B2"]),
            ),
            ("!((A1 + A2) * B)", "(!A1 * !A2) + (!B)", names(&["A1", "A2", "B"])),
            ("!(A ^ B)", "(A * B) + (!A * !B)", names(&["A", "B"])),
            (
                "!(A * B + B * C + A * C)",
                "(!A * !B) + (!A * !C) + (!B * !C)",
                names(&["A", "B", "C"]),
            ),
        ];
        for (ours, kit, inputs) in cases {
            let ours = Expression::parse(ours).unwrap();
            let kit = Expression::parse(kit).unwrap();
            assert!(ours.equivalent(&kit, &inputs).unwrap(), "{ours:?}");
        }
    }

    #[test]
    fn juxtaposition_and_postfix() {
        let expression = Expression::parse("A B' + C").unwrap();
        let mut values = BTreeMap::new();
        values.insert("A".to_string(), true);
        values.insert("B".to_string(), false);
        values.insert("C".to_string(), false);
        assert!(expression.evaluate(&values).unwrap());
        values.insert("B".to_string(), true);
        assert!(!expression.evaluate(&values).unwrap());
    }

    #[test]
    fn different_functions_differ() {
        let nand = Expression::parse("!(A * B)").unwrap();
        let nor = Expression::parse("!(A + B)").unwrap();
        assert!(!nand.equivalent(&nor, &names(&["A", "B"])).unwrap());
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["!(A * B", "A * ", "A $ B", "A B)", "2A"] {
            assert!(Expression::parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn missing_value_fails() {
        let expression = Expression::parse("A * B").unwrap();
        let mut values = BTreeMap::new();
        values.insert("A".to_string(), true);
        assert!(expression.evaluate(&values).is_err());
    }

    #[test]
    fn assignment_order() {
        let all = assignments(&names(&["A", "B"]));
        assert_eq!(all.len(), 4);
        assert!(!all[1]["A"] && all[1]["B"]);
        assert!(all[2]["A"] && !all[2]["B"]);
    }
}
