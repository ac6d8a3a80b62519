// A model library trimmed to the device types that the cells use, written from the kit's combined
// sky130.lib.spice. For each corner section the writer follows the section's includes through the kit and
// keeps the options, the .subckt blocks of the wanted devices with their .model cards, and every .param
// statement that those blocks reach directly or through other parameters, in the kit's order. A deck reads
// the result as it read the kit's library, with `.lib build/models/sky130.lib.spice tt`.

use std::collections::{BTreeSet, HashSet};
use std::fmt;
use std::path::{Component, Path, PathBuf};

/// The trimmed library, from the project's root.
pub const LIBRARY: &str = "build/models/sky130.lib.spice";

/// The kit's combined library, from PDK_ROOT.
pub const KIT_LIBRARY: &str = "sky130A/libs.tech/combined/sky130.lib.spice";

/// The kit's standard-cell netlist, from PDK_ROOT.
pub const KIT_CELLS: &str = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

/// Deepest chain of includes that the writer follows.
const MAX_DEPTH: usize = 16;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ModelError(pub String);

impl fmt::Display for ModelError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for ModelError {}

fn fail<T>(message: String) -> Result<T, ModelError> {
    Err(ModelError(message))
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Param,
    Function,
    Option,
    Subckt,
    Model,
}

/// One statement of a kit file: a first line with its continuations, or a whole .subckt block.
struct Statement {
    kind: Kind,
    /// the subcircuit's, model's or function's name, lower case
    name: String,
    lines: Vec<String>,
    /// index into the section's files
    file: usize,
}

/// Every statement of one corner section, in the order that ngspice reads them.
#[derive(Default)]
struct Section {
    statements: Vec<Statement>,
    files: Vec<PathBuf>,
}

/// Figures of one written section.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SectionSummary {
    pub name: String,
    pub files: usize,
    pub parameters: usize,
    pub parameters_kept: usize,
    /// the kept .subckt and top-level .model names, in the kit's spelling
    pub kept: Vec<String>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Trimmed {
    pub text: String,
    pub sections: Vec<SectionSummary>,
}

fn read_text(path: &Path) -> Result<String, ModelError> {
    std::fs::read_to_string(path).map_err(|e| ModelError(format!("cannot read the kit file {}: {}", path.display(), e)))
}

/// The path as written, with `.` and `..` taken out by name only.
fn normal(path: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for part in path.components() {
        match part {
            Component::CurDir => {}
            Component::ParentDir => {
                if !out.pop() {
                    out.push("..");
                }
            }
            other => out.push(other),
        }
    }
    out
}

/// The code of a line without its inline comment (`;`, `//`, or `$` after a blank).
fn code(line: &str) -> &str {
    let bytes = line.as_bytes();
    for (i, &b) in bytes.iter().enumerate() {
        let cut = match b {
            b';' => true,
            b'/' => bytes.get(i + 1) == Some(&b'/'),
            b'$' => i == 0 || bytes[i - 1].is_ascii_whitespace(),
            _ => false,
        };
        if cut {
            return &line[..i];
        }
    }
    line
}

fn is_comment(line: &str) -> bool {
    let trimmed = line.trim_start();
    trimmed.is_empty() || trimmed.starts_with('*')
}

fn head(line: &str) -> String {
    code(line).split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

/// Every name in the text, lower case; numbers with their exponents and scale letters are skipped.
fn identifiers(lines: &[String]) -> HashSet<String> {
    let mut names = HashSet::new();
    for line in lines.iter().filter(|l| !is_comment(l)) {
        let chars: Vec<char> = code(line).chars().collect();
        let mut i = 0;
        while i < chars.len() {
            let c = chars[i];
            if c.is_ascii_digit() || (c == '.' && chars.get(i + 1).is_some_and(|d| d.is_ascii_digit())) {
                while i < chars.len() && (chars[i].is_ascii_digit() || chars[i] == '.') {
                    i += 1;
                }
                if i < chars.len() && (chars[i] == 'e' || chars[i] == 'E') {
                    let sign = usize::from(chars.get(i + 1).is_some_and(|&s| s == '+' || s == '-'));
                    if chars.get(i + 1 + sign).is_some_and(|d| d.is_ascii_digit()) {
                        i += 1 + sign;
                        while i < chars.len() && chars[i].is_ascii_digit() {
                            i += 1;
                        }
                    }
                }
                while i < chars.len() && chars[i].is_ascii_alphabetic() {
                    i += 1;
                }
            } else if c.is_ascii_alphabetic() || c == '_' {
                let start = i;
                while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                    i += 1;
                }
                names.insert(chars[start..i].iter().collect::<String>().to_ascii_lowercase());
            } else {
                i += 1;
            }
        }
    }
    names
}

/// The names that a .param statement assigns, lower case.
fn assigned(lines: &[String]) -> HashSet<String> {
    let mut names = HashSet::new();
    for (n, line) in lines.iter().filter(|l| !is_comment(l)).enumerate() {
        let mut text = code(line).trim_start();
        if n == 0 {
            text = text.get(6..).unwrap_or("");
        } else {
            text = text.strip_prefix('+').unwrap_or(text);
        }
        let chars: Vec<char> = text.chars().collect();
        let mut i = 0;
        while i < chars.len() {
            let c = chars[i];
            let starts = (c.is_ascii_alphabetic() || c == '_') && (i == 0 || !(chars[i - 1].is_ascii_alphanumeric() || chars[i - 1] == '_' || chars[i - 1] == '.'));
            if !starts {
                i += 1;
                continue;
            }
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            let name: String = chars[start..i].iter().collect();
            let mut j = i;
            while j < chars.len() && chars[j].is_ascii_whitespace() {
                j += 1;
            }
            if chars.get(j) == Some(&'=') && chars.get(j + 1) != Some(&'=') {
                names.insert(name.to_ascii_lowercase());
            }
        }
    }
    names
}

/// The lines of section `name` in a library file, each with its line number.
fn section_lines(path: &Path, text: &str, name: &str) -> Result<Vec<(usize, String)>, ModelError> {
    let mut lines = text.lines().enumerate().map(|(i, l)| (i + 1, l));
    let found = lines.by_ref().find(|(_, line)| {
        let words: Vec<&str> = code(line).split_whitespace().collect();
        words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1].eq_ignore_ascii_case(name)
    });
    if found.is_none() {
        return fail(format!("{}: no section .lib {}", path.display(), name));
    }
    let mut out = Vec::new();
    for (number, line) in lines {
        if head(line) == ".endl" {
            return Ok(out);
        }
        out.push((number, line.to_string()));
    }
    fail(format!("{}: section .lib {} has no .endl", path.display(), name))
}

/// The file that an .include or .lib line names, from the folder of the file that holds the line.
fn named_file(from: &Path, word: &str) -> PathBuf {
    let name = word.trim_matches(|c| c == '"' || c == '\'');
    from.parent().unwrap_or(Path::new("")).join(name)
}

/// Reads the statements of `lines` from `path` into the section, following includes.
fn gather(path: &Path, lines: &[(usize, String)], depth: usize, section: &mut Section) -> Result<(), ModelError> {
    if depth > MAX_DEPTH {
        return fail(format!("{}: includes nest deeper than {} files", path.display(), MAX_DEPTH));
    }
    let file = section.files.len();
    section.files.push(path.to_path_buf());
    let at = |number: usize| format!("{}:{}", path.display(), number);
    let mut i = 0;
    while i < lines.len() {
        let (number, line) = &lines[i];
        i += 1;
        if is_comment(line) {
            continue;
        }
        let words: Vec<String> = code(line).split_whitespace().map(String::from).collect();
        if words.is_empty() {
            continue;
        }
        let first = words[0].to_ascii_lowercase();
        if first.starts_with('+') {
            return fail(format!("{}: a continuation line with no statement before it", at(*number)));
        }

        // a statement with its continuation lines
        let mut statement = vec![line.clone()];
        let mut end = i;
        while end < lines.len() {
            let next = &lines[end].1;
            if is_comment(next) {
                end += 1;
                continue;
            }
            if !next.trim_start().starts_with('+') {
                break;
            }
            statement.push(next.clone());
            end += 1;
            i = end;
        }

        match first.as_str() {
            ".include" | ".inc" => {
                let Some(word) = words.get(1) else {
                    return fail(format!("{}: .include names no file", at(*number)));
                };
                let target = named_file(path, word);
                let text = read_text(&target).map_err(|e| ModelError(format!("{}: {}", at(*number), e)))?;
                let all: Vec<(usize, String)> = text.lines().enumerate().map(|(k, l)| (k + 1, l.to_string())).collect();
                gather(&target, &all, depth + 1, section)?;
            }
            ".lib" => {
                let [_, word, name] = words.as_slice() else {
                    return fail(format!("{}: a .lib line inside a section must name a file and a section", at(*number)));
                };
                let target = named_file(path, word);
                let text = read_text(&target).map_err(|e| ModelError(format!("{}: {}", at(*number), e)))?;
                let inner = section_lines(&target, &text, name)?;
                gather(&target, &inner, depth + 1, section)?;
            }
            ".subckt" => {
                let Some(name) = words.get(1) else {
                    return fail(format!("{}: .subckt has no name", at(*number)));
                };
                let mut block = statement;
                let mut open = 1;
                while open > 0 {
                    let Some((_, inner)) = lines.get(i) else {
                        return fail(format!("{}: .subckt {} has no .ends", at(*number), name));
                    };
                    i += 1;
                    block.push(inner.clone());
                    if is_comment(inner) {
                        continue;
                    }
                    match head(inner).as_str() {
                        ".subckt" => open += 1,
                        ".ends" => open -= 1,
                        _ => {}
                    }
                }
                section.statements.push(Statement { kind: Kind::Subckt, name: name.to_ascii_lowercase(), lines: block, file });
            }
            ".param" | ".func" | ".option" | ".options" | ".model" => {
                let (kind, name) = match first.as_str() {
                    ".param" => (Kind::Param, String::new()),
                    ".func" => {
                        let name = words.get(1).map(|w| w.split('(').next().unwrap_or("")).unwrap_or("");
                        (Kind::Function, name.to_ascii_lowercase())
                    }
                    ".model" => {
                        let Some(name) = words.get(1) else {
                            return fail(format!("{}: .model has no name", at(*number)));
                        };
                        (Kind::Model, name.to_ascii_lowercase())
                    }
                    _ => (Kind::Option, String::new()),
                };
                section.statements.push(Statement { kind, name, lines: statement, file });
            }
            _ => return fail(format!("{}: {} outside a subcircuit is not a statement that the model writer can place", at(*number), words[0])),
        }
    }
    Ok(())
}

/// A model's name without its bin number (`nshort_model.3` is `nshort_model`).
fn base_name(name: &str) -> &str {
    name.split('.').next().unwrap_or(name)
}

/// Writes one section's kept statements and returns its figures.
fn trim_section(library: &Path, text: &str, root: &Path, name: &str, devices: &BTreeSet<String>, out: &mut String) -> Result<SectionSummary, ModelError> {
    let lines = section_lines(library, text, name)?;
    let mut section = Section::default();
    gather(library, &lines, 0, &mut section)?;
    let statements = &section.statements;

    // the devices themselves
    let mut keep = vec![false; statements.len()];
    let mut needed: HashSet<String> = HashSet::new();
    for device in devices {
        let wanted = device.to_ascii_lowercase();
        let found: Vec<usize> = (0..statements.len()).filter(|&k| statements[k].kind == Kind::Subckt && statements[k].name == wanted).collect();
        match found.as_slice() {
            [] => return fail(format!("{}: section {} has no .subckt {} in any of its {} files", library.display(), name, device, section.files.len())),
            [k] => {
                keep[*k] = true;
                needed.extend(identifiers(&statements[*k].lines));
            }
            _ => {
                let files: Vec<String> = found.iter().map(|&k| section.files[statements[k].file].display().to_string()).collect();
                return fail(format!("{}: section {} defines .subckt {} {} times ({})", library.display(), name, device, found.len(), files.join(", ")));
            }
        }
    }
    for (k, statement) in statements.iter().enumerate() {
        if statement.kind == Kind::Option {
            keep[k] = true;
        }
    }

    // everything that the kept text names, until nothing new is named
    let assigns: Vec<HashSet<String>> = statements.iter().map(|s| if s.kind == Kind::Param { assigned(&s.lines) } else { HashSet::new() }).collect();
    loop {
        let mut grown = false;
        for (k, statement) in statements.iter().enumerate() {
            if keep[k] {
                continue;
            }
            let reached = match statement.kind {
                Kind::Param => assigns[k].iter().any(|n| needed.contains(n)),
                Kind::Function => needed.contains(&statement.name),
                Kind::Subckt | Kind::Model => needed.contains(base_name(&statement.name)),
                Kind::Option => false,
            };
            if reached {
                keep[k] = true;
                needed.extend(identifiers(&statement.lines));
                grown = true;
            }
        }
        if !grown {
            break;
        }
    }

    // A file that a kept block reads itself would leave a path in the text.
    for (k, statement) in statements.iter().enumerate() {
        if keep[k] && statement.kind == Kind::Subckt && statement.lines.iter().any(|l| !is_comment(l) && matches!(head(l).as_str(), ".include" | ".inc" | ".lib")) {
            return fail(format!("{}: .subckt {} reads a file of its own, which the model writer does not follow", section.files[statement.file].display(), statement.name));
        }
    }

    // the kept statements in the kit's order, each run headed by its file
    out.push_str(&format!(".lib {}\n", name));
    let mut last_file = None;
    let mut options: HashSet<String> = HashSet::new();
    let mut kept = Vec::new();
    for (k, statement) in statements.iter().enumerate() {
        if !keep[k] {
            continue;
        }
        if statement.kind == Kind::Option {
            let key = statement.lines.iter().map(|l| l.split_whitespace().collect::<Vec<_>>().join(" ").to_ascii_lowercase()).collect::<Vec<_>>().join(" ");
            if !options.insert(key) {
                continue;
            }
        }
        if matches!(statement.kind, Kind::Subckt | Kind::Model) {
            kept.push(statement.lines[0].split_whitespace().nth(1).unwrap_or("").to_string());
        }
        if last_file != Some(statement.file) {
            let file = normal(&section.files[statement.file]);
            let shown = file.strip_prefix(normal(root)).map(Path::to_path_buf).unwrap_or_else(|_| PathBuf::from(file.file_name().unwrap_or_default()));
            out.push_str(&format!("\n* from {}\n", shown.display()));
            last_file = Some(statement.file);
        }
        for line in &statement.lines {
            out.push_str(line.trim_end());
            out.push('\n');
        }
    }
    out.push_str(&format!(".endl {}\n", name));

    let parameters = statements.iter().filter(|s| s.kind == Kind::Param).count();
    let parameters_kept = statements.iter().zip(&keep).filter(|(s, &k)| k && s.kind == Kind::Param).count();
    Ok(SectionSummary { name: name.to_string(), files: section.files.len(), parameters, parameters_kept, kept })
}

/// The kit's library at `library` trimmed to `devices`, one section for each of `sections`. Files are named in
/// the text from `root`.
pub fn trim(library: &Path, root: &Path, sections: &[String], devices: &BTreeSet<String>) -> Result<Trimmed, ModelError> {
    if sections.is_empty() {
        return fail("no corner section to write".into());
    }
    if devices.is_empty() {
        return fail("no device type to write".into());
    }
    let text = read_text(library)?;
    let mut out = format!(
        "* SKY130 models of {} for the sections {}\n\
         * Trimmed from the kit's combined sky130.lib.spice and the files that each section includes. Every other\n\
         * device of the kit is left out, so a deck that names one stops on an unknown subcircuit or model.\n",
        devices.iter().cloned().collect::<Vec<_>>().join(" "),
        sections.join(" "),
    );
    let mut summaries = Vec::new();
    for name in sections {
        out.push('\n');
        summaries.push(trim_section(library, &text, root, name, devices, &mut out)?);
    }
    Ok(Trimmed { text: out, sections: summaries })
}

/// The device types that the CDL files in `folder` name.
pub fn cell_devices(folder: &Path) -> Result<BTreeSet<String>, ModelError> {
    let entries = std::fs::read_dir(folder).map_err(|e| ModelError(format!("cannot read {}: {}", folder.display(), e)))?;
    let mut files: Vec<PathBuf> = entries.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.extension().is_some_and(|x| x == "cdl")).collect();
    files.sort();
    if files.is_empty() {
        return fail(format!("{}: no CDL file", folder.display()));
    }
    let mut devices = BTreeSet::new();
    for file in files {
        let netlist = crate::cdl::read_cdl(&file).map_err(|e| ModelError(e.to_string()))?;
        devices.extend(netlist.devices.into_iter().map(|d| d.model));
    }
    Ok(devices)
}

/// The device types of the named cells in the kit's standard-cell netlist.
pub fn kit_cell_devices(netlist: &Path, cells: &[String]) -> Result<BTreeSet<String>, ModelError> {
    let mut devices = BTreeSet::new();
    if cells.is_empty() {
        return Ok(devices);
    }
    let text = read_text(netlist)?;
    let mut statements: Vec<Vec<String>> = Vec::new();
    for line in text.lines().filter(|l| !is_comment(l)) {
        let words: Vec<String> = code(line).split_whitespace().map(String::from).collect();
        match (line.trim_start().strip_prefix('+'), statements.last_mut()) {
            (Some(rest), Some(last)) => last.extend(code(rest).split_whitespace().map(String::from)),
            _ if words.is_empty() => {}
            _ => statements.push(words),
        }
    }
    for cell in cells {
        let start = statements.iter().position(|w| w.len() > 1 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == *cell);
        let Some(start) = start else {
            return fail(format!("{}: no .subckt {}", netlist.display(), cell));
        };
        let mut closed = false;
        for words in &statements[start + 1..] {
            let first = words[0].to_ascii_lowercase();
            if first == ".ends" {
                closed = true;
                break;
            }
            let positional: Vec<&String> = words.iter().take_while(|w| !w.contains('=')).collect();
            let model = match first.chars().next() {
                Some('x') => positional.last().copied(),
                Some('m') => positional.get(5).copied(),
                _ => None,
            };
            if let Some(model) = model {
                devices.insert(model.clone());
            }
        }
        if !closed {
            return fail(format!("{}: .subckt {} has no .ends", netlist.display(), cell));
        }
    }
    Ok(devices)
}

/// The process of every [[corner]] in the limits file, once each, in the file's order.
pub fn corner_processes(limits: &Path) -> Result<Vec<String>, ModelError> {
    let text = std::fs::read_to_string(limits).map_err(|e| ModelError(format!("cannot read {}: {}", limits.display(), e)))?;
    let doc: toml::Value = text.parse().map_err(|e| ModelError(format!("{}: {}", limits.display(), e)))?;
    let Some(corners) = doc.get("corner").and_then(|c| c.as_array()) else {
        return fail(format!("{}: no [[corner]]", limits.display()));
    };
    let mut processes = Vec::new();
    for corner in corners {
        let Some(process) = corner.get("process").and_then(|p| p.as_str()) else {
            return fail(format!("{}: a [[corner]] has no process", limits.display()));
        };
        if !processes.iter().any(|p| p == process) {
            processes.push(process.to_string());
        }
    }
    Ok(processes)
}

/// PDK_ROOT from the environment.
pub fn pdk_root() -> Result<PathBuf, ModelError> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => Ok(PathBuf::from(root)),
        _ => fail(format!("PDK_ROOT is not set, and the model library is written from $PDK_ROOT/{}", KIT_LIBRARY)),
    }
}

/// `ritile models`: writes LIBRARY under `project` for the project's cells and the named kit cells, and
/// returns a line on what it wrote.
pub fn write_library(project: &Path, kit_cells: &[String]) -> Result<String, ModelError> {
    let root = pdk_root()?;
    let mut devices = cell_devices(&project.join("cells"))?;
    devices.extend(kit_cell_devices(&root.join(KIT_CELLS), kit_cells)?);
    let sections = corner_processes(&project.join("signoff/ritile.limits.toml"))?;
    let trimmed = trim(&root.join(KIT_LIBRARY), &root, &sections, &devices)?;

    // written beside and then moved, so that a deck never reads half a file
    let target = project.join(LIBRARY);
    let folder = target.parent().unwrap_or(project);
    std::fs::create_dir_all(folder).map_err(|e| ModelError(format!("cannot make {}: {}", folder.display(), e)))?;
    let partial = target.with_extension("spice.partial");
    std::fs::write(&partial, &trimmed.text).map_err(|e| ModelError(format!("cannot write {}: {}", partial.display(), e)))?;
    std::fs::rename(&partial, &target).map_err(|e| ModelError(format!("cannot move {} to {}: {}", partial.display(), target.display(), e)))?;

    let mut report = format!("models: wrote {}, {} kB, devices {}", LIBRARY, trimmed.text.len() / 1000, devices.iter().cloned().collect::<Vec<_>>().join(" "));
    for section in &trimmed.sections {
        report.push_str(&format!(
            "\nmodels: section {} from {} kit files, {} of {} parameter statements, {}",
            section.name,
            section.files,
            section.parameters_kept,
            section.parameters,
            section.kept.join(" ")
        ));
    }
    Ok(report)
}
