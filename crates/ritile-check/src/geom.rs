// Rectilinear regions in integer nanometres. A region is kept as disjoint
// rectangles cut from a grid of its own edge coordinates, so boolean
// operations, areas and merged polygons are exact. Widths are measured on a
// uniform pixel raster of one merged polygon at a time, spacings between
// facing boundary edges.

use std::collections::BTreeMap;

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
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn is_empty(&self) -> bool {
        self.x0 >= self.x1 || self.y0 >= self.y1
    }

    /// The rectangle grown by dx on the left and right and by dy at the bottom and top.
    pub fn grown(&self, dx: i64, dy: i64) -> Rect {
        Rect {
            x0: self.x0 - dx,
            y0: self.y0 - dy,
            x1: self.x1 + dx,
            y1: self.y1 + dy,
        }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    /// Whether the closed rectangle holds the point.
    pub fn holds(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }
}

/// Gap between two closed intervals, zero where they touch or overlap.
fn gap(a0: i64, a1: i64, b0: i64, b1: i64) -> i64 {
    (b0 - a1).max(a0 - b1).max(0)
}

/// Squared Euclidean distance between two closed rectangles.
pub fn distance_squared(a: &Rect, b: &Rect) -> i64 {
    let dx = gap(a.x0, a.x1, b.x0, b.x1);
    let dy = gap(a.y0, a.y1, b.y0, b.y1);
    dx * dx + dy * dy
}

/// Which side of a region a boundary edge bounds, named by its outward normal.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Side {
    Left,
    Right,
    Bottom,
    Top,
}

impl Side {
    /// The side that an edge must bound to face an edge of this side.
    pub fn opposite(self) -> Side {
        match self {
            Side::Left => Side::Right,
            Side::Right => Side::Left,
            Side::Bottom => Side::Top,
            Side::Top => Side::Bottom,
        }
    }

    /// Sign of the outward normal along its axis.
    fn outward(self) -> i64 {
        match self {
            Side::Left | Side::Bottom => -1,
            Side::Right | Side::Top => 1,
        }
    }

    fn runs_along_x(self) -> bool {
        matches!(self, Side::Bottom | Side::Top)
    }
}

/// A straight piece of a region's boundary: `at` is its y for a bottom or
/// top edge and its x for a left or right edge, and it runs from `from` to
/// `to` along the other axis.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Edge {
    pub side: Side,
    pub at: i64,
    pub from: i64,
    pub to: i64,
}

/// Two edges that face each other across a gap.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Facing {
    /// Squared Euclidean distance between the two segments
    pub squared: i64,
    /// The gap: between the two lines across, and along them the overlap of
    /// the two edges or the space between their ends
    pub gap: Rect,
}

/// An inner corner of a region and the quadrant around it that the region
/// leaves empty, as the signs of its x and y.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct InnerCorner {
    pub x: i64,
    pub y: i64,
    pub empty: (i64, i64),
}

/// Two inner corners of one polygon that face each other across its inside.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Neck {
    /// Squared Euclidean distance between the two corners
    pub squared: i64,
    pub from: (i64, i64),
    pub to: (i64, i64),
}

/// Whether two edges face each other, each on the outer side of the other
/// and anti-parallel, and how far apart they are. Edges on one line, such as
/// a poly edge lying on a diff edge, do not face each other.
pub fn facing(a: &Edge, b: &Edge) -> Option<Facing> {
    if b.side != a.side.opposite() {
        return None;
    }
    let across = (b.at - a.at) * a.side.outward();
    if across <= 0 {
        return None;
    }
    let along = gap(a.from, a.to, b.from, b.to);
    let (lo, hi) = if along > 0 {
        (a.to.min(b.to), a.from.max(b.from))
    } else {
        (a.from.max(b.from), a.to.min(b.to))
    };
    let gap = if a.side.runs_along_x() {
        Rect::new(lo, a.at, hi, b.at)
    } else {
        Rect::new(a.at, lo, b.at, hi)
    };
    Some(Facing {
        squared: across * across + along * along,
        gap,
    })
}

/// Every pair of an edge of the first list and an edge of the second that
/// face each other closer than the value, as indices into the two lists.
/// Within one list each pair comes twice, once from either end. A pair is
/// left out where the shield covers some area of its gap, because a shape
/// between the two edges has nearer edges of its own, and the gap across a
/// jog in one wire runs through the wire itself.
pub fn close_edges(
    first: &[Edge],
    second: &[Edge],
    value: i64,
    shield: &Region,
) -> Vec<(usize, usize, Facing)> {
    let mut order: Vec<usize> = (0..second.len()).collect();
    order.sort_by_key(|&k| (second[k].side, second[k].at));
    let mut found = Vec::new();
    for (i, a) in first.iter().enumerate() {
        let side = a.side.opposite();
        // the lines of facing edges lie less than the value away on the outer side
        let (low, high) = if a.side.outward() > 0 {
            (a.at + 1, a.at + value)
        } else {
            (a.at - value + 1, a.at)
        };
        let start = order.partition_point(|&k| (second[k].side, second[k].at) < (side, low));
        let end = order.partition_point(|&k| (second[k].side, second[k].at) < (side, high));
        for &j in &order[start..end] {
            if let Some(f) = facing(a, &second[j]) {
                if f.squared < value * value && !shield.overlaps(&f.gap) {
                    found.push((i, j, f));
                }
            }
        }
    }
    found
}

/// Whether two edges lie back to back on one line along a shared piece of
/// positive length, one region on each side, and where: a gap of zero.
pub fn touching(a: &Edge, b: &Edge) -> Option<Facing> {
    if b.side != a.side.opposite() || b.at != a.at {
        return None;
    }
    let (lo, hi) = (a.from.max(b.from), a.to.min(b.to));
    if lo >= hi {
        return None;
    }
    let gap = if a.side.runs_along_x() {
        Rect::new(lo, a.at, hi, a.at)
    } else {
        Rect::new(a.at, lo, a.at, hi)
    };
    Some(Facing { squared: 0, gap })
}

/// Every pair of an edge of the first list and an edge of the second that
/// touch, as indices into the two lists.
pub fn touching_edges(first: &[Edge], second: &[Edge]) -> Vec<(usize, usize, Facing)> {
    let mut order: Vec<usize> = (0..second.len()).collect();
    order.sort_by_key(|&k| (second[k].side, second[k].at));
    let mut found = Vec::new();
    for (i, a) in first.iter().enumerate() {
        let line = (a.side.opposite(), a.at);
        let start = order.partition_point(|&k| (second[k].side, second[k].at) < line);
        for &j in order[start..]
            .iter()
            .take_while(|&&k| (second[k].side, second[k].at) == line)
        {
            if let Some(f) = touching(a, &second[j]) {
                found.push((i, j, f));
            }
        }
    }
    found
}

/// Rectangle sides on one line, those facing down or left and those facing up or right.
type SidesOnLine = (Vec<(i64, i64)>, Vec<(i64, i64)>);

/// Edges ending at one vertex, horizontal and vertical, each with the way
/// it runs from the vertex and its side.
type EndsAtVertex = (Vec<(i64, Side)>, Vec<(i64, Side)>);

/// Sorted disjoint intervals covering the given ones, with touching ones joined.
fn merged(mut intervals: Vec<(i64, i64)>) -> Vec<(i64, i64)> {
    intervals.sort_unstable();
    let mut joined: Vec<(i64, i64)> = Vec::new();
    for (a, b) in intervals {
        match joined.last_mut() {
            Some(last) if a <= last.1 => last.1 = last.1.max(b),
            _ => joined.push((a, b)),
        }
    }
    joined
}

/// Parts of the first sorted disjoint intervals outside the second.
fn minus(first: &[(i64, i64)], second: &[(i64, i64)]) -> Vec<(i64, i64)> {
    let mut left = Vec::new();
    for &(a, b) in first {
        let mut from = a;
        for &(c, d) in second.iter().filter(|(c, d)| *c < b && *d > a) {
            if c > from {
                left.push((from, c));
            }
            from = from.max(d);
        }
        if from < b {
            left.push((from, b));
        }
    }
    left
}

/// Cells of a grid cut at every edge coordinate of some rectangles.
struct CutGrid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    filled: Vec<bool>,
}

impl CutGrid {
    fn new<'a>(rects: impl Iterator<Item = &'a Rect>) -> CutGrid {
        let mut xs = Vec::new();
        let mut ys = Vec::new();
        for r in rects {
            xs.extend([r.x0, r.x1]);
            ys.extend([r.y0, r.y1]);
        }
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let cells = xs.len().saturating_sub(1) * ys.len().saturating_sub(1);
        CutGrid {
            xs,
            ys,
            filled: vec![false; cells],
        }
    }

    fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn rows(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    /// Column and row ranges that a rectangle covers.
    fn span(&self, r: &Rect) -> (std::ops::Range<usize>, std::ops::Range<usize>) {
        let find = |v: &Vec<i64>, c: i64| v.binary_search(&c).unwrap_or_else(|i| i);
        (
            find(&self.xs, r.x0)..find(&self.xs, r.x1),
            find(&self.ys, r.y0)..find(&self.ys, r.y1),
        )
    }

    /// Marks every cell under the rectangles, returning a fresh mask.
    fn mask<'a>(&self, rects: impl Iterator<Item = &'a Rect>) -> Vec<bool> {
        let mut mask = vec![false; self.filled.len()];
        let columns = self.columns();
        for r in rects {
            if r.is_empty() {
                continue;
            }
            let (cols, rows) = self.span(r);
            for j in rows {
                for i in cols.clone() {
                    mask[j * columns + i] = true;
                }
            }
        }
        mask
    }

    /// Filled cells as disjoint rectangles: runs along each row, stacked where
    /// the next row has the same run.
    fn rects(&self) -> Vec<Rect> {
        let columns = self.columns();
        let mut done = Vec::new();
        let mut open: BTreeMap<(i64, i64), Rect> = BTreeMap::new();
        for j in 0..self.rows() {
            let mut runs = Vec::new();
            let mut i = 0;
            while i < columns {
                if self.filled[j * columns + i] {
                    let start = i;
                    while i < columns && self.filled[j * columns + i] {
                        i += 1;
                    }
                    runs.push((self.xs[start], self.xs[i]));
                } else {
                    i += 1;
                }
            }
            let mut next = BTreeMap::new();
            for run in runs {
                let rect = match open.remove(&run) {
                    Some(mut r) => {
                        r.y1 = self.ys[j + 1];
                        r
                    }
                    None => Rect {
                        x0: run.0,
                        y0: self.ys[j],
                        x1: run.1,
                        y1: self.ys[j + 1],
                    },
                };
                next.insert(run, rect);
            }
            done.extend(open.into_values());
            open = next;
        }
        done.extend(open.into_values());
        done.sort();
        done
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Op {
    And,
    Or,
    Not,
}

/// A set of points of the plane, as disjoint rectangles.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Region {
    rects: Vec<Rect>,
}

impl Region {
    /// The union of rectangles that may overlap.
    pub fn from_rects(rects: &[Rect]) -> Region {
        Region::new().combine(
            &Region {
                rects: rects.to_vec(),
            },
            Op::Or,
        )
    }

    pub fn new() -> Region {
        Region { rects: Vec::new() }
    }

    pub fn rect(r: Rect) -> Region {
        Region::from_rects(&[r])
    }

    pub fn rects(&self) -> &[Rect] {
        &self.rects
    }

    pub fn is_empty(&self) -> bool {
        self.rects.is_empty()
    }

    pub fn area(&self) -> i64 {
        self.rects.iter().map(Rect::area).sum()
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.rects.iter().copied().reduce(|a, b| a.union(&b))
    }

    pub fn combine(&self, other: &Region, op: Op) -> Region {
        let mut grid = CutGrid::new(self.rects.iter().chain(other.rects.iter()));
        let a = grid.mask(self.rects.iter());
        let b = grid.mask(other.rects.iter());
        for (k, cell) in grid.filled.iter_mut().enumerate() {
            *cell = match op {
                Op::And => a[k] && b[k],
                Op::Or => a[k] || b[k],
                Op::Not => a[k] && !b[k],
            };
        }
        Region {
            rects: grid.rects(),
        }
    }

    pub fn and(&self, other: &Region) -> Region {
        self.combine(other, Op::And)
    }

    pub fn or(&self, other: &Region) -> Region {
        self.combine(other, Op::Or)
    }

    pub fn not(&self, other: &Region) -> Region {
        self.combine(other, Op::Not)
    }

    /// Whether every point of the other region lies in this one.
    pub fn covers(&self, other: &Region) -> bool {
        let Some(b) = other.bbox() else {
            return true;
        };
        // only rectangles over the other region's box can cover it
        let near = Region {
            rects: self
                .rects
                .iter()
                .filter(|r| r.x0 < b.x1 && b.x0 < r.x1 && r.y0 < b.y1 && b.y0 < r.y1)
                .copied()
                .collect(),
        };
        other.not(&near).is_empty()
    }

    /// The region swept by a rectangle of half-sizes dx and dy centred on each point.
    pub fn grown(&self, dx: i64, dy: i64) -> Region {
        let rects: Vec<Rect> = self.rects.iter().map(|r| r.grown(dx, dy)).collect();
        Region::from_rects(&rects)
    }

    /// Whether the closed region holds the point.
    pub fn holds(&self, x: i64, y: i64) -> bool {
        self.rects.iter().any(|r| r.holds(x, y))
    }

    /// Whether the region covers some area of the rectangle.
    pub fn overlaps(&self, r: &Rect) -> bool {
        self.rects
            .iter()
            .any(|q| q.x0.max(r.x0) < q.x1.min(r.x1) && q.y0.max(r.y0) < q.y1.min(r.y1))
    }

    /// Boundary edges, each as long as the straight run of boundary it lies on.
    pub fn edges(&self) -> Vec<Edge> {
        // sides of rectangles on one line: where a bottom meets a top they are inside
        let mut lines: BTreeMap<(bool, i64), SidesOnLine> = BTreeMap::new();
        for r in &self.rects {
            lines.entry((true, r.y0)).or_default().0.push((r.x0, r.x1));
            lines.entry((true, r.y1)).or_default().1.push((r.x0, r.x1));
            lines.entry((false, r.x0)).or_default().0.push((r.y0, r.y1));
            lines.entry((false, r.x1)).or_default().1.push((r.y0, r.y1));
        }
        let mut edges = Vec::new();
        for ((along_x, at), (low, high)) in lines {
            let (low, high) = (merged(low), merged(high));
            let (low_side, high_side) = if along_x {
                (Side::Bottom, Side::Top)
            } else {
                (Side::Left, Side::Right)
            };
            for (side, own, other) in [(low_side, &low, &high), (high_side, &high, &low)] {
                for (from, to) in minus(own, other) {
                    edges.push(Edge { side, at, from, to });
                }
            }
        }
        edges.sort();
        edges
    }

    /// Inner corners: the points around which the region fills three of the
    /// four quadrants, in order.
    pub fn inner_corners(&self) -> Vec<(i64, i64)> {
        self.inner_corner_quadrants()
            .iter()
            .map(|c| (c.x, c.y))
            .collect()
    }

    /// Inner corners with the quadrant that each leaves empty, in order.
    /// A vertex where exactly one horizontal and one vertical edge end is a
    /// corner, inner where the horizontal edge faces out the way the vertical
    /// one runs from it; where four edges end, two parts touch at a point.
    pub fn inner_corner_quadrants(&self) -> Vec<InnerCorner> {
        // edge ends at each vertex: along x with the way the edge runs from it, and along y
        let mut ends: BTreeMap<(i64, i64), EndsAtVertex> = BTreeMap::new();
        for e in self.edges() {
            if e.side.runs_along_x() {
                ends.entry((e.from, e.at)).or_default().0.push((1, e.side));
                ends.entry((e.to, e.at)).or_default().0.push((-1, e.side));
            } else {
                ends.entry((e.at, e.from)).or_default().1.push((1, e.side));
                ends.entry((e.at, e.to)).or_default().1.push((-1, e.side));
            }
        }
        ends.into_iter()
            .filter_map(
                |((x, y), (along_x, along_y))| match (&along_x[..], &along_y[..]) {
                    ([(dx, horizontal)], [(dy, _)]) if horizontal.outward() == *dy => {
                        Some(InnerCorner {
                            x,
                            y,
                            empty: (*dx, *dy),
                        })
                    }
                    _ => None,
                },
            )
            .collect()
    }

    /// Merged polygons: rectangles joined where they share an edge of some
    /// length. Polygons that meet at a corner only stay apart.
    pub fn polygons(&self) -> Vec<Region> {
        let n = self.rects.len();
        let mut parent: Vec<usize> = (0..n).collect();
        fn root(parent: &mut [usize], mut k: usize) -> usize {
            while parent[k] != k {
                parent[k] = parent[parent[k]];
                k = parent[k];
            }
            k
        }
        for a in 0..n {
            for b in a + 1..n {
                let (p, q) = (&self.rects[a], &self.rects[b]);
                let side = (p.x1 == q.x0 || q.x1 == p.x0) && p.y0.max(q.y0) < p.y1.min(q.y1);
                let stack = (p.y1 == q.y0 || q.y1 == p.y0) && p.x0.max(q.x0) < p.x1.min(q.x1);
                if side || stack {
                    let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
                    parent[ra.max(rb)] = ra.min(rb);
                }
            }
        }
        let mut groups: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
        for k in 0..n {
            let r = root(&mut parent, k);
            groups.entry(r).or_default().push(self.rects[k]);
        }
        let mut polygons: Vec<Region> =
            groups.into_values().map(|rects| Region { rects }).collect();
        polygons.sort_by_key(|p| p.bbox());
        polygons
    }

    /// Rows of y where the region covers x0..x1 without a break, merged.
    pub fn full_rows(&self, x0: i64, x1: i64) -> Vec<(i64, i64)> {
        let band = Region::rect(Rect {
            x0,
            y0: i64::MIN / 4,
            x1,
            y1: i64::MAX / 4,
        });
        let inside = self.and(&band);
        let mut ys: Vec<i64> = inside.rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
        ys.sort_unstable();
        ys.dedup();
        let mut rows: Vec<(i64, i64)> = Vec::new();
        for pair in ys.windows(2) {
            let (y0, y1) = (pair[0], pair[1]);
            let covered: i64 = inside
                .rects
                .iter()
                .filter(|r| r.y0 <= y0 && r.y1 >= y1)
                .map(Rect::width)
                .sum();
            if covered == x1 - x0 {
                match rows.last_mut() {
                    Some(last) if last.1 == y0 => last.1 = y1,
                    _ => rows.push((y0, y1)),
                }
            }
        }
        rows
    }

    /// Bounded parts of the plane outside the region, each as a region. Parts
    /// that meet only at a corner count apart, as polygons do.
    pub fn holes(&self) -> Vec<Region> {
        let Some(b) = self.bbox() else {
            return Vec::new();
        };
        let frame = b.grown(1, 1);
        Region::rect(frame)
            .not(self)
            .polygons()
            .into_iter()
            .filter(|part| {
                part.bbox().is_some_and(|p| {
                    p.x0 > frame.x0 && p.y0 > frame.y0 && p.x1 < frame.x1 && p.y1 < frame.y1
                })
            })
            .collect()
    }

    /// Slabs of the region between its own coordinates along x (vertical
    /// slabs) or along y, each with the extent of the region across it from
    /// its lowest to its highest point; neighbours of equal extent are joined.
    pub fn sections(&self, along_x: bool) -> Vec<Section> {
        let spans: Vec<(i64, i64, i64, i64)> = self
            .rects
            .iter()
            .map(|r| {
                if along_x {
                    (r.x0, r.x1, r.y0, r.y1)
                } else {
                    (r.y0, r.y1, r.x0, r.x1)
                }
            })
            .collect();
        let mut cuts: Vec<i64> = spans.iter().flat_map(|s| [s.0, s.1]).collect();
        cuts.sort_unstable();
        cuts.dedup();
        let mut found: Vec<Section> = Vec::new();
        for pair in cuts.windows(2) {
            let (from, to) = (pair[0], pair[1]);
            let across = spans
                .iter()
                .filter(|s| s.0 <= from && to <= s.1)
                .map(|s| (s.2, s.3))
                .reduce(|a, b| (a.0.min(b.0), a.1.max(b.1)));
            let Some((low, high)) = across else { continue };
            match found.last_mut() {
                Some(last) if last.to == from && (last.low, last.high) == (low, high) => {
                    last.to = to
                }
                _ => found.push(Section {
                    from,
                    to,
                    low,
                    high,
                }),
            }
        }
        found
    }
}

/// A slab of a region: from `from` to `to` along one axis, the region spans
/// `low` to `high` across it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Section {
    pub from: i64,
    pub to: i64,
    pub low: i64,
    pub high: i64,
}

/// Least squared distance between two regions, with the two rectangles that give it.
pub fn nearest(a: &Region, b: &Region) -> Option<(i64, Rect, Rect)> {
    let mut best: Option<(i64, Rect, Rect)> = None;
    for p in a.rects() {
        for q in b.rects() {
            let d = distance_squared(p, q);
            if best.as_ref().is_none_or(|(least, _, _)| d < *least) {
                best = Some((d, *p, *q));
            }
        }
    }
    best
}

/// Greatest common divisor, for choosing a raster pitch.
pub fn gcd(a: i64, b: i64) -> i64 {
    let (mut a, mut b) = (a.abs(), b.abs());
    while b != 0 {
        (a, b) = (b, a % b);
    }
    a
}

/// Largest raster that one measurement may build, in pixels.
pub const RASTER_LIMIT: i64 = 40_000_000;

/// Uniform pixel raster over a frame, with 2D prefix sums of a bitmap.
struct Raster {
    frame: Rect,
    pitch: i64,
    nx: usize,
    ny: usize,
}

impl Raster {
    fn index(&self, i: usize, j: usize) -> usize {
        j * self.nx + i
    }

    /// Pixels inside the region; every region edge must fall on a pixel edge.
    fn paint(&self, region: &Region) -> Vec<bool> {
        let mut bits = vec![false; self.nx * self.ny];
        for r in region.rects() {
            let c = r.x0.max(self.frame.x0);
            let d = r.x1.min(self.frame.x1);
            let e = r.y0.max(self.frame.y0);
            let f = r.y1.min(self.frame.y1);
            if c >= d || e >= f {
                continue;
            }
            let i0 = ((c - self.frame.x0) / self.pitch) as usize;
            let i1 = ((d - self.frame.x0) / self.pitch) as usize;
            let j0 = ((e - self.frame.y0) / self.pitch) as usize;
            let j1 = ((f - self.frame.y0) / self.pitch) as usize;
            for j in j0..j1 {
                for i in i0..i1 {
                    bits[j * self.nx + i] = true;
                }
            }
        }
        bits
    }

    fn prefix(&self, bits: &[bool]) -> Vec<u32> {
        let w = self.nx + 1;
        let mut sums = vec![0u32; w * (self.ny + 1)];
        for j in 0..self.ny {
            let mut row = 0u32;
            for i in 0..self.nx {
                row += bits[self.index(i, j)] as u32;
                sums[(j + 1) * w + i + 1] = sums[j * w + i + 1] + row;
            }
        }
        sums
    }

    /// Sum of a bitmap over pixels [i0, i1) x [j0, j1) from its prefix sums.
    fn block(&self, sums: &[u32], i0: usize, j0: usize, i1: usize, j1: usize) -> u32 {
        let w = self.nx + 1;
        sums[j1 * w + i1] + sums[j0 * w + i0] - sums[j0 * w + i1] - sums[j1 * w + i0]
    }

    /// For every pixel, whether some k x k block of set pixels holds it.
    fn square_cover(&self, bits: &[bool], k: usize) -> Vec<bool> {
        let mut corners = vec![false; self.nx * self.ny];
        if k <= self.nx && k <= self.ny {
            let sums = self.prefix(bits);
            let full = (k * k) as u32;
            for j in 0..=self.ny - k {
                for i in 0..=self.nx - k {
                    corners[self.index(i, j)] = self.block(&sums, i, j, i + k, j + k) == full;
                }
            }
        }
        let sums = self.prefix(&corners);
        let mut cover = vec![false; self.nx * self.ny];
        for j in 0..self.ny {
            for i in 0..self.nx {
                let (i0, j0) = ((i + 1).saturating_sub(k), (j + 1).saturating_sub(k));
                cover[self.index(i, j)] = self.block(&sums, i0, j0, i + 1, j + 1) > 0;
            }
        }
        cover
    }

    /// Set pixels as a region.
    fn region(&self, bits: &[bool]) -> Region {
        let mut rects = Vec::new();
        for j in 0..self.ny {
            let mut i = 0;
            while i < self.nx {
                if bits[self.index(i, j)] {
                    let start = i;
                    while i < self.nx && bits[self.index(i, j)] {
                        i += 1;
                    }
                    let x = |k: usize| self.frame.x0 + k as i64 * self.pitch;
                    let y = |k: usize| self.frame.y0 + k as i64 * self.pitch;
                    rects.push(Rect {
                        x0: x(start),
                        y0: y(j),
                        x1: x(i),
                        y1: y(j + 1),
                    });
                } else {
                    i += 1;
                }
            }
        }
        Region::from_rects(&rects)
    }
}

/// A raster over the frame whose pitch divides every edge of the region and
/// the square side, or None when it would pass the raster limit.
fn raster_for(region: &Region, frame: Rect, side: i64) -> Option<Raster> {
    let mut pitch = side;
    for r in region.rects().iter().chain([&frame]) {
        for v in [r.x0, r.y0, r.x1, r.y1] {
            pitch = gcd(pitch, v);
        }
    }
    let pitch = pitch.max(1);
    let nx = frame.width() / pitch;
    let ny = frame.height() / pitch;
    if nx * ny > RASTER_LIMIT {
        return None;
    }
    Some(Raster {
        frame,
        pitch,
        nx: nx as usize,
        ny: ny as usize,
    })
}

/// Whether side x side squares inside the polygon cover all of it, found
/// exactly on rectangles as the opening of the polygon by the square.
/// Coordinates are doubled and the square shrunk by one, so that the anchors
/// of a square that just fits form an area rather than a line; with even
/// edges a square that fits one short also fits at full size.
fn squares_cover(polygon: &Region, side: i64) -> bool {
    let Some(frame) = polygon.bbox() else {
        return true;
    };
    let t = 2 * side - 1;
    let doubled: Vec<Rect> = polygon
        .rects()
        .iter()
        .map(|r| Rect::new(2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1))
        .collect();
    let doubled = Region::from_rects(&doubled);
    let frame =
        Region::rect(Rect::new(2 * frame.x0, 2 * frame.y0, 2 * frame.x1, 2 * frame.y1).grown(t, t));

    // lower left corners of the squares that fit
    let outside = frame.not(&doubled);
    let blocked: Vec<Rect> = outside
        .rects()
        .iter()
        .map(|q| Rect::new(q.x0 - t, q.y0 - t, q.x1, q.y1))
        .collect();
    let anchors = frame.not(&Region::from_rects(&blocked));

    let opening: Vec<Rect> = anchors
        .rects()
        .iter()
        .map(|a| Rect::new(a.x0, a.y0, a.x1 + t, a.y1 + t))
        .collect();
    Region::from_rects(&opening).covers(&doubled)
}

/// Parts of a polygon that no side x side square inside it reaches, that is,
/// where the polygon is narrower than the side. None when the raster for it
/// would be too large.
pub fn narrow_parts(polygon: &Region, side: i64) -> Option<Region> {
    // most polygons are wide everywhere; the raster then only names the parts
    if squares_cover(polygon, side) {
        return Some(Region::new());
    }
    let frame = polygon.bbox()?;
    let raster = raster_for(polygon, frame, side)?;
    let bits = raster.paint(polygon);
    let cover = raster.square_cover(&bits, (side / raster.pitch) as usize);
    let flagged: Vec<bool> = bits.iter().zip(&cover).map(|(b, c)| *b && !c).collect();
    Some(raster.region(&flagged))
}

/// Whether the closed edge meets the open segment from p to q.
fn meets(edge: &Edge, p: (i64, i64), q: (i64, i64)) -> bool {
    // coordinates across the edge's line first, then along it
    let (a1, b1, a2, b2) = if edge.side.runs_along_x() {
        (p.1, p.0, q.1, q.0)
    } else {
        (p.0, p.1, q.0, q.1)
    };
    if a1 == a2 {
        return a1 == edge.at && edge.from < b1.max(b2) && edge.to > b1.min(b2);
    }
    if edge.at <= a1.min(a2) || edge.at >= a1.max(a2) {
        return false;
    }
    // where the segment crosses the line, as a fraction n / d along the edge
    let (a1, b1, a2, b2, at) = (
        a1 as i128,
        b1 as i128,
        a2 as i128,
        b2 as i128,
        edge.at as i128,
    );
    let (mut n, mut d) = (b1 * (a2 - a1) + (b2 - b1) * (at - a1), a2 - a1);
    if d < 0 {
        (n, d) = (-n, -d);
    }
    edge.from as i128 * d <= n && n <= edge.to as i128 * d
}

/// Whether the open segment from p to q lies inside the polygon, off its boundary.
fn segment_inside(polygon: &Region, edges: &[Edge], p: (i64, i64), q: (i64, i64)) -> bool {
    if edges.iter().any(|e| meets(e, p, q)) {
        return false;
    }
    // off the boundary the segment is wholly inside or wholly outside; test its middle, doubled
    let (x, y) = (p.0 + q.0, p.1 + q.1);
    polygon
        .rects()
        .iter()
        .any(|r| 2 * r.x0 <= x && x <= 2 * r.x1 && 2 * r.y0 <= y && y <= 2 * r.y1)
}

/// Necks of a polygon narrower than the value, as the Euclidean width check
/// sees them: two inner corners closer than the value whose empty quadrants
/// point away from each other, each in the quadrant of the other opposite
/// its empty one, with the straight segment between them inside the polygon.
/// The square opening of narrow_parts misses such a neck, because a square
/// fits on either side of it; an inner corner facing an edge across the
/// inside, or two inner corners whose edges overlap along the other axis,
/// are parallel gaps that the square opening finds.
pub fn necks(polygon: &Region, value: i64) -> Vec<Neck> {
    let corners = polygon.inner_corner_quadrants();
    if corners.len() < 2 {
        return Vec::new();
    }
    let edges = polygon.edges();
    let limit = value * value;
    let mut found = Vec::new();
    for (k, a) in corners.iter().enumerate() {
        // corners are in x order, so the search ends a value away along x
        for b in corners[k + 1..].iter().take_while(|b| b.x - a.x < value) {
            let (dx, dy) = (b.x - a.x, b.y - a.y);
            let squared = dx * dx + dy * dy;
            let opposite = b.empty == (-a.empty.0, -a.empty.1);
            let away = dx * a.empty.0 <= 0 && dy * a.empty.1 <= 0;
            if squared < limit
                && opposite
                && away
                && segment_inside(polygon, &edges, (a.x, a.y), (b.x, b.y))
            {
                found.push(Neck {
                    squared,
                    from: (a.x, a.y),
                    to: (b.x, b.y),
                });
            }
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect::new(x0, y0, x1, y1)
    }

    /// A fixed-seed linear congruential draw of a whole number below n.
    fn random(mut seed: u64) -> impl FnMut(i64) -> i64 {
        move |n| {
            seed = seed
                .wrapping_mul(6364136223846793005)
                .wrapping_add(1442695040888963407);
            (seed >> 33) as i64 % n
        }
    }

    #[test]
    fn overlapping_rects_merge_into_one_polygon() {
        let region = Region::from_rects(&[r(0, 0, 10, 10), r(5, 5, 20, 10), r(30, 0, 40, 10)]);
        assert_eq!(region.area(), 100 + 50 + 100);
        assert_eq!(region.polygons().len(), 2);
    }

    #[test]
    fn corner_touch_keeps_polygons_apart() {
        let region = Region::from_rects(&[r(0, 0, 10, 10), r(10, 10, 20, 20)]);
        assert_eq!(region.polygons().len(), 2);
    }

    #[test]
    fn holes_of_a_ring_and_none_in_a_c() {
        let ring = Region::rect(r(0, 0, 50, 50)).not(&Region::rect(r(10, 10, 30, 25)));
        let holes = ring.holes();
        assert_eq!(holes.len(), 1);
        assert_eq!(holes[0].area(), 300);
        assert_eq!(holes[0].bbox(), Some(r(10, 10, 30, 25)));
        let c_shape = ring.not(&Region::rect(r(30, 15, 50, 20)));
        assert!(c_shape.holes().is_empty());
        assert!(Region::new().holes().is_empty());
    }

    #[test]
    fn hole_closed_by_two_polygons_and_holes_apart() {
        // two U shapes facing each other enclose one hole between them
        let pair = Region::from_rects(&[
            r(0, 0, 10, 40),
            r(10, 0, 20, 10),
            r(10, 30, 20, 40),
            r(20, 0, 30, 10),
            r(20, 30, 30, 40),
            r(30, 0, 40, 40),
        ]);
        assert_eq!(pair.holes().len(), 1);
        assert_eq!(pair.holes()[0].area(), 20 * 20);
        // a ladder of three rungs leaves two holes
        let ladder = Region::from_rects(&[
            r(0, 0, 10, 50),
            r(40, 0, 50, 50),
            r(10, 0, 40, 10),
            r(10, 20, 40, 30),
            r(10, 40, 40, 50),
        ]);
        let areas: Vec<i64> = ladder.holes().iter().map(Region::area).collect();
        assert_eq!(areas, [300, 300]);
    }

    #[test]
    fn sections_of_a_wire_with_a_pad() {
        let wire = Region::from_rects(&[r(0, 10, 100, 24), r(40, 3, 60, 31)]);
        let slab = |from, to, low, high| Section {
            from,
            to,
            low,
            high,
        };
        assert_eq!(
            wire.sections(true),
            [
                slab(0, 40, 10, 24),
                slab(40, 60, 3, 31),
                slab(60, 100, 10, 24)
            ]
        );
        assert_eq!(
            wire.sections(false),
            [
                slab(3, 10, 40, 60),
                slab(10, 24, 0, 100),
                slab(24, 31, 40, 60)
            ]
        );
    }

    #[test]
    fn boolean_operations() {
        let a = Region::rect(r(0, 0, 10, 10));
        let b = Region::rect(r(5, 0, 15, 10));
        assert_eq!(a.and(&b).area(), 50);
        assert_eq!(a.or(&b).area(), 150);
        assert_eq!(a.not(&b).area(), 50);
        assert!(a.or(&b).covers(&a));
        assert!(!a.covers(&b));
    }

    #[test]
    fn euclidean_corner_distance() {
        assert_eq!(
            distance_squared(&r(0, 0, 10, 10), &r(13, 14, 20, 20)),
            9 + 16
        );
        assert_eq!(
            distance_squared(&r(13, 14, 20, 20), &r(0, 0, 10, 10)),
            9 + 16
        );
        assert_eq!(distance_squared(&r(0, 0, 10, 10), &r(10, 2, 20, 4)), 0);
    }

    #[test]
    fn narrow_neck_is_found() {
        // two 20 x 20 pads joined by a 10 wide neck
        let region = Region::from_rects(&[r(0, 0, 20, 20), r(20, 5, 40, 15), r(40, 0, 60, 20)]);
        let narrow = narrow_parts(&region, 15).unwrap();
        assert_eq!(narrow.bbox(), Some(r(20, 5, 40, 15)));
        assert!(narrow_parts(&region, 10).unwrap().is_empty());
    }

    /// The raster's answer alone, without the exact cover test.
    fn raster_narrow(polygon: &Region, side: i64) -> Region {
        let frame = polygon.bbox().unwrap();
        let raster = raster_for(polygon, frame, side).unwrap();
        let bits = raster.paint(polygon);
        let cover = raster.square_cover(&bits, (side / raster.pitch) as usize);
        let flagged: Vec<bool> = bits.iter().zip(&cover).map(|(b, c)| *b && !c).collect();
        raster.region(&flagged)
    }

    #[test]
    fn square_cover_agrees_with_the_raster() {
        assert!(squares_cover(&Region::rect(r(0, 0, 15, 15)), 15));
        assert!(!squares_cover(&Region::rect(r(0, 0, 15, 14)), 15));
        // two bands that overlap by 10 x 10 at their corners
        let staircase = Region::from_rects(&[r(0, 0, 30, 20), r(20, 10, 50, 40)]);
        assert!(squares_cover(&staircase, 20));
        assert!(!squares_cover(&staircase, 21));

        // random unions of rectangles on a 5 grid
        let mut draw = random(12345);
        let mut next = |n: i64| draw(n) * 5;
        for _ in 0..400 {
            let rects: Vec<Rect> = (0..3)
                .map(|_| {
                    let (x, y) = (next(10), next(10));
                    r(x, y, x + 5 + next(6), y + 5 + next(6))
                })
                .collect();
            let side = 5 + next(4);
            for polygon in Region::from_rects(&rects).polygons() {
                assert_eq!(
                    squares_cover(&polygon, side),
                    raster_narrow(&polygon, side).is_empty(),
                    "{:?} side {side}",
                    polygon.rects()
                );
            }
        }
    }

    /// Least facing gap of edges within one region.
    fn least_gap(region: &Region, value: i64) -> Option<i64> {
        let edges = region.edges();
        close_edges(&edges, &edges, value, region)
            .iter()
            .map(|(_, _, f)| f.squared)
            .min()
    }

    #[test]
    fn notch_of_a_u_shape() {
        let region = Region::from_rects(&[r(0, 0, 10, 30), r(10, 0, 20, 10), r(20, 0, 30, 30)]);
        assert_eq!(least_gap(&region, 15), Some(100));
        assert_eq!(least_gap(&region, 10), None);
    }

    #[test]
    fn hole_narrower_than_the_value_is_a_gap() {
        let ring = Region::rect(r(0, 0, 30, 30)).not(&Region::rect(r(10, 10, 20, 22)));
        assert_eq!(ring.edges().len(), 8);
        assert!(ring.edges().contains(&Edge {
            side: Side::Right,
            at: 10,
            from: 10,
            to: 22
        }));
        assert_eq!(least_gap(&ring, 11), Some(100));
        assert_eq!(least_gap(&ring, 10), None);
    }

    #[test]
    fn edges_of_an_l_shape() {
        let region = Region::from_rects(&[r(0, 0, 10, 30), r(10, 0, 20, 10)]);
        let edges = region.edges();
        assert_eq!(edges.len(), 6);
        assert!(edges.contains(&Edge {
            side: Side::Bottom,
            at: 0,
            from: 0,
            to: 20
        }));
        assert!(edges.contains(&Edge {
            side: Side::Top,
            at: 10,
            from: 10,
            to: 20
        }));
        assert!(edges.contains(&Edge {
            side: Side::Right,
            at: 10,
            from: 10,
            to: 30
        }));
    }

    #[test]
    fn facing_edges_are_measured_corner_to_corner() {
        let top = Edge {
            side: Side::Top,
            at: 0,
            from: 0,
            to: 10,
        };
        let bottom = Edge {
            side: Side::Bottom,
            at: 4,
            from: 13,
            to: 20,
        };
        let f = facing(&top, &bottom).expect("facing edges");
        assert_eq!(f.squared, 9 + 16);
        assert_eq!(f.gap, r(10, 0, 13, 4));
        assert_eq!(facing(&bottom, &top), Some(f));
    }

    #[test]
    fn edges_on_one_line_or_back_to_back_do_not_face() {
        let top = Edge {
            side: Side::Top,
            at: 0,
            from: 0,
            to: 10,
        };
        let on_line = Edge {
            side: Side::Bottom,
            at: 0,
            from: 0,
            to: 10,
        };
        let behind = Edge {
            side: Side::Bottom,
            at: -5,
            from: 0,
            to: 10,
        };
        let same_way = Edge {
            side: Side::Top,
            at: 5,
            from: 0,
            to: 10,
        };
        assert_eq!(facing(&top, &on_line), None);
        assert_eq!(facing(&top, &behind), None);
        assert_eq!(facing(&top, &same_way), None);
    }

    #[test]
    fn edges_back_to_back_on_one_line_touch() {
        // a diffusion whose wide part ends where a poly begins
        let diff = Region::from_rects(&[r(0, 0, 120, 84), r(0, 0, 180, 42)]);
        let poly = Region::rect(r(120, 15, 135, 87));
        let found = touching_edges(&diff.edges(), &poly.edges());
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].2.squared, 0);
        assert_eq!(found[0].2.gap, r(120, 42, 120, 84));
        assert_eq!(touching_edges(&poly.edges(), &diff.edges()).len(), 1);

        // ends that only meet at a point do not touch
        let corner = Region::rect(r(180, 42, 200, 60));
        assert!(touching_edges(&diff.edges(), &corner.edges()).is_empty());
    }

    #[test]
    fn poly_crossing_a_diffusion_does_not_touch_it() {
        let diff = Region::rect(r(0, 0, 80, 42));
        let poly = Region::rect(r(30, -15, 45, 57));
        assert!(touching_edges(&diff.edges(), &poly.edges()).is_empty());
        // a poly that ends flush with the diffusion edge runs the same way as it
        let flush = Region::rect(r(30, -15, 45, 42));
        assert!(touching_edges(&diff.edges(), &flush.edges()).is_empty());
    }

    #[test]
    fn inner_corners_fill_three_quadrants() {
        assert!(Region::rect(r(0, 0, 10, 10)).inner_corners().is_empty());
        let l_shape = Region::from_rects(&[r(0, 0, 10, 30), r(0, 0, 20, 10)]);
        assert_eq!(l_shape.inner_corners(), vec![(10, 10)]);
        let u_shape = Region::from_rects(&[r(0, 0, 10, 30), r(10, 0, 20, 10), r(20, 0, 30, 30)]);
        assert_eq!(u_shape.inner_corners(), vec![(10, 10), (20, 10)]);
        // two rectangles meeting at a corner fill two opposite quadrants only
        let kiss = Region::from_rects(&[r(0, 0, 10, 10), r(10, 10, 20, 20)]);
        assert!(kiss.inner_corners().is_empty());
    }

    #[test]
    fn inner_corners_from_edges_agree_with_filled_quadrants() {
        let mut next = random(4242);
        for _ in 0..500 {
            let rects: Vec<Rect> = (0..5)
                .map(|_| {
                    let (x, y) = (next(10), next(10));
                    r(x, y, x + 1 + next(6), y + 1 + next(6))
                })
                .collect();
            let region = Region::from_rects(&rects);
            let mut points: Vec<(i64, i64)> = region
                .rects()
                .iter()
                .flat_map(|r| [(r.x0, r.y0), (r.x0, r.y1), (r.x1, r.y0), (r.x1, r.y1)])
                .collect();
            points.sort_unstable();
            points.dedup();
            let quadrants = |x: i64, y: i64| -> Vec<(i64, i64)> {
                [(-1, -1), (1, -1), (-1, 1), (1, 1)]
                    .into_iter()
                    .filter(|(sx, sy)| !region.overlaps(&Rect::new(x, y, x + sx, y + sy)))
                    .collect()
            };
            let expected: Vec<InnerCorner> = points
                .into_iter()
                .filter_map(|(x, y)| match quadrants(x, y)[..] {
                    [empty] => Some(InnerCorner { x, y, empty }),
                    _ => None,
                })
                .collect();
            assert_eq!(region.inner_corner_quadrants(), expected, "{rects:?}");
        }
    }

    #[test]
    fn diagonal_gap_within_one_polygon() {
        // a hook whose tip lies 3 right of and 4 below the overhang
        let region = Region::from_rects(&[
            r(0, 0, 30, 10),
            r(0, 10, 10, 40),
            r(0, 40, 30, 50),
            r(10, 30, 17, 40),
            r(20, 10, 30, 26),
        ]);
        assert_eq!(region.polygons().len(), 1);
        assert_eq!(least_gap(&region, 6), Some(25));
        assert_eq!(least_gap(&region, 5), None);
    }

    #[test]
    fn a_jog_is_not_a_gap_across_itself() {
        // a wire stepping up by 2 through a riser 10 wide
        let region = Region::from_rects(&[r(0, 0, 10, 10), r(10, 0, 20, 22), r(20, 12, 30, 22)]);
        assert_eq!(least_gap(&region, 20), None);
    }

    /// Two 1000 x 1000 squares whose corners overlap by the given amount.
    fn corner_overlap(overlap: i64) -> Region {
        let d = 1000 - overlap;
        Region::from_rects(&[r(0, 0, 1000, 1000), r(d, d, d + 1000, d + 1000)])
    }

    #[test]
    fn diagonal_neck_between_inner_corners() {
        // 0.38 um overlap: a neck of 537 nm between (620, 1000) and (1000, 620)
        let region = corner_overlap(380);
        assert_eq!(region.polygons().len(), 1);
        assert!(narrow_parts(&region, 840).unwrap().is_empty());
        assert_eq!(
            necks(&region, 840),
            vec![Neck {
                squared: 2 * 380 * 380,
                from: (620, 1000),
                to: (1000, 620)
            }]
        );
        // 849, 841 and 834 nm across
        assert!(necks(&corner_overlap(600), 840).is_empty());
        assert!(necks(&corner_overlap(595), 840).is_empty());
        assert_eq!(necks(&corner_overlap(590), 840).len(), 1);
    }

    #[test]
    fn neck_along_a_shared_edge() {
        // two blocks that share only 30 of their facing sides
        let region = Region::from_rects(&[r(-100, 0, 0, 100), r(0, 70, 100, 170)]);
        assert_eq!(region.polygons().len(), 1);
        assert!(narrow_parts(&region, 40).unwrap().is_empty());
        assert_eq!(
            necks(&region, 40),
            vec![Neck {
                squared: 900,
                from: (0, 70),
                to: (0, 100)
            }]
        );
        assert!(necks(&region, 30).is_empty());
    }

    #[test]
    fn corners_across_a_notch_or_outside_are_no_neck() {
        // the floor of a notch joins two inner corners along the boundary
        let u_shape = Region::from_rects(&[r(0, 0, 10, 30), r(10, 0, 20, 10), r(20, 0, 30, 30)]);
        assert!(necks(&u_shape, 50).is_empty());
        // a C whose tips face each other across its opening
        let c_shape = Region::from_rects(&[
            r(0, 0, 100, 20),
            r(0, 20, 20, 80),
            r(0, 80, 100, 100),
            r(60, 20, 100, 30),
            r(60, 70, 70, 80),
        ]);
        assert!(necks(&c_shape, 60).is_empty());
    }

    #[test]
    fn inner_corner_over_an_edge_is_found_by_the_square_opening() {
        // a shelf whose inner corner lies 83 above the bottom edge, which runs on past it
        let shelf = Region::from_rects(&[r(0, 0, 200, 200), r(200, 0, 300, 83)]);
        assert!(necks(&shelf, 84).is_empty());
        assert_eq!(
            narrow_parts(&shelf, 84).unwrap().bbox(),
            Some(r(200, 0, 300, 83))
        );
        assert!(narrow_parts(&shelf, 83).unwrap().is_empty());
        // a corner 60 above the end of an edge, with only boundary straight below it
        let step = Region::from_rects(&[r(0, 0, 200, 200), r(200, 60, 400, 400)]);
        assert!(narrow_parts(&step, 84).unwrap().is_empty());
        assert!(necks(&step, 84).is_empty());
    }

    type CornerPair = ((i64, i64), (i64, i64));

    /// The Euclidean width check done edge by edge: edges of the polygon that
    /// face each other across its inside closer than the value. Whether a
    /// pair that overlaps along its length has its gap inside, and the corner
    /// pairs of the others whose segment runs inside.
    fn edge_pairs(polygon: &Region, value: i64) -> (bool, Vec<CornerPair>) {
        let edges = polygon.edges();
        let mut parallel = false;
        let mut ends = Vec::new();
        for a in &edges {
            for b in &edges {
                if b.side != a.side.opposite() {
                    continue;
                }
                let across = (a.at - b.at) * a.side.outward();
                let along = gap(a.from, a.to, b.from, b.to);
                if across <= 0 || across * across + along * along >= value * value {
                    continue;
                }
                let (lo, hi) = (a.from.max(b.from), a.to.min(b.to));
                if lo < hi {
                    let gap = if a.side.runs_along_x() {
                        Rect::new(lo, a.at, hi, b.at)
                    } else {
                        Rect::new(a.at, lo, b.at, hi)
                    };
                    parallel |= polygon.covers(&Region::rect(gap));
                    continue;
                }
                // the near ends, at hi on the one and lo on the other
                let (near_a, near_b) = if a.to <= b.from {
                    (a.to, b.from)
                } else {
                    (a.from, b.to)
                };
                let point = |at: i64, t: i64| {
                    if a.side.runs_along_x() {
                        (t, at)
                    } else {
                        (at, t)
                    }
                };
                let (p, q) = (point(a.at, near_a), point(b.at, near_b));
                if segment_inside(polygon, &edges, p, q) {
                    ends.push((p.min(q), p.max(q)));
                }
            }
        }
        ends.sort();
        ends.dedup();
        (parallel, ends)
    }

    #[test]
    fn necks_and_opening_agree_with_edge_pairs() {
        let mut next = random(271828);
        let mut seen = 0;
        for _ in 0..3000 {
            let rects: Vec<Rect> = (0..4)
                .map(|_| {
                    let (x, y) = (next(12) * 5, next(12) * 5);
                    r(x, y, x + 5 + next(8) * 5, y + 5 + next(8) * 5)
                })
                .collect();
            let value = 5 + next(30);
            for polygon in Region::from_rects(&rects).polygons() {
                let (parallel, ends) = edge_pairs(&polygon, value);
                let found: Vec<CornerPair> = necks(&polygon, value)
                    .iter()
                    .map(|n| (n.from.min(n.to), n.from.max(n.to)))
                    .collect();
                assert_eq!(found, ends, "{:?} value {value}", polygon.rects());
                if parallel {
                    assert!(
                        !narrow_parts(&polygon, value).unwrap().is_empty(),
                        "{:?} value {value}",
                        polygon.rects()
                    );
                }
                seen += found.len();
            }
        }
        assert!(seen > 50, "only {seen} necks among the random polygons");
    }

    #[test]
    fn full_rows_of_a_rail() {
        let region = Region::from_rects(&[r(0, -5, 100, 5), r(10, 5, 20, 50)]);
        assert_eq!(region.full_rows(0, 100), vec![(-5, 5)]);
    }
}
