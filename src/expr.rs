use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Var(String),
    Not(Box<Expr>),
    And(Vec<Expr>),
    Or(Vec<Expr>),
}

impl Expr {
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Var(name) => *values.get(name).ok_or_else(|| format!("signal {} has no value", name))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(terms) => {
                let mut all = true;
                for term in terms {
                    all &= term.eval(values)?;
                }
                all
            }
            Expr::Or(terms) => {
                let mut any = false;
                for term in terms {
                    any |= term.eval(values)?;
                }
                any
            }
        })
    }

    pub fn vars(&self) -> BTreeSet<String> {
        let mut out = BTreeSet::new();
        self.collect(&mut out);
        out
    }

    fn collect(&self, out: &mut BTreeSet<String>) {
        match self {
            Expr::Var(name) => {
                out.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect(out),
            Expr::And(terms) | Expr::Or(terms) => terms.iter().for_each(|t| t.collect(out)),
        }
    }

    pub fn not(self) -> Expr {
        match self {
            Expr::Not(inner) => *inner,
            other => Expr::Not(Box::new(other)),
        }
    }

    // Replaces each named signal by its expression, once; the expressions are not searched again
    pub fn substitute(&self, with: &BTreeMap<String, Expr>) -> Expr {
        match self {
            Expr::Var(name) => with.get(name).cloned().unwrap_or_else(|| self.clone()),
            Expr::Not(inner) => Expr::Not(Box::new(inner.substitute(with))),
            Expr::And(terms) => Expr::And(terms.iter().map(|t| t.substitute(with)).collect()),
            Expr::Or(terms) => Expr::Or(terms.iter().map(|t| t.substitute(with)).collect()),
        }
    }

    // Swaps every label for its complement, which turns a pull-up's conduction into the function
    pub fn invert_labels(&self) -> Expr {
        match self {
            Expr::Var(_) => Expr::Not(Box::new(self.clone())),
            Expr::Not(inner) => inner.invert_labels().not(),
            Expr::And(terms) => Expr::And(terms.iter().map(|t| t.invert_labels()).collect()),
            Expr::Or(terms) => Expr::Or(terms.iter().map(|t| t.invert_labels()).collect()),
        }
    }
}

impl fmt::Display for Expr {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Expr::Var(name) => write!(f, "{}", name),
            Expr::Not(inner) => match **inner {
                Expr::Var(_) => write!(f, "!{}", inner),
                _ => write!(f, "!({})", inner),
            },
            Expr::And(terms) | Expr::Or(terms) => {
                let join = if matches!(self, Expr::And(_)) { " & " } else { " | " };
                for (index, term) in terms.iter().enumerate() {
                    if index > 0 {
                        write!(f, "{}", join)?;
                    }
                    match term {
                        Expr::Or(_) if join == " & " => write!(f, "({})", term)?,
                        _ => write!(f, "{}", term)?,
                    }
                }
                Ok(())
            }
        }
    }
}

struct Parser<'a> {
    chars: Vec<char>,
    at: usize,
    text: &'a str,
}

impl<'a> Parser<'a> {
    fn skip(&mut self) {
        while self.at < self.chars.len() && self.chars[self.at].is_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.skip();
        self.chars.get(self.at).copied()
    }

    fn error(&self, what: &str) -> String {
        format!("function '{}': {} at character {}", self.text, what, self.at + 1)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut terms = vec![self.and()?];
        while self.peek() == Some('|') {
            self.at += 1;
            terms.push(self.and()?);
        }
        Ok(if terms.len() == 1 { terms.pop().unwrap() } else { Expr::Or(terms) })
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut terms = vec![self.unary()?];
        while self.peek() == Some('&') {
            self.at += 1;
            terms.push(self.unary()?);
        }
        Ok(if terms.len() == 1 { terms.pop().unwrap() } else { Expr::And(terms) })
    }

    fn unary(&mut self) -> Result<Expr, String> {
        match self.peek() {
            Some('!') => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some('(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(')') {
                    return Err(self.error("expected ')'"));
                }
                self.at += 1;
                Ok(inner)
            }
            Some(c) if c.is_ascii_alphabetic() || c == '_' => {
                let start = self.at;
                while self.at < self.chars.len() && (self.chars[self.at].is_ascii_alphanumeric() || self.chars[self.at] == '_') {
                    self.at += 1;
                }
                Ok(Expr::Var(self.chars[start..self.at].iter().collect()))
            }
            Some(_) => Err(self.error("unexpected character")),
            None => Err(self.error("unexpected end")),
        }
    }
}

pub fn parse(text: &str) -> Result<Expr, String> {
    let mut parser = Parser { chars: text.chars().collect(), at: 0, text };
    let expr = parser.or()?;
    if parser.peek().is_some() {
        return Err(parser.error("unexpected text"));
    }
    Ok(expr)
}

// Compares two functions over every combination of their inputs; returns a differing assignment
pub fn differ(a: &Expr, b: &Expr) -> Result<Option<BTreeMap<String, bool>>, String> {
    let names: Vec<String> = a.vars().union(&b.vars()).cloned().collect();
    if names.len() > 16 {
        return Err(format!("{} inputs are too many for a truth table", names.len()));
    }
    for row in 0..(1u32 << names.len()) {
        let values: BTreeMap<String, bool> =
            names.iter().enumerate().map(|(i, n)| (n.clone(), row >> i & 1 == 1)).collect();
        if a.eval(&values)? != b.eval(&values)? {
            return Ok(Some(values));
        }
    }
    Ok(None)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_and_evaluates() {
        let f = parse("!((A1 | A2) & B1)").unwrap();
        let mut v = BTreeMap::new();
        v.insert("A1".to_string(), true);
        v.insert("A2".to_string(), false);
        v.insert("B1".to_string(), true);
        assert!(!f.eval(&v).unwrap());
        v.insert("B1".to_string(), false);
        assert!(f.eval(&v).unwrap());
    }

    #[test]
    fn garbled_function_fails() {
        assert!(parse("A1 & (B1").is_err());
        assert!(parse("A1 + B1").is_err());
        assert!(parse("").is_err());
    }

    #[test]
    fn substitution_replaces_named_signals() {
        let mut with = BTreeMap::new();
        with.insert("S_N".to_string(), parse("!S").unwrap());
        let f = parse("!(S & A1 | S_N & A0)").unwrap().substitute(&with);
        assert_eq!(f.vars().into_iter().collect::<Vec<_>>(), vec!["A0", "A1", "S"]);
        assert_eq!(differ(&f, &parse("!(S & A1 | !S & A0)").unwrap()).unwrap(), None);
    }

    #[test]
    fn truth_table_finds_a_difference() {
        let a = parse("!(A & B)").unwrap();
        let b = parse("!A | !B").unwrap();
        assert_eq!(differ(&a, &b).unwrap(), None);
        let c = parse("!A & !B").unwrap();
        assert!(differ(&a, &c).unwrap().is_some());
    }
}
