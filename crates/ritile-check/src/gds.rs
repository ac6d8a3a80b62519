// One cell read from a GDS file: its boundaries as rectangles and its texts.

use std::path::Path;

use gds21::{GdsElement, GdsLibrary};

use crate::geom::{Rect, Region};
use crate::InputError;

#[derive(Clone, Debug)]
pub struct Shape {
    /// GDS layer and datatype
    pub layer: (i16, i16),
    pub vertices: Vec<(i64, i64)>,
    /// The filled area; empty for a shape that is not rectilinear
    pub region: Region,
    /// Why the shape could not be read as a rectilinear polygon
    pub defect: Option<String>,
}

#[derive(Clone, Debug)]
pub struct Label {
    pub layer: (i16, i16),
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Cell {
    /// Reads the cell named like the file stem, in a library of 1 nm database units.
    pub fn load(path: &Path) -> Result<Cell, InputError> {
        if !path.is_file() {
            return Err(InputError::new(path, "no such GDS file"));
        }
        let library = GdsLibrary::open(path)
            .map_err(|e| InputError::new(path, format!("cannot read the GDS: {e}")))?;
        let unit = library.units.db_unit();
        if (unit - 1e-9).abs() > 1e-15 {
            let message = format!("database unit is {unit} m, the checker reads 1 nm only");
            return Err(InputError::new(path, message));
        }
        let stem = path
            .file_stem()
            .and_then(|s| s.to_str())
            .unwrap_or_default();
        let Some(top) = library.structs.iter().find(|s| s.name == stem) else {
            let message = format!("no cell named {stem} in the GDS");
            return Err(InputError::new(path, message));
        };

        let mut cell = Cell {
            name: top.name.clone(),
            shapes: Vec::new(),
            labels: Vec::new(),
        };
        for element in &top.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let points: Vec<(i64, i64)> =
                        b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
                    cell.shapes
                        .push(Shape::polygon((b.layer, b.datatype), points));
                }
                GdsElement::GdsTextElem(t) => cell.labels.push(Label {
                    layer: (t.layer, t.texttype),
                    text: t.string.clone(),
                    x: t.xy.x as i64,
                    y: t.xy.y as i64,
                }),
                other => {
                    let what = match other {
                        GdsElement::GdsPath(_) => "a path",
                        GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                            "a cell reference"
                        }
                        GdsElement::GdsNode(_) => "a node",
                        _ => "a box",
                    };
                    let message = format!("cell {stem} holds {what}; the checker reads flat boundaries and texts only");
                    return Err(InputError::new(path, message));
                }
            }
        }
        Ok(cell)
    }
}

impl Shape {
    /// A closed rectilinear polygon, filled by the even-odd rule.
    pub fn polygon(layer: (i16, i16), mut points: Vec<(i64, i64)>) -> Shape {
        if points.len() > 1 && points.first() == points.last() {
            points.pop();
        }
        let mut shape = Shape {
            layer,
            vertices: points,
            region: Region::new(),
            defect: None,
        };
        let n = shape.vertices.len();
        if n < 4 {
            shape.defect = Some(format!("polygon has {n} corners"));
            return shape;
        }
        let edges: Vec<((i64, i64), (i64, i64))> = (0..n)
            .map(|k| (shape.vertices[k], shape.vertices[(k + 1) % n]))
            .collect();
        if edges.iter().any(|(a, b)| a.0 != b.0 && a.1 != b.1) {
            shape.defect = Some("polygon has an edge that is not horizontal or vertical".into());
            return shape;
        }

        // fill cells of the grid of its own coordinates
        let mut xs: Vec<i64> = shape.vertices.iter().map(|p| p.0).collect();
        let mut ys: Vec<i64> = shape.vertices.iter().map(|p| p.1).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let mut cells = Vec::new();
        for j in 0..ys.len().saturating_sub(1) {
            for i in 0..xs.len().saturating_sub(1) {
                // doubled coordinates keep the cell centre whole
                let cx = xs[i] + xs[i + 1];
                let cy = ys[j] + ys[j + 1];
                let crossings = edges
                    .iter()
                    .filter(|(a, b)| a.0 == b.0 && 2 * a.0 > cx)
                    .filter(|(a, b)| 2 * a.1.min(b.1) < cy && cy < 2 * a.1.max(b.1))
                    .count();
                if crossings % 2 == 1 {
                    cells.push(Rect {
                        x0: xs[i],
                        y0: ys[j],
                        x1: xs[i + 1],
                        y1: ys[j + 1],
                    });
                }
            }
        }
        shape.region = Region::from_rects(&cells);
        if shape.region.is_empty() {
            shape.defect = Some("polygon encloses no area".into());
        }
        shape
    }

    /// A rectangle shape, for building cells in code.
    pub fn rect(layer: (i16, i16), r: Rect) -> Shape {
        Shape::polygon(
            layer,
            vec![(r.x0, r.y0), (r.x0, r.y1), (r.x1, r.y1), (r.x1, r.y0)],
        )
    }

    pub fn bbox(&self) -> Rect {
        let xs = self.vertices.iter().map(|p| p.0);
        let ys = self.vertices.iter().map(|p| p.1);
        Rect {
            x0: xs.clone().min().unwrap_or(0),
            y0: ys.clone().min().unwrap_or(0),
            x1: xs.max().unwrap_or(0),
            y1: ys.max().unwrap_or(0),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn l_shaped_polygon_fills_three_quarters() {
        let shape = Shape::polygon(
            (67, 20),
            vec![
                (0, 0),
                (0, 20),
                (10, 20),
                (10, 10),
                (20, 10),
                (20, 0),
                (0, 0),
            ],
        );
        assert!(shape.defect.is_none());
        assert_eq!(shape.region.area(), 300);
        assert_eq!(shape.region.polygons().len(), 1);
    }

    #[test]
    fn slanted_polygon_is_a_defect() {
        let shape = Shape::polygon((67, 20), vec![(0, 0), (0, 20), (10, 30), (10, 0)]);
        assert!(shape.defect.is_some());
        assert!(shape.region.is_empty());
    }
}
