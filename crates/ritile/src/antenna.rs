// Antenna areas of a cell's signal pins, measured from the cell's own GDS. The plane is cut into a grid at
// every rectangle edge, the cells of each conductor are joined to their neighbours and through licon1 and
// mcon to the layer above, and the li1 and met1 labels name the nets that result. Gate area is poly over
// diff, and diffusion area is diff outside poly, each summed over the pieces that reach a pin's net.

use std::collections::HashMap;
use std::fmt;
use std::path::Path;

use crate::gds::read_gds;
use crate::layout::{um, CellLayout, Direction, Rect, Use};

/// Layers of the rule table that the measurement reads.
const LAYERS: [&str; 8] = ["poly", "diff", "licon1", "li1", "mcon", "met1", "li1_label", "met1_label"];

/// Layers that a cell with signal pins must hold.
const DRAWN: [&str; 4] = ["poly", "diff", "licon1", "li1"];

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct AntennaError {
    pub cell: String,
    pub message: String,
}

impl fmt::Display for AntennaError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.cell, self.message)
    }
}

impl std::error::Error for AntennaError {}

/// Figures of one signal pin, in square nanometres.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PinAntenna {
    pub pin: String,
    /// Gate area of an input; None where no gate is on the pin's net.
    pub gate_area: Option<i64>,
    /// Diffusion area of an output; None on an input.
    pub diff_area: Option<i64>,
}

/// The measured figures of every signal pin of one cell, in the cell's pin order.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Antenna {
    pub cell: String,
    pub pins: Vec<PinAntenna>,
}

// bits of a grid cell
const POLY: u8 = 1;
const DIFF: u8 = 2;
const LICON: u8 = 4;
const LI1: u8 = 8;
const MCON: u8 = 16;
const MET1: u8 = 32;

// conductor planes
const PLANE_POLY: usize = 0;
const PLANE_SOURCE: usize = 1;
const PLANE_LI1: usize = 2;
const PLANE_MET1: usize = 3;
const PLANES: usize = 4;

struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    bits: Vec<u8>,
}

impl Grid {
    fn new(rects: &[(u8, Rect)]) -> Grid {
        let mut xs: Vec<i64> = rects.iter().flat_map(|(_, r)| [r.x0, r.x1]).collect();
        let mut ys: Vec<i64> = rects.iter().flat_map(|(_, r)| [r.y0, r.y1]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let columns = xs.len().saturating_sub(1);
        let rows = ys.len().saturating_sub(1);
        let mut grid = Grid { xs, ys, bits: vec![0; columns * rows] };
        for &(bit, r) in rects {
            let (i0, i1) = (grid.x_index(r.x0), grid.x_index(r.x1));
            let (j0, j1) = (grid.y_index(r.y0), grid.y_index(r.y1));
            for j in j0..j1 {
                for i in i0..i1 {
                    let k = grid.cell(i, j);
                    grid.bits[k] |= bit;
                }
            }
        }
        grid
    }

    fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn rows(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    fn x_index(&self, x: i64) -> usize {
        self.xs.binary_search(&x).expect("every edge is a grid line")
    }

    fn y_index(&self, y: i64) -> usize {
        self.ys.binary_search(&y).expect("every edge is a grid line")
    }

    fn cell(&self, i: usize, j: usize) -> usize {
        j * self.columns() + i
    }

    fn area(&self, k: usize) -> i64 {
        let (i, j) = (k % self.columns(), k / self.columns());
        (self.xs[i + 1] - self.xs[i]) * (self.ys[j + 1] - self.ys[j])
    }

    fn rect(&self, k: usize) -> Rect {
        let (i, j) = (k % self.columns(), k / self.columns());
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    /// Whether grid cell k carries `plane`.
    fn on(&self, k: usize, plane: usize) -> bool {
        let bits = self.bits[k];
        match plane {
            PLANE_POLY => bits & POLY != 0,
            PLANE_SOURCE => bits & DIFF != 0 && bits & POLY == 0,
            PLANE_LI1 => bits & LI1 != 0,
            _ => bits & MET1 != 0,
        }
    }

    /// The grid cells whose closed area holds the point; two to four where it lies on grid lines.
    fn cells_at(&self, x: i64, y: i64) -> Vec<usize> {
        let around = |lines: &[i64], v: i64| -> Vec<usize> {
            match lines.binary_search(&v) {
                Ok(n) => [n.checked_sub(1), (n + 1 < lines.len()).then_some(n)].into_iter().flatten().collect(),
                Err(n) if n > 0 && n < lines.len() => vec![n - 1],
                Err(_) => Vec::new(),
            }
        };
        let mut cells = Vec::new();
        for j in around(&self.ys, y) {
            for i in around(&self.xs, x) {
                cells.push(self.cell(i, j));
            }
        }
        cells
    }
}

struct Nets {
    parent: Vec<usize>,
}

impl Nets {
    fn find(&mut self, mut node: usize) -> usize {
        while self.parent[node] != node {
            self.parent[node] = self.parent[self.parent[node]];
            node = self.parent[node];
        }
        node
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

/// Reads the GDS that was written for `cell` and measures the antenna areas of its signal pins. `layers` is
/// the rule table's map from layer name to GDS layer and datatype.
pub fn measure(path: &Path, cell: &CellLayout, layers: &HashMap<String, (i16, i16)>) -> Result<Antenna, AntennaError> {
    let fail = |message: String| AntennaError { cell: cell.name.clone(), message };
    let number =
        |name: &str| layers.get(name).copied().ok_or_else(|| fail(format!("the rule table has no layer {name}")));
    let mut pairs = HashMap::new();
    for name in LAYERS {
        pairs.insert(name, number(name)?);
    }

    let gds = read_gds(path).map_err(|e| fail(e.to_string()))?;
    if gds.name != cell.name {
        return Err(fail(format!("{} holds cell {}, not {}", path.display(), gds.name, cell.name)));
    }
    // areas are reported in nm2, so the database unit must be 1 nm
    if (gds.units.1 - 1e-9).abs() > 1e-15 {
        return Err(fail(format!("{} has a database unit of {} m, not 1 nm", path.display(), gds.units.1)));
    }

    let signals: Vec<_> = cell.pins.iter().filter(|p| p.usage == Use::Signal).collect();
    if signals.is_empty() {
        return Ok(Antenna { cell: cell.name.clone(), pins: Vec::new() });
    }
    for name in DRAWN {
        if !gds.rects.iter().any(|(pair, _)| *pair == pairs[name]) {
            let (layer, datatype) = pairs[name];
            return Err(fail(format!(
                "{} has no {name} ({layer}/{datatype}) to measure the antenna areas from",
                path.display()
            )));
        }
    }

    // grid
    let bit_of = [("poly", POLY), ("diff", DIFF), ("licon1", LICON), ("li1", LI1), ("mcon", MCON), ("met1", MET1)];
    let rects: Vec<(u8, Rect)> = gds
        .rects
        .iter()
        .filter_map(|(pair, r)| bit_of.iter().find(|(name, _)| pairs[name] == *pair).map(|&(_, bit)| (bit, *r)))
        .collect();
    let grid = Grid::new(&rects);
    let count = grid.bits.len();
    let node = |plane: usize, k: usize| plane * count + k;
    let mut nets = Nets { parent: (0..PLANES * count).collect() };

    // neighbours on each plane
    for j in 0..grid.rows() {
        for i in 0..grid.columns() {
            let k = grid.cell(i, j);
            let mut neighbours = Vec::with_capacity(2);
            if i + 1 < grid.columns() {
                neighbours.push(grid.cell(i + 1, j));
            }
            if j + 1 < grid.rows() {
                neighbours.push(grid.cell(i, j + 1));
            }
            for plane in 0..PLANES {
                for &n in &neighbours {
                    if grid.on(k, plane) && grid.on(n, plane) {
                        nets.join(node(plane, k), node(plane, n));
                    }
                }
            }
        }
    }

    // contacts and vias
    for k in 0..count {
        let bits = grid.bits[k];
        if bits & LICON != 0 && bits & LI1 != 0 {
            for plane in [PLANE_POLY, PLANE_SOURCE] {
                if grid.on(k, plane) {
                    nets.join(node(plane, k), node(PLANE_LI1, k));
                }
            }
        }
        if bits & MCON != 0 && bits & LI1 != 0 && bits & MET1 != 0 {
            nets.join(node(PLANE_LI1, k), node(PLANE_MET1, k));
        }
    }

    // labels
    let mut names: HashMap<usize, String> = HashMap::new();
    let mut labelled: Vec<&str> = Vec::new();
    for (pair, text, x, y) in &gds.texts {
        let (plane, layer) = if *pair == pairs["li1_label"] {
            (PLANE_LI1, "li1")
        } else if *pair == pairs["met1_label"] {
            (PLANE_MET1, "met1")
        } else {
            continue;
        };
        let roots: Vec<usize> = grid
            .cells_at(*x, *y)
            .into_iter()
            .filter(|&k| grid.on(k, plane))
            .map(|k| nets.find(node(plane, k)))
            .collect();
        if roots.is_empty() {
            return Err(fail(format!(
                "label {text} ({}/{}) at ({}, {}) um lies on no {layer}",
                pair.0,
                pair.1,
                um(*x),
                um(*y)
            )));
        }
        for root in roots {
            match names.get(&root) {
                Some(other) if other != text => return Err(fail(format!("labels {other} and {text} are on one net"))),
                _ => {
                    names.insert(root, text.clone());
                }
            }
        }
        if plane == PLANE_LI1 {
            labelled.push(text);
        }
    }

    // gates and source and drain regions
    let mut reaches_li1 = vec![false; PLANES * count];
    for k in (0..count).filter(|&k| grid.on(k, PLANE_LI1)) {
        let root = nets.find(node(PLANE_LI1, k));
        reaches_li1[root] = true;
    }
    let mut gate: HashMap<String, i64> = HashMap::new();
    let mut diff: HashMap<String, i64> = HashMap::new();
    for k in 0..count {
        let bits = grid.bits[k];
        if bits & POLY != 0 && bits & DIFF != 0 {
            let root = nets.find(node(PLANE_POLY, k));
            if !reaches_li1[root] {
                let r = grid.rect(k);
                return Err(fail(format!(
                    "the gate at ({}, {}) um is on poly that reaches no net",
                    um(r.x0),
                    um(r.y0)
                )));
            }
            if let Some(net) = names.get(&root) {
                *gate.entry(net.clone()).or_default() += grid.area(k);
            }
        } else if bits & DIFF != 0 {
            let root = nets.find(node(PLANE_SOURCE, k));
            if let Some(net) = names.get(&root) {
                *diff.entry(net.clone()).or_default() += grid.area(k);
            }
        }
    }

    // pins
    let mut pins = Vec::new();
    for pin in signals {
        if !labelled.contains(&pin.name.as_str()) {
            return Err(fail(format!("pin {} has no li1 label", pin.name)));
        }
        let gate_area = gate.get(&pin.name).copied();
        let diff_area = diff.get(&pin.name).copied();
        let (gate_area, diff_area) = match pin.direction {
            Direction::Input => (gate_area, None),
            Direction::Output => (None, diff_area),
            Direction::Inout => (gate_area, diff_area),
        };
        if pin.direction == Direction::Output && diff_area.is_none() {
            return Err(fail(format!("output {} reaches no diffusion", pin.name)));
        }
        pins.push(PinAntenna { pin: pin.name.clone(), gate_area, diff_area });
    }
    Ok(Antenna { cell: cell.name.clone(), pins })
}
