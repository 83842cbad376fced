use std::collections::BTreeSet;
use std::fmt;

use crate::Error;

// Liberty boolean expressions: ! and ' for not, & and * for and, | and + for or, ^ for
// exclusive or, parentheses, and the constants 0 and 1.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Constant(bool),
    Name(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let mut out = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        match c {
            ' ' | '\t' => {}
            '!' => out.push(Token::Not),
            '\'' => out.push(Token::Prime),
            '&' | '*' => out.push(Token::And),
            '|' | '+' => out.push(Token::Or),
            '^' => out.push(Token::Xor),
            '(' => out.push(Token::Open),
            ')' => out.push(Token::Close),
            '0' | '1' => out.push(Token::Constant(c == '1')),
            c if c.is_ascii_alphabetic() || c == '_' => {
                let start = index;
                while index + 1 < chars.len()
                    && (chars[index + 1].is_ascii_alphanumeric() || chars[index + 1] == '_')
                {
                    index += 1;
                }
                out.push(Token::Name(chars[start..=index].iter().collect()));
            }
            other => return Err(format!("unexpected character {other:?}")),
        }
        index += 1;
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::And) {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        let mut expr = match self.peek().cloned() {
            Some(Token::Not) => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err("a parenthesis is not closed".to_string());
                }
                self.at += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.at += 1;
                Expr::Name(name)
            }
            Some(Token::Constant(value)) => {
                self.at += 1;
                Expr::Constant(value)
            }
            Some(other) => return Err(format!("unexpected {other:?}")),
            None => return Err("the expression ends early".to_string()),
        };
        while self.peek() == Some(&Token::Prime) {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr, Error> {
        let fail = |message: String| Error(format!("expression {text:?}: {message}"));
        let tokens = tokens(text).map_err(fail)?;
        let mut parser = Parser { tokens, at: 0 };
        let expr = parser.or().map_err(fail)?;
        if parser.at != parser.tokens.len() {
            return Err(fail(format!(
                "unexpected {:?} after the expression",
                parser.tokens[parser.at]
            )));
        }
        Ok(expr)
    }

    pub fn names(&self) -> BTreeSet<String> {
        let mut found = BTreeSet::new();
        self.collect(&mut found);
        found
    }

    fn collect(&self, found: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Name(name) => {
                found.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect(found),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(found);
                b.collect(found);
            }
        }
    }

    /// The value under `lookup`, which gives each name its level; a name it does not know
    /// is an error.
    pub fn eval(&self, lookup: &dyn Fn(&str) -> Option<bool>) -> Result<bool, Error> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Name(name) => {
                lookup(name).ok_or_else(|| Error(format!("{name} has no level here")))?
            }
            Expr::Not(inner) => !inner.eval(lookup)?,
            Expr::And(a, b) => a.eval(lookup)? & b.eval(lookup)?,
            Expr::Or(a, b) => a.eval(lookup)? | b.eval(lookup)?,
            Expr::Xor(a, b) => a.eval(lookup)? ^ b.eval(lookup)?,
        })
    }
}

impl fmt::Display for Expr {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Expr::Constant(value) => write!(formatter, "{}", u8::from(*value)),
            Expr::Name(name) => write!(formatter, "{name}"),
            Expr::Not(inner) => match inner.as_ref() {
                Expr::Name(_) | Expr::Constant(_) | Expr::Not(_) => write!(formatter, "!{inner}"),
                _ => write!(formatter, "!({inner})"),
            },
            Expr::And(a, b) => write!(formatter, "({a}&{b})"),
            Expr::Or(a, b) => write!(formatter, "({a}|{b})"),
            Expr::Xor(a, b) => write!(formatter, "({a}^{b})"),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &'static [(&'static str, bool)]) -> impl Fn(&str) -> Option<bool> {
        move |name| pairs.iter().find(|(n, _)| *n == name).map(|(_, v)| *v)
    }

    #[test]
    fn precedence_and_primes() {
        let expr = Expr::parse("A | B & !C ^ D'").unwrap();
        let value = expr
            .eval(&levels(&[
                ("A", false),
                ("B", true),
                ("C", false),
                ("D", true),
            ]))
            .unwrap();
        assert!(value);
        assert_eq!(
            Expr::parse("(A+B)*C")
                .unwrap()
                .names()
                .into_iter()
                .collect::<Vec<_>>(),
            ["A", "B", "C"]
        );
    }

    #[test]
    fn garbled_expressions_fail() {
        for text in ["", "A &", "(A | B", "A B", "A # B", "A)"] {
            assert!(Expr::parse(text).is_err(), "{text:?} parsed");
        }
    }

    #[test]
    fn unknown_name_fails() {
        let expr = Expr::parse("A & E").unwrap();
        let error = expr.eval(&levels(&[("A", true)])).unwrap_err();
        assert!(error.0.contains("E has no level"), "{error}");
    }
}
