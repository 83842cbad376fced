use std::collections::BTreeSet;

/// A Liberty boolean expression, as in `function`, `three_state`, `when`, `enable` and
/// `data_in`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub(crate) enum Expr {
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
    Open,
    Close,
    Not,
    Quote,
    And,
    Or,
    Xor,
}

// Above this many other inputs, a truth-table walk is refused rather than left to run.
const MAX_TABLE_INPUTS: usize = 16;

impl Expr {
    pub(crate) fn parse(text: &str) -> Result<Expr, String> {
        let tokens = tokens(text)?;
        if tokens.is_empty() {
            return Err(format!("{text:?} is an empty expression"));
        }
        let mut parser = Parser {
            tokens: &tokens,
            next: 0,
        };
        let expr = parser.or().map_err(|e| format!("{text:?}: {e}"))?;
        if parser.next != tokens.len() {
            return Err(format!(
                "{text:?}: unexpected {:?} after a whole expression",
                tokens[parser.next]
            ));
        }
        Ok(expr)
    }

    pub(crate) fn names(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Name(name) => {
                names.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect(names),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(names);
                b.collect(names);
            }
        }
    }

    pub(crate) fn eval(&self, value: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Expr::Constant(constant) => *constant,
            Expr::Name(name) => value(name),
            Expr::Not(inner) => !inner.eval(value),
            Expr::And(a, b) => a.eval(value) && b.eval(value),
            Expr::Or(a, b) => a.eval(value) || b.eval(value),
            Expr::Xor(a, b) => a.eval(value) != b.eval(value),
        }
    }

    /// Verilog text, with every binary operation in parentheses below the top.
    pub(crate) fn verilog(&self) -> String {
        self.verilog_inner(true)
    }

    fn verilog_inner(&self, top: bool) -> String {
        let binary = |a: &Expr, op: &str, b: &Expr| {
            let text = format!("{} {op} {}", a.verilog_inner(false), b.verilog_inner(false));
            if top {
                text
            } else {
                format!("({text})")
            }
        };
        match self {
            Expr::Constant(false) => "1'b0".to_string(),
            Expr::Constant(true) => "1'b1".to_string(),
            Expr::Name(name) => name.clone(),
            Expr::Not(inner) => format!("~{}", inner.verilog_inner(false)),
            Expr::And(a, b) => binary(a, "&", b),
            Expr::Or(a, b) => binary(a, "|", b),
            Expr::Xor(a, b) => binary(a, "^", b),
        }
    }
}

/// How `expr` moves with `input` wherever `condition` holds at both levels of the input.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub(crate) enum Unateness {
    Positive,
    Negative,
    Non,
    Independent,
}

pub(crate) fn unateness(
    expr: &Expr,
    input: &str,
    condition: Option<&Expr>,
) -> Result<Unateness, String> {
    let mut others = expr.names();
    if let Some(condition) = condition {
        others.extend(condition.names());
    }
    others.remove(input);
    let others: Vec<String> = others.into_iter().collect();
    if others.len() > MAX_TABLE_INPUTS {
        return Err(format!(
            "{} inputs besides {input} are more than the {MAX_TABLE_INPUTS} a truth table is walked for",
            others.len()
        ));
    }
    let (mut rises, mut falls) = (false, false);
    let others = &others;
    for row in 0u64..(1 << others.len()) {
        let at = |level: bool| {
            move |name: &str| {
                if name == input {
                    return level;
                }
                let index = others.iter().position(|o| o == name).unwrap_or(0);
                (row >> index) & 1 == 1
            }
        };
        let (low, high) = (at(false), at(true));
        if let Some(condition) = condition {
            if !condition.eval(&low) || !condition.eval(&high) {
                continue;
            }
        }
        match (expr.eval(&low), expr.eval(&high)) {
            (false, true) => rises = true,
            (true, false) => falls = true,
            _ => {}
        }
    }
    Ok(match (rises, falls) {
        (true, false) => Unateness::Positive,
        (false, true) => Unateness::Negative,
        (true, true) => Unateness::Non,
        (false, false) => Unateness::Independent,
    })
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];
        let token = match c {
            _ if c.is_whitespace() => {
                index += 1;
                continue;
            }
            '(' => Token::Open,
            ')' => Token::Close,
            '!' => Token::Not,
            '\'' => Token::Quote,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '0' | '1' if !chars.get(index + 1).is_some_and(|n| is_name_char(*n)) => {
                Token::Constant(c == '1')
            }
            _ if c.is_ascii_alphabetic() || c == '_' => {
                let start = index;
                while index < chars.len() && is_name_char(chars[index]) {
                    index += 1;
                }
                tokens.push(Token::Name(chars[start..index].iter().collect()));
                continue;
            }
            _ => {
                return Err(format!(
                    "{text:?}: character {c:?} is not part of an expression"
                ))
            }
        };
        tokens.push(token);
        index += 1;
    }
    Ok(tokens)
}

fn is_name_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_'
}

// Liberty's precedence, tightest first: postfix ', !, ^, then & * and juxtaposition,
// then | and +.
struct Parser<'a> {
    tokens: &'a [Token],
    next: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.next)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut expr = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.next += 1;
            expr = Expr::Or(Box::new(expr), Box::new(self.and()?));
        }
        Ok(expr)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut expr = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.next += 1,
                Some(Token::Name(_) | Token::Constant(_) | Token::Open | Token::Not) => {}
                _ => return Ok(expr),
            }
            expr = Expr::And(Box::new(expr), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut expr = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.next += 1;
            expr = Expr::Xor(Box::new(expr), Box::new(self.unary()?));
        }
        Ok(expr)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        if self.peek() == Some(&Token::Not) {
            self.next += 1;
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut expr = self.primary()?;
        while self.peek() == Some(&Token::Quote) {
            self.next += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }

    fn primary(&mut self) -> Result<Expr, String> {
        let token = self.peek().cloned();
        self.next += 1;
        match token {
            Some(Token::Name(name)) => Ok(Expr::Name(name)),
            Some(Token::Constant(level)) => Ok(Expr::Constant(level)),
            Some(Token::Open) => {
                let expr = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err("an opening parenthesis is not closed".to_string());
                }
                self.next += 1;
                Ok(expr)
            }
            Some(other) => Err(format!("{other:?} where an input was expected")),
            None => Err("the expression ends where an input was expected".to_string()),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn name(n: &str) -> Box<Expr> {
        Box::new(Expr::Name(n.to_string()))
    }

    #[test]
    fn precedence_follows_liberty() {
        // ^ binds tighter than &, and & tighter than |.
        let expr = Expr::parse("A | B & C ^ D").unwrap();
        let expected = Expr::Or(
            name("A"),
            Box::new(Expr::And(
                name("B"),
                Box::new(Expr::Xor(name("C"), name("D"))),
            )),
        );
        assert_eq!(expr, expected);
        assert_eq!(expr.verilog(), "A | (B & (C ^ D))");
    }

    #[test]
    fn kit_forms_parse_alike() {
        let star = Expr::parse("(!GATE * Q)").unwrap();
        let amp = Expr::parse("!GATE&Q").unwrap();
        let space = Expr::parse("GATE' Q").unwrap();
        assert_eq!(star, amp);
        assert_eq!(amp, space);
        assert_eq!(star.verilog(), "~GATE & Q");
        let plus = Expr::parse("A+B").unwrap();
        assert_eq!(plus, Expr::Or(name("A"), name("B")));
    }

    #[test]
    fn constants_and_names_are_told_apart() {
        assert_eq!(Expr::parse("1").unwrap(), Expr::Constant(true));
        assert_eq!(Expr::parse("!0").unwrap().verilog(), "~1'b0");
        assert!(Expr::parse("10").is_err());
        assert!(Expr::parse("2").is_err());
        assert_eq!(Expr::parse("A1").unwrap(), Expr::Name("A1".to_string()));
    }

    #[test]
    fn garbled_expressions_fail() {
        for text in [
            "", "  ", "(A", "A)", "A &", "& A", "A $ B", "!", "A | | B", "()",
        ] {
            assert!(Expr::parse(text).is_err(), "{text:?}");
        }
    }

    #[test]
    fn unateness_under_a_condition() {
        let mux = Expr::parse("(A0 & !S) | (A1 & S)").unwrap();
        let positive = Expr::parse("A0 & !A1").unwrap();
        let negative = Expr::parse("!A0 & A1").unwrap();
        assert_eq!(unateness(&mux, "S", None).unwrap(), Unateness::Non);
        assert_eq!(
            unateness(&mux, "S", Some(&positive)).unwrap(),
            Unateness::Negative
        );
        assert_eq!(
            unateness(&mux, "S", Some(&negative)).unwrap(),
            Unateness::Positive
        );
        assert_eq!(unateness(&mux, "A0", None).unwrap(), Unateness::Positive);
        let nand = Expr::parse("!(A & B)").unwrap();
        assert_eq!(unateness(&nand, "B", None).unwrap(), Unateness::Negative);
        assert_eq!(unateness(&nand, "C", None).unwrap(), Unateness::Independent);
        let held = Expr::parse("!B").unwrap();
        assert_eq!(
            unateness(&nand, "A", Some(&held)).unwrap(),
            Unateness::Independent
        );
    }

    #[test]
    fn wide_tables_are_refused() {
        let inputs: Vec<String> = (0..=MAX_TABLE_INPUTS).map(|i| format!("I{i}")).collect();
        let expr = Expr::parse(&format!("A & {}", inputs.join(" & "))).unwrap();
        assert!(unateness(&expr, "A", None).is_err());
        let inputs: Vec<String> = (0..MAX_TABLE_INPUTS).map(|i| format!("I{i}")).collect();
        let expr = Expr::parse(&format!("A & {}", inputs.join(" & "))).unwrap();
        assert_eq!(unateness(&expr, "A", None).unwrap(), Unateness::Positive);
    }
}
