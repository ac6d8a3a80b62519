// Shapes of one generated cell, in integer nanometres.

/// Nanometres per micrometre; every coordinate is a whole number of nanometres.
pub const NM: i64 = 1000;

/// Converts micrometres to nanometres, rounding to the nearest nanometre.
pub fn nm(um: f64) -> i64 {
    (um * NM as f64).round() as i64
}

/// Converts nanometres to micrometres.
pub fn um(nm: i64) -> f64 {
    nm as f64 / NM as f64
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from two corners in any order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
}

/// A drawn rectangle on one of the kit's layers, by the layer name of the rule table.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: String,
    pub rect: Rect,
    /// The net that the shape carries, for conductors; None for wells, implants and markers.
    pub net: Option<String>,
}

/// A text label on a label layer (li1_label, met1_label, nwell_label, pwell_label).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: String,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

/// A LEF pin: its port rectangles are on routing layers (li1, met1).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: Use,
    /// (layer name, rectangle)
    pub ports: Vec<(String, Rect)>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellClass {
    Core,
    WellTap,
    Spacer,
}

/// Everything the writers need for one cell.
#[derive(Clone, Debug)]
pub struct CellLayout {
    pub name: String,
    pub class: CellClass,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    /// Routing-layer rectangles that belong to no pin.
    pub obstructions: Vec<(String, Rect)>,
}
