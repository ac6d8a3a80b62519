// Reader for the hand-written CDL of one cell: one .SUBCKT of MOSFETs from the kit's 1.8 V devices.

use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    N,
    P,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub model: String,
    pub kind: Kind,
    pub w_um: f64,
    pub l_um: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// port directions from a *.PININFO line: I, O or B
    pub directions: Vec<(String, char)>,
}

/// A CDL error, with the file and, where there is one, the line.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CdlError {
    pub file: PathBuf,
    pub line: Option<usize>,
    pub message: String,
}

impl fmt::Display for CdlError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{}: {}", self.file.display(), line, self.message),
            None => write!(f, "{}: {}", self.file.display(), self.message),
        }
    }
}

impl std::error::Error for CdlError {}

const MODELS: [(&str, Kind); 5] = [
    ("sky130_fd_pr__nfet_01v8", Kind::N),
    ("sky130_fd_pr__nfet_01v8_lvt", Kind::N),
    ("sky130_fd_pr__pfet_01v8", Kind::P),
    ("sky130_fd_pr__pfet_01v8_hvt", Kind::P),
    ("sky130_fd_pr__pfet_01v8_lvt", Kind::P),
];

/// Reads the CDL file of one cell.
pub fn read_cdl(path: &Path) -> Result<Netlist, CdlError> {
    let text = std::fs::read_to_string(path).map_err(|e| CdlError {
        file: path.to_path_buf(),
        line: None,
        message: format!("cannot read the CDL: {e}"),
    })?;
    parse_cdl(&text, path)
}

/// Parses CDL text; `file` only names the source in errors.
pub fn parse_cdl(text: &str, file: &Path) -> Result<Netlist, CdlError> {
    let fail = |line: usize, message: String| CdlError { file: file.to_path_buf(), line: Some(line), message };

    let statements = join_statements(text).map_err(|(line, message)| fail(line, message))?;

    let mut netlist: Option<Netlist> = None;
    let mut open_line = 0;
    let mut closed = false;
    for (line, words) in statements {
        let head = words[0].to_ascii_uppercase();

        // cards
        if head.starts_with('.') {
            match head.as_str() {
                ".SUBCKT" => {
                    if let Some(first) = &netlist {
                        return Err(fail(
                            line,
                            format!("a second .SUBCKT; the file already holds {} (one cell a file)", first.name),
                        ));
                    }
                    netlist = Some(subckt_line(&words).map_err(|m| fail(line, m))?);
                    open_line = line;
                }
                ".ENDS" => {
                    let Some(cell) = &netlist else {
                        return Err(fail(line, ".ENDS with no .SUBCKT before it".into()));
                    };
                    if closed {
                        return Err(fail(line, "a second .ENDS".into()));
                    }
                    if words.len() > 2 || (words.len() == 2 && !words[1].eq_ignore_ascii_case(&cell.name)) {
                        return Err(fail(
                            line,
                            format!(".ENDS {} does not close .SUBCKT {}", words[1..].join(" "), cell.name),
                        ));
                    }
                    closed = true;
                }
                ".END" if closed && words.len() == 1 => {}
                ".PININFO" => {
                    let Some(cell) = netlist.as_mut().filter(|_| !closed) else {
                        return Err(fail(line, "*.PININFO outside a .SUBCKT".into()));
                    };
                    for word in &words[1..] {
                        let parsed = word.rsplit_once(':').and_then(|(port, d)| {
                            let d = d.to_ascii_uppercase();
                            (d.len() == 1 && "IOB".contains(&d)).then(|| (port.to_string(), d.chars().next().unwrap()))
                        });
                        let Some((port, direction)) = parsed else {
                            return Err(fail(line, format!("*.PININFO entry {} is not PORT:I, PORT:O or PORT:B", word)));
                        };
                        if !cell.ports.contains(&port) {
                            return Err(fail(line, format!("*.PININFO names {}, which is no port of {}", port, cell.name)));
                        }
                        cell.directions.push((port, direction));
                    }
                }
                _ => return Err(fail(line, format!("unsupported card {}", words[0]))),
            }
            continue;
        }

        // devices
        let Some(cell) = netlist.as_mut() else {
            return Err(fail(line, format!("{} comes before any .SUBCKT", words[0])));
        };
        if closed {
            return Err(fail(line, format!("{} comes after .ENDS", words[0])));
        }
        let device = device_line(&words).map_err(|m| fail(line, m))?;
        if cell.devices.iter().any(|d| d.name.eq_ignore_ascii_case(&device.name)) {
            return Err(fail(line, format!("device {} is named twice", device.name)));
        }
        cell.devices.push(device);
    }

    match netlist {
        None => Err(CdlError { file: file.to_path_buf(), line: None, message: "no .SUBCKT in the file".into() }),
        Some(cell) if !closed => Err(fail(open_line, format!(".SUBCKT {} has no .ENDS", cell.name))),
        Some(cell) => Ok(cell),
    }
}

/// A statement's first line number and its words.
type Statement = (usize, Vec<String>);

/// Joins `+` continuations and drops comments.
fn join_statements(text: &str) -> Result<Vec<Statement>, (usize, String)> {
    let mut statements: Vec<Statement> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let body = match raw.find('$') {
            Some(at) => &raw[..at],
            None => raw,
        };
        let trimmed = body.trim();
        if trimmed.len() >= 9 && trimmed[..9].eq_ignore_ascii_case("*.PININFO") {
            let mut words = vec![".PININFO".to_string()];
            words.extend(trimmed[9..].split_whitespace().map(String::from));
            statements.push((line, words));
            continue;
        }
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            match statements.last_mut() {
                Some((_, words)) => words.extend(rest.split_whitespace().map(String::from)),
                None => return Err((line, "a + continuation with no statement before it".into())),
            }
            continue;
        }
        statements.push((line, trimmed.split_whitespace().map(String::from).collect()));
    }

    // "W = 0.42" and "W= 0.42" become "W=0.42"
    for (_, words) in statements.iter_mut() {
        let mut merged: Vec<String> = Vec::new();
        for word in words.drain(..) {
            let joins = word.starts_with('=') || merged.last().is_some_and(|last| last.ends_with('='));
            match merged.last_mut() {
                Some(last) if joins => last.push_str(&word),
                _ => merged.push(word),
            }
        }
        *words = merged;
    }
    Ok(statements)
}

fn subckt_line(words: &[String]) -> Result<Netlist, String> {
    let Some(name) = words.get(1) else {
        return Err(".SUBCKT has no cell name".into());
    };
    let mut ports: Vec<String> = Vec::new();
    for port in &words[2..] {
        if port.contains('=') || port.contains(':') {
            return Err(format!(".SUBCKT {name} has a parameter ({port}); cells take none"));
        }
        if ports.iter().any(|p| p.eq_ignore_ascii_case(port)) {
            return Err(format!(".SUBCKT {name} lists port {port} twice"));
        }
        ports.push(port.clone());
    }
    Ok(Netlist { name: name.clone(), ports, devices: Vec::new(), directions: Vec::new() })
}

fn device_line(words: &[String]) -> Result<Device, String> {
    let name = &words[0];
    let letter = name.chars().next().map(|c| c.to_ascii_uppercase());
    if letter != Some('M') && letter != Some('X') {
        return Err(format!("unsupported element {name}; a cell holds only M or X transistors"));
    }

    let mut positional: Vec<&String> = Vec::new();
    let mut params: Vec<&String> = Vec::new();
    for word in &words[1..] {
        if word.contains('=') {
            params.push(word);
        } else if params.is_empty() {
            positional.push(word);
        } else {
            return Err(format!("device {name}: {word} comes after the parameters"));
        }
    }
    if positional.len() != 5 {
        let nets = positional.len().saturating_sub(1);
        return Err(format!(
            "device {name} has {nets} nets; a MOSFET takes drain, gate, source and body, then a model"
        ));
    }

    let model_word = positional[4];
    let Some(&(model, kind)) = MODELS.iter().find(|(m, _)| m.eq_ignore_ascii_case(model_word)) else {
        return Err(format!("device {name}: unknown device model {model_word}"));
    };

    let mut w_um = None;
    let mut l_um = None;
    let mut seen: Vec<String> = Vec::new();
    for param in params {
        let (key, value) = param.split_once('=').unwrap_or((param, ""));
        let key = key.to_ascii_uppercase();
        if seen.contains(&key) {
            return Err(format!("device {name}: {key} is given twice"));
        }
        seen.push(key.clone());
        let number = number(value).ok_or_else(|| format!("device {name}: bad number in {param}"))?;
        match key.as_str() {
            "W" => w_um = Some(number),
            "L" => l_um = Some(number),
            "M" | "NF" if number == 1.0 => {}
            "M" | "NF" => return Err(format!("device {name}: {param} is not supported, only {key}=1")),
            _ => return Err(format!("device {name}: unknown parameter {param}")),
        }
    }
    let w_um = w_um.ok_or_else(|| format!("device {name} has no W"))?;
    let l_um = l_um.ok_or_else(|| format!("device {name} has no L"))?;

    Ok(Device {
        name: name.clone(),
        drain: positional[0].clone(),
        gate: positional[1].clone(),
        source: positional[2].clone(),
        body: positional[3].clone(),
        model: model.to_string(),
        kind,
        w_um,
        l_um,
    })
}

/// A plain positive decimal in micrometres; SPICE scale suffixes are refused so that no unit is guessed.
fn number(text: &str) -> Option<f64> {
    let plain = !text.is_empty()
        && text.chars().all(|c| c.is_ascii_digit() || matches!(c, '.' | 'e' | 'E' | '+' | '-'))
        && text.chars().next().is_some_and(|c| c.is_ascii_digit() || c == '.');
    let value: f64 = if plain { text.parse().ok()? } else { return None };
    (value.is_finite() && value > 0.0).then_some(value)
}
