// Boolean functions in Liberty's notation: ! (or a trailing '), &, |, ^, parentheses, 0 and 1.

use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Pin(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Pin(name) => *values.get(name).ok_or_else(|| format!("no value for pin {}", name))?,
            Expr::Const(v) => *v,
            Expr::Not(a) => !a.eval(values)?,
            Expr::And(a, b) => a.eval(values)? && b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? || b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }

    /// Pin names, sorted.
    pub fn pins(&self) -> Vec<String> {
        fn walk(e: &Expr, out: &mut Vec<String>) {
            match e {
                Expr::Pin(n) => out.push(n.clone()),
                Expr::Const(_) => {}
                Expr::Not(a) => walk(a, out),
                Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                    walk(a, out);
                    walk(b, out);
                }
            }
        }
        let mut out = Vec::new();
        walk(self, &mut out);
        out.sort();
        out.dedup();
        out
    }
}

/// Parses a function; precedence from loose to tight is |, ^, &, then ! and parentheses.
pub fn parse(text: &str) -> Result<Expr, String> {
    let tokens = tokenize(text)?;
    let mut at = 0;
    let expr = parse_or(&tokens, &mut at)?;
    if at != tokens.len() {
        return Err(format!("function \"{}\": unexpected \"{}\"", text, tokens[at]));
    }
    Ok(expr)
}

fn tokenize(text: &str) -> Result<Vec<String>, String> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            ' ' | '\t' => {}
            '!' | '&' | '|' | '^' | '(' | ')' | '\'' | '*' | '+' => out.push(c.to_string()),
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let mut word = c.to_string();
                while let Some(&n) = chars.peek() {
                    if n.is_ascii_alphanumeric() || n == '_' {
                        word.push(n);
                        chars.next();
                    } else {
                        break;
                    }
                }
                out.push(word);
            }
            other => return Err(format!("function \"{}\": character {:?} is not allowed", text, other)),
        }
    }
    if out.is_empty() {
        return Err("an empty function".into());
    }
    Ok(out)
}

fn parse_or(t: &[String], at: &mut usize) -> Result<Expr, String> {
    let mut left = parse_xor(t, at)?;
    while matches!(t.get(*at).map(String::as_str), Some("|") | Some("+")) {
        *at += 1;
        left = Expr::Or(Box::new(left), Box::new(parse_xor(t, at)?));
    }
    Ok(left)
}

fn parse_xor(t: &[String], at: &mut usize) -> Result<Expr, String> {
    let mut left = parse_and(t, at)?;
    while t.get(*at).map(String::as_str) == Some("^") {
        *at += 1;
        left = Expr::Xor(Box::new(left), Box::new(parse_and(t, at)?));
    }
    Ok(left)
}

fn parse_and(t: &[String], at: &mut usize) -> Result<Expr, String> {
    let mut left = parse_not(t, at)?;
    while matches!(t.get(*at).map(String::as_str), Some("&") | Some("*")) {
        *at += 1;
        left = Expr::And(Box::new(left), Box::new(parse_not(t, at)?));
    }
    Ok(left)
}

fn parse_not(t: &[String], at: &mut usize) -> Result<Expr, String> {
    let mut expr = match t.get(*at).map(String::as_str) {
        Some("!") => {
            *at += 1;
            Expr::Not(Box::new(parse_not(t, at)?))
        }
        Some("(") => {
            *at += 1;
            let inner = parse_or(t, at)?;
            if t.get(*at).map(String::as_str) != Some(")") {
                return Err("a ( with no ) after it".into());
            }
            *at += 1;
            inner
        }
        Some("0") => {
            *at += 1;
            Expr::Const(false)
        }
        Some("1") => {
            *at += 1;
            Expr::Const(true)
        }
        Some(word) if word.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') => {
            *at += 1;
            Expr::Pin(word.to_string())
        }
        Some(other) => return Err(format!("unexpected \"{}\"", other)),
        None => return Err("the function ends too early".into()),
    };
    while t.get(*at).map(String::as_str) == Some("'") {
        *at += 1;
        expr = Expr::Not(Box::new(expr));
    }
    Ok(expr)
}

/// Every assignment of the pins, in counting order with the first pin as the most significant bit.
pub fn assignments(pins: &[String]) -> Vec<BTreeMap<String, bool>> {
    (0..(1u32 << pins.len()))
        .map(|k| pins.iter().enumerate().map(|(i, p)| (p.clone(), k & (1 << (pins.len() - 1 - i)) != 0)).collect())
        .collect()
}

/// An assignment of input pins.
pub type State = BTreeMap<String, bool>;

/// Side states of an arc: assignments of the other inputs under which the output follows `pin`, and whether
/// it follows with the same sense (positive unate) in each.
pub fn side_states(function: &Expr, inputs: &[String], pin: &str) -> Result<Vec<(State, bool)>, String> {
    let others: Vec<String> = inputs.iter().filter(|p| p.as_str() != pin).cloned().collect();
    let mut out = Vec::new();
    for state in assignments(&others) {
        let mut low = state.clone();
        low.insert(pin.to_string(), false);
        let mut high = state.clone();
        high.insert(pin.to_string(), true);
        let (a, b) = (function.eval(&low)?, function.eval(&high)?);
        if a != b {
            out.push((state, b));
        }
    }
    Ok(out)
}

/// The index of the slowest of several measured values (the largest); a tie goes to the first. Every value must
/// be a finite number.
pub fn slowest(values: &[f64]) -> Result<usize, String> {
    if values.is_empty() {
        return Err("no value to pick the slowest of".into());
    }
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        return Err(format!("{} is no number to pick the slowest of", bad));
    }
    let mut best = 0;
    for (i, v) in values.iter().enumerate() {
        if *v > values[best] {
            best = i;
        }
    }
    Ok(best)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect()
    }

    #[test]
    fn inverter_and_c_element_functions() {
        let inv = parse("!A").unwrap();
        assert!(inv.eval(&values(&[("A", false)])).unwrap());
        assert!(!inv.eval(&values(&[("A", true)])).unwrap());
        let f = parse("(A & B) | !(A ^ B)'").unwrap();
        assert_eq!(f.pins(), ["A", "B"]);
        assert!(f.eval(&values(&[("A", true), ("B", false)])).unwrap());
        assert!(parse("A &").is_err());
        assert!(parse("A $ B").is_err());
        assert!(parse("(A").is_err());
        assert!(inv.eval(&values(&[("B", true)])).is_err());
    }

    #[test]
    fn side_states_of_a_nand() {
        let nand = parse("!(A & B)").unwrap();
        let states = side_states(&nand, &["A".to_string(), "B".to_string()], "A").unwrap();
        assert_eq!(states, vec![(values(&[("B", true)]), false)]);
    }

    #[test]
    fn slowest_is_the_same_in_either_order() {
        assert_eq!(slowest(&[12.0, 15.0]).unwrap(), 1);
        assert_eq!(slowest(&[15.0, 12.0]).unwrap(), 0);
        assert_eq!(slowest(&[3.0, 3.0]).unwrap(), 0);
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[1.0, f64::NAN]).is_err());
    }
}
