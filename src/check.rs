use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::fmt;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsStrans, GdsStruct};

use crate::geom::{Layer, Layout, Nm, Rect};
use crate::tech::*;

// ERRORS

#[derive(Clone, Debug, PartialEq)]
pub enum CheckError {
    Read(String),
    Gds(String),
    NoTop(String),
    Unsupported(String),
    NotRectangle { cell: String, layer: Layer },
    NoDiffusion,
    Implant { what: &'static str, rect: Rect },
    NoRing(&'static str),
    RingOpen { ring: &'static str, diffusion: Rect },
    UnderRing { ring: &'static str, diffusion: Rect },
    RingUnlabelled { ring: &'static str },
    RingSupplies { ring: &'static str, nets: Vec<String> },
    RingUntied { ring: &'static str, supply: String, sides: Vec<&'static str> },
    RingWrongSupply { ring: &'static str, found: String, expected: String },
    NoLabel { channel: Rect },
    NetConflict { channel: Rect, nets: Vec<String> },
    ForeignNet { channel: Rect, net: String },
    DoubleGate { channel: Rect },
    NoMember { net: String, scope: String },
    Dummy { row: String, at: Rect },
    NotCentroid { scope: String, centroids: Vec<(String, f64, f64)> },
}

fn show(r: &Rect) -> String {
    format!("({}, {})-({}, {}) nm", r.x0, r.y0, r.x1, r.y1)
}

impl fmt::Display for CheckError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        use CheckError::*;
        match self {
            Read(m) => write!(f, "cannot read {m}"),
            Gds(m) => write!(f, "not a readable GDS file: {m}"),
            NoTop(name) => write!(f, "top cell {name} is not in the file"),
            Unsupported(m) => write!(f, "{m}"),
            NotRectangle { cell, layer } => write!(f, "boundary on {layer} in {cell} is not an axis-aligned rectangle"),
            NoDiffusion => write!(f, "no diffusion ({DIFF}) in the layout, so there is no device to check"),
            Implant { what, rect } => write!(f, "{what} at {} is under neither or both of NSDM and PSDM", show(rect)),
            NoRing(ring) => write!(f, "no {ring} ring: devices need one but the layout has no {ring} at all"),
            RingOpen { ring, diffusion } => {
                let at = show(diffusion);
                write!(f, "{ring} ring is open: the diffusion at {at} reaches the outside through a gap or lies outside the loop")
            }
            UnderRing { ring, diffusion } => write!(f, "diffusion at {} lies wholly under the {ring} ring", show(diffusion)),
            RingUnlabelled { ring } => {
                write!(f, "{ring} ring reaches no labelled met1: no side has an mcon from its li to met1 that carries a label")
            }
            RingWrongSupply { ring, found, expected } => {
                write!(f, "{ring} ring is tied to {found}, but the cell's supply for it is {expected}")
            }
            RingSupplies { ring, nets } => write!(f, "{ring} ring is tied to more than one labelled net: {}", nets.join(", ")),
            RingUntied { ring, supply, sides } => {
                let plural = if sides.len() > 1 { "s" } else { "" };
                write!(f, "{ring} ring is not tied to {supply} on its {} side{plural}: ", sides.join(" and "))?;
                write!(f, "no licon on the tap there has li with an mcon to met1 on {supply}")
            }
            NoLabel { channel } => write!(f, "gate of the channel at {} traces to no net label", show(channel)),
            NetConflict { channel, nets } => write!(f, "gate of the channel at {} joins {}", show(channel), nets.join(", ")),
            ForeignNet { channel, net } => {
                write!(f, "gate of the channel at {} is on {net}, neither a member nor the dummy net", show(channel))
            }
            DoubleGate { channel } => write!(f, "gate poly is drawn twice over the channel at {}", show(channel)),
            NoMember { net, scope } => write!(f, "no channel of {net} in {scope}"),
            Dummy { row, at } => write!(f, "row {row} at {} needs a dummy at each end", show(at)),
            NotCentroid { scope, centroids } => {
                write!(f, "centroids differ in {scope}:")?;
                for (symbol, x, y) in centroids {
                    write!(f, " {symbol} at ({x:.1}, {y:.1})")?;
                }
                write!(f, " nm")
            }
        }
    }
}

impl std::error::Error for CheckError {}

// GDS READING

#[derive(Clone, Copy)]
struct Place {
    m: [i64; 4],
    dx: i64,
    dy: i64,
}

impl Place {
    const IDENTITY: Place = Place { m: [1, 0, 0, 1], dx: 0, dy: 0 };

    fn new(strans: Option<&GdsStrans>, dx: i64, dy: i64, what: &str) -> Result<Place, CheckError> {
        let Some(s) = strans else { return Ok(Place { dx, dy, ..Place::IDENTITY }) };
        let mag = s.mag.unwrap_or(1.0);
        if s.abs_mag || s.abs_angle || (mag - 1.0).abs() > 1e-12 {
            return Err(CheckError::Unsupported(format!(
                "{what} has a magnification or an absolute angle, which the check does not handle"
            )));
        }
        let angle = s.angle.unwrap_or(0.0);
        let quarter = (angle / 90.0).round();
        if (angle - quarter * 90.0).abs() > 1e-9 {
            return Err(CheckError::Unsupported(format!(
                "{what} is rotated by {angle} degrees, only multiples of 90 are handled"
            )));
        }
        let r = match (quarter as i64).rem_euclid(4) {
            0 => [1, 0, 0, 1],
            1 => [0, -1, 1, 0],
            2 => [-1, 0, 0, -1],
            _ => [0, 1, -1, 0],
        };
        // reflection about x comes before the rotation
        let flip = if s.reflected { -1 } else { 1 };
        Ok(Place { m: [r[0], r[1] * flip, r[2], r[3] * flip], dx, dy })
    }

    fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        (self.m[0] * x + self.m[1] * y + self.dx, self.m[2] * x + self.m[3] * y + self.dy)
    }

    fn then(&self, inner: &Place) -> Place {
        let [a, b, c, d] = self.m;
        let [e, f, g, h] = inner.m;
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        Place { m: [a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h], dx, dy }
    }
}

enum Units {
    Times(i64),
    Per(i64),
}

impl Units {
    fn of(lib: &GdsLibrary) -> Result<Units, CheckError> {
        let nm = lib.units.db_unit() * 1e9;
        let whole = |v: f64| v.round() >= 1.0 && (v - v.round()).abs() <= 1e-6 * v.round();
        if whole(nm) {
            Ok(Units::Times(nm.round() as i64))
        } else if nm > 0.0 && whole(1.0 / nm) {
            Ok(Units::Per((1.0 / nm).round() as i64))
        } else {
            Err(CheckError::Unsupported(format!(
                "database unit of {:e} m does not convert to whole nanometres",
                lib.units.db_unit()
            )))
        }
    }

    fn nm(&self, v: i64) -> Result<Nm, CheckError> {
        match *self {
            Units::Times(k) => Ok(v * k),
            Units::Per(d) if v % d == 0 => Ok(v / d),
            Units::Per(d) => Err(CheckError::Unsupported(format!(
                "coordinate {v} in units of 1/{d} nm is not on a whole nanometre"
            ))),
        }
    }
}

fn rectangle(points: &[(i64, i64)]) -> Option<(i64, i64, i64, i64)> {
    let mut p = points.to_vec();
    if p.len() > 1 && p.first() == p.last() {
        p.pop();
    }
    if p.len() != 4 {
        return None;
    }
    let mut horizontal = [false; 4];
    for i in 0..4 {
        let (a, b) = (p[i], p[(i + 1) % 4]);
        horizontal[i] = match (a.0 == b.0, a.1 == b.1) {
            (false, true) => true,
            (true, false) => false,
            _ => return None,
        };
    }
    (0..4)
        .all(|i| horizontal[i] != horizontal[(i + 1) % 4])
        .then_some((p[0].0, p[0].1, p[2].0, p[2].1))
}

struct Reader<'a> {
    cells: HashMap<&'a str, &'a GdsStruct>,
    units: Units,
    stack: Vec<String>,
}

impl<'a> Reader<'a> {
    fn cell(&self, name: &str, parent: &str) -> Result<&'a GdsStruct, CheckError> {
        self.cells.get(name).copied().ok_or_else(|| {
            CheckError::Unsupported(format!("cell {parent} places {name}, which is not in the file"))
        })
    }

    fn flatten(&mut self, cell: &GdsStruct, place: Place, out: &mut Layout) -> Result<(), CheckError> {
        if self.stack.contains(&cell.name) {
            return Err(CheckError::Unsupported(format!("cell {} places itself", cell.name)));
        }
        self.stack.push(cell.name.clone());
        for element in &cell.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let layer = Layer::new(b.layer, b.datatype);
                    let points: Vec<_> = b.xy.iter().map(|p| place.apply(p.x.into(), p.y.into())).collect();
                    let Some((xa, ya, xb, yb)) = rectangle(&points) else {
                        return Err(CheckError::NotRectangle { cell: cell.name.clone(), layer });
                    };
                    let u = &self.units;
                    out.add(layer, Rect::new(u.nm(xa)?, u.nm(ya)?, u.nm(xb)?, u.nm(yb)?));
                }
                GdsElement::GdsTextElem(t) => {
                    let (x, y) = place.apply(t.xy.x.into(), t.xy.y.into());
                    let layer = Layer::new(t.layer, t.texttype);
                    out.label(layer, &t.string, self.units.nm(x)?, self.units.nm(y)?);
                }
                GdsElement::GdsStructRef(s) => {
                    let what = format!("instance of {} in {}", s.name, cell.name);
                    let inner = Place::new(s.strans.as_ref(), s.xy.x.into(), s.xy.y.into(), &what)?;
                    let child = self.cell(&s.name, &cell.name)?;
                    self.flatten(child, place.then(&inner), out)?;
                }
                GdsElement::GdsArrayRef(a) => {
                    let what = format!("array of {} in {}", a.name, cell.name);
                    let (cols, rows) = (i64::from(a.cols), i64::from(a.rows));
                    let [origin, col_end, row_end] = &a.xy;
                    let (ox, oy) = (i64::from(origin.x), i64::from(origin.y));
                    let step = |end: &gds21::GdsPoint, n: i64| {
                        let (sx, sy) = (i64::from(end.x) - ox, i64::from(end.y) - oy);
                        (n > 0 && sx % n == 0 && sy % n == 0).then(|| (sx / n, sy / n))
                    };
                    let (Some(col), Some(row)) = (step(col_end, cols), step(row_end, rows)) else {
                        return Err(CheckError::Unsupported(format!("{what} has an uneven pitch")));
                    };
                    let child = self.cell(&a.name, &cell.name)?;
                    for r in 0..rows {
                        for c in 0..cols {
                            let (x, y) = (ox + c * col.0 + r * row.0, oy + c * col.1 + r * row.1);
                            let inner = Place::new(a.strans.as_ref(), x, y, &what)?;
                            self.flatten(child, place.then(&inner), out)?;
                        }
                    }
                }
                GdsElement::GdsPath(p) => {
                    return Err(CheckError::Unsupported(format!(
                        "path on {}/{} in cell {}, only rectangles are handled",
                        p.layer, p.datatype, cell.name
                    )));
                }
                GdsElement::GdsBox(_) | GdsElement::GdsNode(_) => {
                    return Err(CheckError::Unsupported(format!("box or node element in cell {}", cell.name)));
                }
            }
        }
        self.stack.pop();
        Ok(())
    }
}

pub fn load_gds(path: &Path, top: &str) -> Result<Layout, CheckError> {
    let bytes = std::fs::read(path).map_err(|e| CheckError::Read(format!("{}: {e}", path.display())))?;
    // gds21 panics (inside chrono) on an impossible date, so a panic while
    // parsing is caught and reported like any other parse failure.
    let lib = match std::panic::catch_unwind(move || GdsLibrary::from_bytes(bytes)) {
        Ok(Ok(lib)) => lib,
        Ok(Err(e)) => return Err(CheckError::Gds(format!("{}: {e}", path.display()))),
        Err(_) => return Err(CheckError::Gds(format!("{}: the parser stopped on an invalid record", path.display()))),
    };
    let mut reader = Reader {
        cells: lib.structs.iter().map(|s| (s.name.as_str(), s)).collect(),
        units: Units::of(&lib)?,
        stack: Vec::new(),
    };
    let root = *reader.cells.get(top).ok_or_else(|| CheckError::NoTop(top.to_string()))?;
    let mut layout = Layout::new(top);
    reader.flatten(root, Place::IDENTITY, &mut layout)?;
    Ok(layout)
}

// RING CLOSURE

pub const SIDES: [&str; 4] = ["bottom", "top", "left", "right"];

/// A closed ring, the devices it encloses and the supply it is tied to, with
/// the licon and mcon count of each side in the order of SIDES.
#[derive(Clone, Debug, PartialEq)]
pub struct RingTie {
    pub ring: &'static str,
    pub enclosed: usize,
    pub supply: String,
    pub contacts: [(usize, usize); 4],
}

#[derive(Clone, Debug)]
pub struct RingReport {
    pub nfet: usize,
    pub pfet: usize,
    pub rings: Vec<RingTie>,
}

impl fmt::Display for RingReport {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} nfet and {} pfet diffusions", self.nfet, self.pfet)?;
        for tie in &self.rings {
            write!(f, ", {} ring closed around {} and tied to {}, licon/mcon", tie.ring, tie.enclosed, tie.supply)?;
            for (side, (licon, mcon)) in SIDES.iter().zip(&tie.contacts) {
                write!(f, " {side} {licon}/{mcon}")?;
            }
        }
        Ok(())
    }
}

fn is_n(layout: &Layout, rect: &Rect, what: &'static str) -> Result<bool, CheckError> {
    let n = layout.on(NSDM).any(|i| i.overlaps(rect));
    let p = layout.on(PSDM).any(|i| i.overlaps(rect));
    if n == p {
        return Err(CheckError::Implant { what, rect: *rect });
    }
    Ok(n)
}

fn within(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
}

const FREE: u8 = 0;
const WALL: u8 = 1;
const OUT: u8 = 2;

/// The plane cut at every wall and device edge, each cell free, wall or
/// reached from the outside.
struct Fill {
    xs: Vec<Nm>,
    ys: Vec<Nm>,
    cells: Vec<u8>,
}

fn neighbours(nx: usize, ny: usize, k: usize) -> impl Iterator<Item = usize> {
    let (i, j) = ((k % nx) as isize, (k / nx) as isize);
    [(-1, -1), (-1, 0), (-1, 1), (0, -1), (0, 1), (1, -1), (1, 0), (1, 1)].into_iter().filter_map(move |(di, dj)| {
        let (a, b) = (i + di, j + dj);
        (a >= 0 && b >= 0 && a < nx as isize && b < ny as isize).then(|| b as usize * nx + a as usize)
    })
}

impl Fill {
    fn new(walls: &[Rect], inside: &[Rect]) -> Fill {
        let frame = walls.iter().chain(inside).fold(inside[0], |a, b| a.union(b)).grow(GRID);
        let edges = |pick: fn(&Rect) -> [Nm; 2]| {
            let mut list: Vec<Nm> = walls.iter().chain(inside).chain([&frame]).flat_map(pick).collect();
            list.sort_unstable();
            list.dedup();
            list
        };
        let (xs, ys) = (edges(|r| [r.x0, r.x1]), edges(|r| [r.y0, r.y1]));
        let mut fill = Fill { cells: vec![FREE; (xs.len() - 1) * (ys.len() - 1)], xs, ys };
        for w in walls {
            for k in fill.under(w) {
                fill.cells[k] = WALL;
            }
        }

        // The fill also steps diagonally, so two tap rectangles that meet only at a
        // corner leave the ring open.
        let (nx, ny) = fill.size();
        fill.cells[0] = OUT;
        let mut stack = vec![0];
        while let Some(k) = stack.pop() {
            for n in neighbours(nx, ny, k) {
                if fill.cells[n] == FREE {
                    fill.cells[n] = OUT;
                    stack.push(n);
                }
            }
        }
        fill
    }

    fn size(&self) -> (usize, usize) {
        (self.xs.len() - 1, self.ys.len() - 1)
    }

    fn under(&self, r: &Rect) -> Vec<usize> {
        let nx = self.size().0;
        let column = |x: Nm| self.xs.binary_search(&x).unwrap();
        let line = |y: Nm| self.ys.binary_search(&y).unwrap();
        (line(r.y0)..line(r.y1)).flat_map(|j| (column(r.x0)..column(r.x1)).map(move |i| j * nx + i)).collect()
    }

    fn rect(&self, k: usize) -> Rect {
        let (i, j) = (k % self.size().0, k / self.size().0);
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    /// First diffusion from which the outside can be reached between the walls.
    fn first_open(&self, inside: &[Rect]) -> Option<Rect> {
        inside.iter().copied().find(|d| self.under(d).iter().any(|&k| self.cells[k] == OUT))
    }

    /// Extent of each enclosed region that holds a device, with its device
    /// count; a device with no free cell is given back as the error.
    fn holes(&self, inside: &[Rect]) -> Result<Vec<(Rect, usize)>, Rect> {
        let (nx, ny) = self.size();
        let mut region = vec![usize::MAX; self.cells.len()];
        let mut holes: Vec<(Rect, usize)> = Vec::new();
        for d in inside {
            let Some(start) = self.under(d).into_iter().find(|&k| self.cells[k] == FREE) else { return Err(*d) };
            if region[start] == usize::MAX {
                let mut extent = self.rect(start);
                region[start] = holes.len();
                let mut stack = vec![start];
                while let Some(k) = stack.pop() {
                    for n in neighbours(nx, ny, k) {
                        if self.cells[n] == FREE && region[n] == usize::MAX {
                            region[n] = holes.len();
                            extent = extent.union(&self.rect(n));
                            stack.push(n);
                        }
                    }
                }
                holes.push((extent, 0));
            }
            holes[region[start]].1 += 1;
        }
        Ok(holes)
    }
}

/// Li and metal traced for the tie of the rings, with the met1 labels that
/// each metal net carries. Li and metal are traced apart, because a side
/// whose met1 reaches the supply only through the li of the next side is no
/// better tied than a side without mcons.
struct Ties {
    nets: Nets,
    piece: Vec<usize>,
    labelled: HashMap<usize, BTreeSet<String>>,
}

impl Ties {
    fn trace(layout: &Layout) -> Ties {
        let mut nets = Nets::trace_above(layout, MET1_LEVEL);
        let piece = (0..nets.rects[LI_LEVEL].len()).map(|i| nets.root(LI_LEVEL, i)).collect();
        let mut labelled: HashMap<usize, BTreeSet<String>> = HashMap::new();
        for label in layout.labels.iter().filter(|l| l.layer == MET1_LABEL || l.layer == MET1_PIN) {
            for i in 0..nets.rects[MET1_LEVEL].len() {
                if nets.rects[MET1_LEVEL][i].contains_point(label.x, label.y) {
                    labelled.entry(nets.root(MET1_LEVEL, i)).or_default().insert(label.text.clone());
                }
            }
        }
        Ties { nets, piece, labelled }
    }

    /// Supply names of the met1 under an mcon on li, with the li pieces
    /// below it.
    fn mcon(&mut self, cut: &Rect) -> (BTreeSet<usize>, BTreeSet<String>) {
        let pieces = overlapping(&self.nets.rects[LI_LEVEL], cut).into_iter().map(|i| self.piece[i]).collect();
        let mut names = BTreeSet::new();
        for i in overlapping(&self.nets.rects[MET1_LEVEL], cut) {
            if let Some(found) = self.labelled.get(&self.nets.root(MET1_LEVEL, i)) {
                names.extend(found.iter().cloned());
            }
        }
        (pieces, names)
    }

    /// Supply of the ring of `walls` around `hole`, and its licon and mcon
    /// count on each side. A side counts a licon on the tap when its li piece
    /// also holds an mcon on that side whose met1 carries the supply label.
    fn tie(
        &mut self,
        layout: &Layout,
        ring: &'static str,
        walls: &[Rect],
        hole: Rect,
    ) -> Result<(String, [(usize, usize); 4]), CheckError> {
        let mut parent: Vec<usize> = (0..walls.len()).collect();
        for i in 0..walls.len() {
            for j in i + 1..walls.len() {
                if walls[i].touches(&walls[j]) {
                    join(&mut parent, i, j);
                }
            }
        }
        let roots: BTreeSet<usize> =
            (0..walls.len()).filter(|&i| walls[i].touches(&hole)).map(|i| find(&mut parent, i)).collect();
        let taps: Vec<Rect> =
            (0..walls.len()).filter(|&i| roots.contains(&find(&mut parent, i))).map(|i| walls[i]).collect();
        // Each side is as thick as the taps on that edge of the hole, so that
        // the rungs of a ladder bound the holes above and below them.
        let across = |t: &Rect| t.x0 < hole.x1 && hole.x0 < t.x1;
        let along = |t: &Rect| t.y0 < hole.y1 && hole.y0 < t.y1;
        let below = taps.iter().filter(|t| t.y1 == hole.y0 && across(t)).map(|t| t.y0).min().unwrap_or(hole.y0);
        let above = taps.iter().filter(|t| t.y0 == hole.y1 && across(t)).map(|t| t.y1).max().unwrap_or(hole.y1);
        let left = taps.iter().filter(|t| t.x1 == hole.x0 && along(t)).map(|t| t.x0).min().unwrap_or(hole.x0);
        let right = taps.iter().filter(|t| t.x0 == hole.x1 && along(t)).map(|t| t.x1).max().unwrap_or(hole.x1);
        let sides = [
            Rect::new(hole.x0, below, hole.x1, hole.y0),
            Rect::new(hole.x0, hole.y1, hole.x1, above),
            Rect::new(left, hole.y0, hole.x0, hole.y1),
            Rect::new(hole.x1, hole.y0, right, hole.y1),
        ];

        // mcons from li to labelled met1
        let mut mcons: Vec<Vec<(BTreeSet<usize>, BTreeSet<String>)>> = Vec::new();
        for side in &sides {
            let cuts: Vec<Rect> = layout.on(MCON).filter(|c| within(side, c)).copied().collect();
            let tied = cuts.iter().map(|c| self.mcon(c)).filter(|(pieces, names)| !pieces.is_empty() && !names.is_empty());
            mcons.push(tied.collect());
        }
        let supplies: BTreeSet<String> = mcons.iter().flatten().flat_map(|(_, names)| names.iter().cloned()).collect();
        let supply = match supplies.len() {
            0 => return Err(CheckError::RingUnlabelled { ring }),
            1 => supplies.into_iter().next().unwrap(),
            _ => return Err(CheckError::RingSupplies { ring, nets: supplies.into_iter().collect() }),
        };

        // licons on the tap whose li holds one of those mcons
        let mut contacts = [(0, 0); 4];
        let mut untied = Vec::new();
        for (k, side) in sides.iter().enumerate() {
            let reached: BTreeSet<usize> = mcons[k].iter().flat_map(|(pieces, _)| pieces.iter().copied()).collect();
            let mut used = BTreeSet::new();
            for cut in layout.on(LICON).filter(|c| within(side, c) && taps.iter().any(|t| t.overlaps(c))) {
                let li = overlapping(&self.nets.rects[LI_LEVEL], cut);
                let pieces: Vec<usize> = li.into_iter().map(|i| self.piece[i]).filter(|p| reached.contains(p)).collect();
                if !pieces.is_empty() {
                    contacts[k].0 += 1;
                    used.extend(pieces);
                }
            }
            contacts[k].1 = mcons[k].iter().filter(|(pieces, _)| !pieces.is_disjoint(&used)).count();
            if contacts[k].0 == 0 {
                untied.push(SIDES[k]);
            }
        }
        if !untied.is_empty() {
            return Err(CheckError::RingUntied { ring, supply, sides: untied });
        }
        Ok((supply, contacts))
    }
}

/// Each ring against the cell's own supplies: a p-tap ring must be tied to
/// the ground net and an n-tap ring to the power net.
pub fn tie_supplies(report: &RingReport, ground: &str, power: &str) -> Result<(), CheckError> {
    for tie in &report.rings {
        let expected = if tie.ring.contains("p-tap") { ground } else { power };
        if tie.supply != expected {
            return Err(CheckError::RingWrongSupply { ring: tie.ring, found: tie.supply.clone(), expected: expected.into() });
        }
    }
    Ok(())
}

pub fn ring_closure(layout: &Layout) -> Result<RingReport, CheckError> {
    let diffusion: Vec<Rect> = layout.on(DIFF).copied().collect();
    if diffusion.is_empty() {
        return Err(CheckError::NoDiffusion);
    }

    let (mut ntap, mut ptap) = (Vec::new(), Vec::new());
    for tap in layout.on(TAP) {
        if is_n(layout, tap, "tap")? { ntap.push(*tap) } else { ptap.push(*tap) }
    }
    let (mut nfet, mut pfet, mut deep) = (Vec::new(), Vec::new(), Vec::new());
    for d in &diffusion {
        if is_n(layout, d, "diffusion")? { nfet.push(*d) } else { pfet.push(*d) }
        if layout.on(DNWELL).any(|w| w.overlaps(d)) {
            deep.push(*d);
        }
    }

    let mut ties = Ties::trace(layout);
    let mut rings = Vec::new();
    for (ring, walls, inside) in [("p-tap", &ptap, &nfet), ("n-tap", &ntap, &pfet), ("deep n-well n-tap", &ntap, &deep)] {
        if inside.is_empty() {
            continue;
        }
        if walls.is_empty() {
            return Err(CheckError::NoRing(ring));
        }
        let fill = Fill::new(walls, inside);
        if let Some(diffusion) = fill.first_open(inside) {
            return Err(CheckError::RingOpen { ring, diffusion });
        }
        let holes = fill.holes(inside).map_err(|diffusion| CheckError::UnderRing { ring, diffusion })?;
        for (hole, enclosed) in holes {
            let (supply, contacts) = ties.tie(layout, ring, walls, hole)?;
            rings.push(RingTie { ring, enclosed, supply, contacts });
        }
    }
    Ok(RingReport { nfet: nfet.len(), pfet: pfet.len(), rings })
}

// CONNECTIVITY

const CONDUCTORS: [Layer; 6] = [POLY, LI, MET1, MET2, MET3, MET4];
const LI_LEVEL: usize = 1;
const MET1_LEVEL: usize = 2;
const CUTS: [(Layer, usize); 5] = [(LICON, 0), (MCON, 1), (VIA1, 2), (VIA2, 3), (VIA3, 4)];
const LABELS: [(Layer, usize); 7] = [
    (LI_LABEL, 1),
    (MET1_LABEL, 2),
    (MET1_PIN, 2),
    (MET2_LABEL, 3),
    (MET2_PIN, 3),
    (MET3_LABEL, 4),
    (MET3_PIN, 4),
];

fn find(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

fn join(parent: &mut [usize], a: usize, b: usize) {
    let (a, b) = (find(parent, a), find(parent, b));
    parent[a] = b;
}

/// Joins touching rectangles of one layer, sorted by x0 for the sweep.
fn join_touching(rects: &[Rect], parent: &mut [usize], base: usize) {
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if rects[j].x0 > rects[i].x1 {
                break;
            }
            if rects[i].touches(&rects[j]) {
                join(parent, base + i, base + j);
            }
        }
    }
}

/// Rectangles of an x0-sorted list that overlap `cut`.
fn overlapping(list: &[Rect], cut: &Rect) -> Vec<usize> {
    let end = list.partition_point(|r| r.x0 < cut.x1);
    (0..end).filter(|&i| list[i].overlaps(cut)).collect()
}

struct Nets {
    rects: Vec<Vec<Rect>>,
    base: Vec<usize>,
    parent: Vec<usize>,
    names: HashMap<usize, Vec<String>>,
}

impl Nets {
    fn trace(layout: &Layout) -> Nets {
        Nets::trace_above(layout, 0)
    }

    /// Nets joined only by the cuts above conductor level `lowest`; below it
    /// each conductor is joined by touch alone.
    fn trace_above(layout: &Layout, lowest: usize) -> Nets {
        let rects: Vec<Vec<Rect>> = CONDUCTORS
            .iter()
            .map(|&layer| {
                let mut list: Vec<Rect> = layout.on(layer).copied().collect();
                list.sort_by_key(|r| (r.x0, r.y0));
                list
            })
            .collect();
        let base: Vec<usize> = rects.iter().scan(0, |sum, list| Some(std::mem::replace(sum, *sum + list.len()))).collect();
        let mut parent: Vec<usize> = (0..rects.iter().map(Vec::len).sum()).collect();
        for (level, list) in rects.iter().enumerate() {
            join_touching(list, &mut parent, base[level]);
        }

        // cuts join what they overlap on both sides
        let under = |level: usize, cut: &Rect| -> Vec<usize> {
            overlapping(&rects[level], cut).into_iter().map(|i| base[level] + i).collect()
        };
        // A via3 on capm lands on a MIM unit's top plate, not on the met3 of
        // its bottom plate, so it joins nothing here.
        let capm: Vec<Rect> = layout.on(CAPM).copied().collect();
        for (layer, below) in CUTS.into_iter().filter(|&(_, below)| below >= lowest) {
            for cut in layout.on(layer) {
                if layer == VIA3 && capm.iter().any(|c| c.overlaps(cut)) {
                    continue;
                }
                let lower = under(below, cut);
                let upper = under(below + 1, cut);
                if lower.is_empty() || upper.is_empty() {
                    continue;
                }
                for &k in lower.iter().chain(&upper) {
                    join(&mut parent, lower[0], k);
                }
            }
        }

        let mut names: HashMap<usize, Vec<String>> = HashMap::new();
        for label in &layout.labels {
            let Some(&(_, level)) = LABELS.iter().find(|(layer, _)| *layer == label.layer) else { continue };
            for (i, r) in rects[level].iter().enumerate() {
                if r.contains_point(label.x, label.y) {
                    let list = names.entry(find(&mut parent, base[level] + i)).or_default();
                    if !list.contains(&label.text) {
                        list.push(label.text.clone());
                    }
                }
            }
        }
        Nets { rects, base, parent, names }
    }

    fn root(&mut self, level: usize, index: usize) -> usize {
        find(&mut self.parent, self.base[level] + index)
    }

    fn names(&mut self, level: usize, index: usize) -> Vec<String> {
        let root = self.root(level, index);
        let mut list = self.names.get(&root).cloned().unwrap_or_default();
        list.sort();
        list
    }
}

// COMMON CENTROID

pub struct MatchedGroup {
    pub name: String,
    /// Letter, gate net and drain net of each member.
    pub members: Vec<(char, String, String)>,
    pub dummy_net: String,
    /// Sets of letters that share one centroid over all rows together, as
    /// in a cross. None when every letter shares it in every row.
    pub sets: Option<Vec<String>>,
}

#[derive(Clone, Debug)]
pub struct CentroidReport {
    pub rows: Vec<String>,
    pub centroids: Vec<(String, f64, f64)>,
}

impl fmt::Display for CentroidReport {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "rows {}, centroids", self.rows.join(" "))?;
        for (symbol, x, y) in &self.centroids {
            write!(f, " {symbol} ({x:.1}, {y:.1})")?;
        }
        write!(f, " nm")
    }
}

#[derive(Clone, Copy, Debug, Default)]
struct Sum {
    area: i128,
    moment_x: i128, // doubled, as area times (x0 + x1)
    moment_y: i128,
}

impl Sum {
    fn of(r: &Rect) -> Sum {
        let (x2, y2) = r.center2();
        Sum { area: r.area(), moment_x: r.area() * x2 as i128, moment_y: r.area() * y2 as i128 }
    }

    fn add(&mut self, other: &Sum) {
        self.area += other.area;
        self.moment_x += other.moment_x;
        self.moment_y += other.moment_y;
    }

    fn at(&self) -> (f64, f64) {
        let twice = 2.0 * self.area as f64;
        (self.moment_x as f64 / twice, self.moment_y as f64 / twice)
    }
}

fn compare(group: &MatchedGroup, sums: &[Sum], scope: &str) -> Result<(), CheckError> {
    for ((_, net, _), sum) in group.members.iter().zip(sums) {
        if sum.area == 0 {
            return Err(CheckError::NoMember { net: net.clone(), scope: scope.to_string() });
        }
    }
    let (labels, sums) = pooled(group, sums)?;
    if let Some(label) = labels.iter().zip(&sums).find(|(_, s)| s.area == 0).map(|(l, _)| l) {
        return Err(CheckError::NoMember { net: format!("set {label}"), scope: scope.to_string() });
    }
    let first = sums[0];
    let equal = sums.iter().all(|s| {
        s.moment_x * first.area == first.moment_x * s.area && s.moment_y * first.area == first.moment_y * s.area
    });
    if equal {
        return Ok(());
    }
    let centroids = labels.into_iter().zip(&sums).map(|(label, s)| (label, s.at().0, s.at().1)).collect();
    Err(CheckError::NotCentroid { scope: scope.to_string(), centroids })
}

/// The members' sums pooled by set, or one per member without sets.
fn pooled(group: &MatchedGroup, sums: &[Sum]) -> Result<(Vec<String>, Vec<Sum>), CheckError> {
    let Some(sets) = &group.sets else {
        return Ok((group.members.iter().map(|(symbol, _, _)| symbol.to_string()).collect(), sums.to_vec()));
    };
    let mut pooled = vec![Sum::default(); sets.len()];
    for ((symbol, _, _), sum) in group.members.iter().zip(sums) {
        let holding: Vec<usize> = (0..sets.len()).filter(|&k| sets[k].contains(*symbol)).collect();
        let [k] = holding[..] else {
            return Err(CheckError::Unsupported(format!("letter {symbol} of {} is in {} centroid sets, not one", group.name, holding.len())));
        };
        pooled[k].add(sum);
    }
    Ok((sets.clone(), pooled))
}

#[derive(Clone, Debug)]
struct Channel {
    poly: usize,
    rect: Rect,
    sum: Sum,
    nets: Vec<String>,
    /// Nets of the nearest contacted diffusion on either side.
    sides: Vec<String>,
}

/// Connected pieces of diffusion, as one root index per rectangle.
fn pieces(diffusion: &[Rect]) -> Vec<usize> {
    let mut parent: Vec<usize> = (0..diffusion.len()).collect();
    for i in 0..diffusion.len() {
        for j in i + 1..diffusion.len() {
            if diffusion[i].touches(&diffusion[j]) {
                join(&mut parent, i, j);
            }
        }
    }
    (0..diffusion.len()).map(|i| find(&mut parent, i)).collect()
}

pub fn centroid(layout: &Layout, group: &MatchedGroup) -> Result<CentroidReport, CheckError> {
    let mut nets = Nets::trace(layout);
    let diffusion: Vec<Rect> = layout.on(DIFF).copied().collect();
    let piece = pieces(&diffusion);

    // channels by row
    let licons: Vec<Rect> = layout.on(LICON).copied().collect();
    let mut rows: BTreeMap<usize, Vec<Channel>> = BTreeMap::new();
    for poly in 0..nets.rects[0].len() {
        let gate = nets.rects[0][poly];
        for (d, diff) in diffusion.iter().enumerate() {
            let Some(c) = gate.intersection(diff) else { continue };
            let row = rows.entry(piece[d]).or_default();
            match row.iter_mut().find(|ch| ch.poly == poly) {
                Some(same) => {
                    same.rect = same.rect.union(&c);
                    same.sum.add(&Sum::of(&c));
                }
                None => row.push(Channel { poly, rect: c, sum: Sum::of(&c), nets: nets.names(0, poly), sides: Vec::new() }),
            }
        }
    }
    for (&p, row) in rows.iter_mut() {
        let contacts: Vec<&Rect> =
            licons.iter().filter(|l| (0..diffusion.len()).any(|d| piece[d] == p && within(&diffusion[d], l))).collect();
        for channel in row.iter_mut() {
            let c = channel.rect;
            let level = |l: &&&Rect| l.y0 < c.y1 && c.y0 < l.y1;
            let left = contacts.iter().filter(level).filter(|l| l.x1 <= c.x0).max_by_key(|l| l.x1);
            let right = contacts.iter().filter(level).filter(|l| l.x0 >= c.x1).min_by_key(|l| l.x0);
            let mut sides = Vec::new();
            for cut in left.into_iter().chain(right) {
                for i in overlapping(&nets.rects[LI_LEVEL], cut) {
                    sides.extend(nets.names(LI_LEVEL, i));
                }
            }
            sides.sort();
            sides.dedup();
            channel.sides = sides;
        }
    }

    // A member is known by its gate and, where the channel's diffusion is
    // contacted, by its drain, so that members on one gate net are told apart.
    let member = |c: &Channel, net: &str| {
        group.members.iter().position(|(_, gate, drain)| gate == net && (c.sides.is_empty() || c.sides.contains(drain)))
    };
    let mut rows: Vec<Vec<Channel>> = rows
        .into_values()
        .filter(|row| row.iter().any(|c| c.nets.iter().any(|n| member(c, n).is_some())))
        .collect();
    for row in &mut rows {
        row.sort_by_key(|c| (c.rect.x0, c.rect.y0));
    }
    rows.sort_by_key(|row| {
        let at = row.iter().fold(row[0].rect, |a, c| a.union(&c.rect));
        (std::cmp::Reverse(at.y1), at.x0)
    });

    let mut total = vec![Sum::default(); group.members.len()];
    let mut patterns = Vec::new();
    for row in &rows {
        let at = row.iter().fold(row[0].rect, |a, c| a.union(&c.rect));
        let mut pattern = String::new();
        let mut sums = vec![Sum::default(); group.members.len()];
        for (i, c) in row.iter().enumerate() {
            if let Some(other) = row[..i].iter().find(|o| o.rect.overlaps(&c.rect)) {
                return Err(CheckError::DoubleGate { channel: other.rect.intersection(&c.rect).unwrap() });
            }
            let net = match c.nets.as_slice() {
                [] => return Err(CheckError::NoLabel { channel: c.rect }),
                [net] => net,
                _ => return Err(CheckError::NetConflict { channel: c.rect, nets: c.nets.clone() }),
            };
            if *net == group.dummy_net {
                pattern.push('D');
            } else if let Some(m) = member(c, net) {
                pattern.push(group.members[m].0);
                sums[m].add(&c.sum);
            } else {
                return Err(CheckError::ForeignNet { channel: c.rect, net: net.clone() });
            }
        }
        if !pattern.starts_with('D') || !pattern.ends_with('D') {
            return Err(CheckError::Dummy { row: pattern, at });
        }
        if group.sets.is_none() {
            compare(group, &sums, &format!("row {pattern} at {}", show(&at)))?;
        }
        for (t, s) in total.iter_mut().zip(&sums) {
            t.add(s);
        }
        patterns.push(pattern);
    }
    compare(group, &total, &format!("all rows of {}", group.name))?;

    let (labels, sums) = pooled(group, &total)?;
    let centroids = labels.into_iter().zip(&sums).map(|(label, s)| (label, s.at().0, s.at().1)).collect();
    Ok(CentroidReport { rows: patterns, centroids })
}

#[cfg(test)]
mod tests {
    fn tied(ring: &'static str, supply: &str) -> RingTie {
        RingTie { ring, enclosed: 2, supply: supply.into(), contacts: [(1, 1); 4] }
    }

    #[test]
    fn ring_on_the_wrong_supply_fails() {
        use super::{tie_supplies, RingReport};
        let good = RingReport { nfet: 2, pfet: 0, rings: vec![tied("p-tap", "VSS"), tied("deep n-well n-tap", "VDD")] };
        assert!(tie_supplies(&good, "VSS", "VDD").is_ok());
        let swapped = RingReport { rings: vec![tied("p-tap", "VDD"), tied("deep n-well n-tap", "VSS")], ..good.clone() };
        assert!(matches!(tie_supplies(&swapped, "VSS", "VDD"), Err(CheckError::RingWrongSupply { ring: "p-tap", .. })));
        let late = RingReport { rings: vec![tied("p-tap", "VSS"), tied("deep n-well n-tap", "OUTP")], ..good.clone() };
        let message = tie_supplies(&late, "VSS", "VDD").unwrap_err().to_string();
        assert!(message.contains("OUTP") && message.contains("VDD") && message.contains("n-tap"), "{message}");
        let signal = RingReport { rings: vec![tied("p-tap", "OUTN")], ..good };
        assert!(tie_supplies(&signal, "VSS", "VDD").is_err());
    }

    use super::*;
    use gds21::{GdsBoundary, GdsPoint, GdsStructRef, GdsTextElem};

    // TEST GEOMETRY

    const PITCH: Nm = 1000;
    const GATE: Nm = 500;
    const WIDTH: Nm = 2000;
    const ROW_STEP: Nm = 8000;

    fn net(symbol: char) -> Option<(&'static str, Nm)> {
        match symbol {
            'D' => Some(("VSS", 0)),
            'A' => Some(("INP", 1)),
            'B' => Some(("INN", 2)),
            'C' => Some(("VDD", 3)),
            _ => None,
        }
    }

    /// One nfet row, gates strapped on met2 by net; 'X' leaves a gate unconnected.
    fn row(layout: &mut Layout, pattern: &str, x: Nm, y: Nm, shift: (usize, Nm)) {
        let length = pattern.len() as Nm * PITCH + 500;
        let diff = Rect::new(x, y, x + length, y + WIDTH);
        layout.add(DIFF, diff);
        layout.add(NSDM, diff.grow(125));
        let pad = y + WIDTH + 200;
        let strap = |slot: Nm| y + WIDTH + 1000 + slot * 1000;
        for (i, symbol) in pattern.chars().enumerate() {
            let gx = x + 500 + i as Nm * PITCH + if i == shift.0 { shift.1 } else { 0 };
            let cut = Rect::new(gx + 165, pad + 165, gx + 335, pad + 335);
            layout.add(POLY, Rect::new(gx, y - 200, gx + GATE, pad + 500));
            layout.add(LICON, cut);
            layout.add(LI, Rect::new(gx, pad, gx + GATE, pad + 500));
            layout.add(MCON, cut);
            match net(symbol) {
                Some((_, slot)) => {
                    layout.add(MET1, Rect::new(gx, pad, gx + GATE, strap(slot) + 500));
                    layout.add(VIA1, Rect::new(gx + 165, strap(slot) + 165, gx + 335, strap(slot) + 335));
                }
                None => layout.add(MET1, Rect::new(gx, pad, gx + GATE, pad + 500)),
            }
        }
        let mut slots: Vec<(&str, Nm)> = pattern.chars().filter_map(net).collect();
        slots.sort();
        slots.dedup();
        for (name, slot) in slots {
            layout.add(MET2, Rect::new(x, strap(slot), x + length, strap(slot) + 500));
            layout.label(MET2_LABEL, name, x + 100, strap(slot) + 250);
        }
    }

    /// Rows from the top down.
    fn rows(patterns: &[&str]) -> Layout {
        let mut layout = Layout::new("nq_test");
        for (k, pattern) in patterns.iter().enumerate() {
            row(&mut layout, pattern, 0, -(k as Nm) * ROW_STEP, (0, 0));
        }
        layout
    }

    #[derive(Clone, Copy)]
    enum Style {
        Gap(Nm),
        Corner,
    }
    const CLOSED: Style = Style::Gap(0);

    /// Tap ring of width 500 around `inner`, with a gap in its right side or a
    /// top-right corner where two sides meet only at a point. Every side has
    /// li and met1 over the tap, joined by licons and mcons, and the met1 of
    /// the top side carries the supply label.
    fn ring(layout: &mut Layout, implant: Layer, inner: Rect, style: Style) {
        let o = inner.grow(500);
        let mut sides = vec![Rect::new(o.x0, o.y0, o.x1, inner.y0), Rect::new(o.x0, inner.y0, inner.x0, inner.y1)];
        match style {
            Style::Gap(gap) => {
                let mid = inner.y0 + 1000;
                sides.push(Rect::new(o.x0, inner.y1, o.x1, o.y1));
                sides.push(Rect::new(inner.x1, inner.y0, o.x1, mid));
                sides.push(Rect::new(inner.x1, mid + gap, o.x1, inner.y1));
            }
            Style::Corner => {
                sides.push(Rect::new(o.x0, inner.y1, inner.x1, o.y1));
                sides.push(Rect::new(inner.x1, inner.y0, o.x1, inner.y1));
            }
        }
        for side in sides {
            layout.add(TAP, side);
            layout.add(implant, side);
            layout.add(LI, side);
            layout.add(MET1, side);
            let area = side.grow(-165);
            crate::route::cuts(layout, LICON, area, 170, 170);
            crate::route::cuts(layout, MCON, area, 170, 190);
        }
        let supply = if implant == PSDM { "VSS" } else { "VDD" };
        layout.label(MET1_LABEL, supply, (o.x0 + o.x1) / 2, o.y1 - 250);
    }

    /// Bottom, top, left and right sides of a ring made by `ring`, the
    /// corners with the bottom and the top.
    fn sides(inner: Rect) -> [Rect; 4] {
        let o = inner.grow(500);
        [
            Rect::new(o.x0, o.y0, o.x1, inner.y0),
            Rect::new(o.x0, inner.y1, o.x1, o.y1),
            Rect::new(o.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, o.x1, inner.y1),
        ]
    }

    fn strip(layout: &mut Layout, layers: &[Layer], region: Rect) {
        layout.shapes.retain(|s| !(layers.contains(&s.layer) && within(&region, &s.rect)));
    }

    fn core() -> Rect {
        rows(&["DABBAD", "DBAABD"]).bbox().unwrap()
    }

    const PTAP: Nm = 1000; // inner edges of the rings from the core
    const NTAP: Nm = 2750;

    /// The quad in a p-tap ring inside a deep n-well with its n-tap ring.
    fn quad(ptap: Style, ntap: Style) -> Layout {
        let mut layout = rows(&["DABBAD", "DBAABD"]);
        ring(&mut layout, PSDM, core().grow(PTAP), ptap);
        layout.add(DNWELL, core().grow(3000));
        ring(&mut layout, NSDM, core().grow(NTAP), ntap);
        layout
    }

    fn group() -> MatchedGroup {
        MatchedGroup {
            name: "quad".into(),
            members: vec![('A', "INP".into(), "OUTN".into()), ('B', "INN".into(), "OUTP".into())],
            dummy_net: "VSS".into(),
            sets: None,
        }
    }

    fn shifted(dx: Nm) -> Layout {
        let mut layout = Layout::new("nq_test");
        row(&mut layout, "DABBAD", 0, 0, (1, dx));
        row(&mut layout, "DBAABD", 0, -ROW_STEP, (0, 0));
        layout
    }

    // GDS FILES

    fn temp(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join(format!("nqgen_check_{}_{name}.gds", std::process::id()))
    }

    fn boundary(layer: Layer, points: &[(i32, i32)]) -> GdsElement {
        GdsBoundary { layer: layer.layer, datatype: layer.datatype, xy: GdsPoint::vec(points), ..Default::default() }
            .into()
    }

    fn cell(layout: &Layout) -> GdsStruct {
        let mut cell = GdsStruct::new(layout.name.clone());
        for s in &layout.shapes {
            let r = s.rect;
            let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
            cell.elems.push(boundary(s.layer, &[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]));
        }
        for l in &layout.labels {
            let text = GdsTextElem {
                string: l.text.clone(),
                layer: l.layer.layer,
                texttype: l.layer.datatype,
                xy: GdsPoint::new(l.x as i32, l.y as i32),
                ..Default::default()
            };
            cell.elems.push(text.into());
        }
        cell
    }

    fn save(cells: Vec<GdsStruct>, name: &str) -> std::path::PathBuf {
        let mut lib = GdsLibrary::new("nq");
        lib.structs = cells;
        let path = temp(name);
        lib.save(&path).unwrap();
        path
    }

    fn sorted(layout: &Layout) -> Vec<(Layer, Nm, Nm, Nm, Nm)> {
        let mut list: Vec<_> = layout.shapes.iter().map(|s| (s.layer, s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1)).collect();
        list.sort();
        list
    }

    // PASSING CASE

    #[test]
    fn quad_passes_both_checks() {
        let layout = quad(CLOSED, CLOSED);
        let rings = ring_closure(&layout).unwrap();
        assert_eq!((rings.nfet, rings.pfet), (2, 0));
        let found: Vec<_> = rings.rings.iter().map(|r| (r.ring, r.enclosed, r.supply.as_str())).collect();
        assert_eq!(found, vec![("p-tap", 2, "VSS"), ("deep n-well n-tap", 2, "VDD")]);
        for tie in &rings.rings {
            assert!(tie.contacts.iter().all(|&(licon, mcon)| licon > 0 && mcon > 0), "{rings}");
        }
        let report = centroid(&layout, &group()).unwrap();
        assert_eq!(report.rows, vec!["DABBAD", "DBAABD"]);
        assert_eq!(report.centroids[0].1, report.centroids[1].1);
        assert_eq!(report.centroids[0].2, report.centroids[1].2);
    }

    #[test]
    fn gds_round_trip_keeps_the_quad() {
        let layout = quad(CLOSED, CLOSED);
        let path = save(vec![cell(&layout)], "round_trip");
        let read = load_gds(&path, "nq_test").unwrap();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(sorted(&read), sorted(&layout));
        assert_eq!(read.labels, layout.labels);
        ring_closure(&read).unwrap();
        centroid(&read, &group()).unwrap();
    }

    #[test]
    fn references_are_flattened() {
        let mut unit = Layout::new("unit");
        unit.add(DIFF, Rect::new(0, 0, 100, 200));
        let place = |x, y, angle: f64, reflected| GdsStructRef {
            name: "unit".into(),
            xy: GdsPoint::new(x, y),
            strans: Some(GdsStrans { reflected, angle: Some(angle), ..Default::default() }),
            ..Default::default()
        };
        let mut top = GdsStruct::new("top");
        top.elems.push(place(1000, 0, 90.0, false).into());
        top.elems.push(place(0, 1000, 90.0, true).into());
        let array = gds21::GdsArrayRef {
            name: "unit".into(),
            xy: [GdsPoint::new(0, 5000), GdsPoint::new(900, 5000), GdsPoint::new(0, 6000)],
            cols: 3,
            rows: 1,
            ..Default::default()
        };
        top.elems.push(array.into());
        let path = save(vec![cell(&unit), top], "references");
        let read = load_gds(&path, "top").unwrap();
        std::fs::remove_file(&path).unwrap();
        let mut expected = Layout::new("top");
        expected.add(DIFF, Rect::new(800, 0, 1000, 100));
        expected.add(DIFF, Rect::new(0, 1000, 200, 1100));
        for x in [0, 300, 600] {
            expected.add(DIFF, Rect::new(x, 5000, x + 100, 5200));
        }
        assert_eq!(sorted(&read), sorted(&expected));
    }

    // RING FAILURES

    #[test]
    fn no_ring_fails() {
        assert_eq!(ring_closure(&rows(&["DABBAD"])).unwrap_err(), CheckError::NoRing("p-tap"));
    }

    #[test]
    fn no_diffusion_fails() {
        let mut layout = Layout::new("empty");
        ring(&mut layout, PSDM, Rect::new(0, 0, 5000, 5000), CLOSED);
        assert_eq!(ring_closure(&layout).unwrap_err(), CheckError::NoDiffusion);
    }

    #[test]
    fn one_step_gap_fails() {
        let err = ring_closure(&quad(Style::Gap(GRID), CLOSED)).unwrap_err();
        assert!(matches!(err, CheckError::RingOpen { ring: "p-tap", .. }), "{err}");
        ring_closure(&quad(Style::Gap(0), CLOSED)).unwrap();
    }

    #[test]
    fn device_outside_the_loop_fails() {
        let mut layout = quad(CLOSED, CLOSED);
        let core = core();
        let stray = Rect::new(core.x1 + 1800, core.y0, core.x1 + 2300, core.y0 + 1000);
        layout.add(DIFF, stray);
        layout.add(NSDM, stray.grow(125));
        assert_eq!(ring_closure(&layout).unwrap_err(), CheckError::RingOpen { ring: "p-tap", diffusion: stray });
    }

    #[test]
    fn open_deep_nwell_ring_fails() {
        let err = ring_closure(&quad(CLOSED, Style::Gap(GRID))).unwrap_err();
        assert!(matches!(err, CheckError::RingOpen { ring: "deep n-well n-tap", .. }), "{err}");
    }

    #[test]
    fn corner_contact_fails() {
        let err = ring_closure(&quad(Style::Corner, CLOSED)).unwrap_err();
        assert!(matches!(err, CheckError::RingOpen { ring: "p-tap", .. }), "{err}");
    }

    // RING TIE FAILURES

    fn untied(layout: &Layout) -> (&'static str, String, Vec<&'static str>) {
        match ring_closure(layout).unwrap_err() {
            CheckError::RingUntied { ring, supply, sides } => (ring, supply, sides),
            err => panic!("{err}"),
        }
    }

    #[test]
    fn ring_without_contacts_fails() {
        let mut layout = quad(CLOSED, CLOSED);
        for side in sides(core().grow(PTAP)) {
            strip(&mut layout, &[LICON, MCON], side);
        }
        assert_eq!(ring_closure(&layout).unwrap_err(), CheckError::RingUnlabelled { ring: "p-tap" });

        let mut layout = quad(CLOSED, CLOSED);
        for side in sides(core().grow(NTAP)) {
            strip(&mut layout, &[LI, LICON, MCON, MET1], side);
        }
        assert_eq!(ring_closure(&layout).unwrap_err(), CheckError::RingUnlabelled { ring: "deep n-well n-tap" });
    }

    #[test]
    fn side_without_contacts_fails() {
        for (k, side) in sides(core().grow(PTAP)).into_iter().enumerate() {
            let mut layout = quad(CLOSED, CLOSED);
            strip(&mut layout, &[LICON, MCON], side);
            assert_eq!(untied(&layout), ("p-tap", "VSS".into(), vec![SIDES[k]]));
        }
        for (k, side) in sides(core().grow(NTAP)).into_iter().enumerate() {
            let mut layout = quad(CLOSED, CLOSED);
            strip(&mut layout, &[LICON, MCON], side);
            assert_eq!(untied(&layout), ("deep n-well n-tap", "VDD".into(), vec![SIDES[k]]));
        }
        let [bottom, _, left, _] = sides(core().grow(PTAP));
        let mut layout = quad(CLOSED, CLOSED);
        strip(&mut layout, &[LICON, MCON], bottom);
        strip(&mut layout, &[LICON, MCON], left);
        assert_eq!(untied(&layout), ("p-tap", "VSS".into(), vec!["bottom", "left"]));
    }

    // The li of every side joins the li of the next, so a side without mcons
    // still has li that reaches met1 round the corner.
    #[test]
    fn side_without_licon_or_mcon_fails() {
        let [_, _, left, right] = sides(core().grow(PTAP));
        let mut layout = quad(CLOSED, CLOSED);
        strip(&mut layout, &[LICON], left);
        assert_eq!(untied(&layout), ("p-tap", "VSS".into(), vec!["left"]));
        let mut layout = quad(CLOSED, CLOSED);
        strip(&mut layout, &[MCON], right);
        assert_eq!(untied(&layout), ("p-tap", "VSS".into(), vec!["right"]));
    }

    #[test]
    fn one_contact_on_a_side_passes() {
        let [_, _, left, _] = sides(core().grow(PTAP));
        let mut layout = quad(CLOSED, CLOSED);
        strip(&mut layout, &[LICON, MCON], left);
        let cut = Rect::new(left.x0 + 165, left.y0 + 1000, left.x0 + 335, left.y0 + 1170);
        layout.add(LICON, cut);
        layout.add(MCON, cut);
        let rings = ring_closure(&layout).unwrap();
        assert_eq!(rings.rings[0].contacts[2], (1, 1), "{rings}");

        // the licon moved off the ring, on li joined to the ring's li
        let mut layout = quad(CLOSED, CLOSED);
        strip(&mut layout, &[LICON, MCON], left);
        let beside = cut.shift(-500, 0);
        layout.add(LI, Rect::new(beside.x0 - 80, beside.y0 - 80, left.x0, beside.y1 + 80));
        layout.add(LICON, beside);
        layout.add(MCON, cut);
        assert_eq!(untied(&layout), ("p-tap", "VSS".into(), vec!["left"]));
    }

    #[test]
    fn met1_off_the_labelled_supply_fails() {
        let inner = core().grow(PTAP);
        let o = inner.grow(500);
        let mut layout = quad(CLOSED, CLOSED);
        layout.labels.retain(|l| l.text != "VSS" || l.layer != MET1_LABEL);
        let pad = Rect::new(o.x0 - 1000, o.y1 - 500, o.x0 - 500, o.y1);
        layout.add(MET1, pad);
        layout.label(MET1_LABEL, "VSS", pad.x0 + 250, pad.y0 + 250);
        assert_eq!(ring_closure(&layout).unwrap_err(), CheckError::RingUnlabelled { ring: "p-tap" });

        // the pad joined to the ring again
        layout.add(MET1, Rect::new(pad.x1, pad.y0, o.x0, pad.y1));
        ring_closure(&layout).unwrap();

        // a label on li over the ring is not a met1 label
        let mut layout = quad(CLOSED, CLOSED);
        let at = layout.labels.iter().position(|l| l.text == "VSS" && l.layer == MET1_LABEL).unwrap();
        layout.labels[at].layer = LI_LABEL;
        assert_eq!(ring_closure(&layout).unwrap_err(), CheckError::RingUnlabelled { ring: "p-tap" });
    }

    #[test]
    fn side_met1_cut_off_fails() {
        let [_, _, left, _] = sides(core().grow(PTAP));
        let mut layout = quad(CLOSED, CLOSED);
        let at = layout.shapes.iter().position(|s| s.layer == MET1 && s.rect == left).unwrap();
        layout.shapes[at].rect = Rect::new(left.x0, left.y0 + 100, left.x1, left.y1 - 100);
        assert_eq!(untied(&layout), ("p-tap", "VSS".into(), vec!["left"]));
    }

    #[test]
    fn two_supply_labels_fail() {
        let [bottom, ..] = sides(core().grow(PTAP));
        for (extra, nets) in [("VDD", ["VDD", "VSS"]), ("VSUB", ["VSS", "VSUB"])] {
            let mut layout = quad(CLOSED, CLOSED);
            layout.label(MET1_PIN, extra, bottom.x0 + 250, bottom.y0 + 250);
            let err = ring_closure(&layout).unwrap_err();
            assert_eq!(err, CheckError::RingSupplies { ring: "p-tap", nets: nets.map(String::from).to_vec() });
        }
    }

    #[test]
    fn device_under_the_tap_is_refused() {
        let walls = [Rect::new(0, 0, 1000, 500), Rect::new(0, 500, 500, 1500)];
        let fill = Fill::new(&walls, &[walls[1]]);
        assert_eq!(fill.holes(&[walls[1]]), Err(walls[1]));
    }

    // CENTROID FAILURES

    #[test]
    fn split_pattern_fails() {
        let err = centroid(&rows(&["DAABBD", "DBBAAD"]), &group()).unwrap_err();
        assert!(matches!(&err, CheckError::NotCentroid { scope, .. } if scope.starts_with("row DAABBD")), "{err}");
    }

    #[test]
    fn missing_dummy_fails() {
        for pattern in ["ABBAD", "DABBA"] {
            let err = centroid(&rows(&[pattern, "DBAABD"]), &group()).unwrap_err();
            assert!(matches!(&err, CheckError::Dummy { row, .. } if row == pattern), "{err}");
        }
    }

    #[test]
    fn one_step_offset_fails_both_ways() {
        for (dx, a_left) in [(-GRID, true), (GRID, false)] {
            let err = centroid(&shifted(dx), &group()).unwrap_err();
            let CheckError::NotCentroid { scope, centroids } = &err else { panic!("{err}") };
            assert!(scope.starts_with("row DABBAD"), "{err}");
            assert_eq!(centroids[0].1 < centroids[1].1, a_left, "{err}");
        }
        centroid(&shifted(0), &group()).unwrap();
    }

    #[test]
    fn unbalanced_rows_fail() {
        let err = centroid(&rows(&["DABBAD", "DABAD"]), &group()).unwrap_err();
        assert!(matches!(&err, CheckError::NotCentroid { scope, .. } if scope.starts_with("all rows")), "{err}");
    }

    // QUAD AND REPLICA

    /// Contacts between the gates of a row made by `row`, each with an li
    /// strip labelled with its column's net.
    fn columns(layout: &mut Layout, x: Nm, y: Nm, nets: &[&str]) {
        for (j, net) in nets.iter().enumerate() {
            let cx = x + 250 + j as Nm * PITCH;
            layout.add(LICON, Rect::new(cx - 85, y + WIDTH / 2 - 85, cx + 85, y + WIDTH / 2 + 85));
            layout.add(LI, Rect::new(cx - 125, y + 100, cx + 125, y + WIDTH - 100));
            layout.label(LI_LABEL, net, cx, y + WIDTH / 2);
        }
    }

    /// The quad's rows with the replica's row between them, moved by `dx`.
    fn with_replica(dx: Nm) -> Layout {
        let mut layout = Layout::new("nq_test");
        let rows = [
            ("DABBAD", ["VSS", "OUTN", "VSS", "OUTP", "VSS", "OUTN", "VSS"], 0),
            ("DABBAD", ["VSS", "PG", "VSS", "PG", "VSS", "PG", "VSS"], dx),
            ("DBAABD", ["VSS", "OUTP", "VSS", "OUTN", "VSS", "OUTP", "VSS"], 0),
        ];
        for (k, (pattern, nets, x)) in rows.into_iter().enumerate() {
            let y = -(k as Nm) * ROW_STEP;
            row(&mut layout, pattern, x, y, (0, 0));
            columns(&mut layout, x, y, &nets);
        }
        layout
    }

    fn quad_replica() -> MatchedGroup {
        let members = [('A', "INP", "OUTN"), ('B', "INN", "OUTP"), ('a', "INP", "PG"), ('b', "INN", "PG")];
        MatchedGroup {
            name: "quad_replica".into(),
            members: members.iter().map(|(c, gate, drain)| (*c, gate.to_string(), drain.to_string())).collect(),
            dummy_net: "VSS".into(),
            sets: Some(members.iter().map(|(c, _, _)| c.to_string()).collect()),
        }
    }

    #[test]
    fn replica_moved_one_pitch_fails_both_ways() {
        let report = centroid(&with_replica(0), &quad_replica()).unwrap();
        assert_eq!(report.rows, ["DABBAD", "DabbaD", "DBAABD"]);
        for (dx, replica_left) in [(-PITCH, true), (PITCH, false)] {
            let err = centroid(&with_replica(dx), &quad_replica()).unwrap_err();
            let CheckError::NotCentroid { scope, centroids } = &err else { panic!("{err}") };
            assert!(scope.starts_with("all rows of quad_replica"), "{err}");
            assert_eq!(centroids[2].1 < centroids[0].1, replica_left, "{err}");
        }
    }

    #[test]
    fn replica_without_its_drains_fails() {
        let mut layout = with_replica(0);
        layout.labels.retain(|l| l.text != "PG");
        let err = centroid(&layout, &quad_replica()).unwrap_err();
        assert!(matches!(&err, CheckError::NoMember { net, .. } if net == "INP"), "{err}");
    }

    #[test]
    fn drawn_replica_shares_the_quads_centroid() {
        let cell = crate::cell::build("nq_quad").unwrap();
        let group = cell.matched.iter().find(|g| g.name == "quad_replica").expect("nq_quad checks the quad with its replica");
        let report = centroid(&cell.layout, group).unwrap();
        assert_eq!(report.rows, ["DABBAD", "DabbaD", "DBAABD"]);
    }

    fn crossed() -> MatchedGroup {
        MatchedGroup { sets: Some(vec!["A".into(), "B".into()]), ..group() }
    }

    // Each row of a cross is off centre, so it passes as sets over all rows
    // and fails letter by letter in each row.
    #[test]
    fn cross_passes_only_as_sets() {
        let layout = rows(&["DABD", "DBAD"]);
        let report = centroid(&layout, &crossed()).unwrap();
        assert_eq!(report.centroids[0].1, report.centroids[1].1);
        assert_eq!((report.centroids[0].0.as_str(), report.centroids[1].0.as_str()), ("A", "B"));
        let err = centroid(&layout, &group()).unwrap_err();
        assert!(matches!(&err, CheckError::NotCentroid { scope, .. } if scope.starts_with("row DABD")), "{err}");
    }

    #[test]
    fn cross_with_a_moved_gate_fails_both_ways() {
        for (dx, a_left) in [(-GRID, true), (GRID, false)] {
            let mut layout = Layout::new("nq_test");
            row(&mut layout, "DABD", 0, 0, (1, dx));
            row(&mut layout, "DBAD", 0, -ROW_STEP, (0, 0));
            let err = centroid(&layout, &crossed()).unwrap_err();
            let CheckError::NotCentroid { scope, centroids } = &err else { panic!("{err}") };
            assert!(scope.starts_with("all rows"), "{err}");
            assert_eq!(centroids[0].1 < centroids[1].1, a_left, "{err}");
        }
        let err = centroid(&rows(&["DABD", "DBAD"]), &MatchedGroup { sets: Some(vec!["AB".into(), "C".into()]), ..group() });
        assert!(matches!(&err, Err(CheckError::NoMember { net, .. }) if net == "set C"), "{err:?}");
        let err = centroid(&rows(&["DABD", "DBAD"]), &MatchedGroup { sets: Some(vec!["A".into(), "AB".into()]), ..group() });
        assert!(matches!(&err, Err(CheckError::Unsupported(m)) if m.contains("letter A of quad is in 2 centroid sets")), "{err:?}");
        let err = centroid(&rows(&["DABD", "DABD"]), &crossed()).unwrap_err();
        assert!(matches!(&err, CheckError::NotCentroid { scope, .. } if scope.starts_with("all rows")), "{err}");
    }

    // The via3 array of a MIM unit stands on capm, so the top plate's met4
    // and the bottom plate's met3 are two nets; a via3 off the capm joins them.
    #[test]
    fn via3_on_capm_keeps_the_plates_apart() {
        let mut layout = Layout::new("nq_test");
        let plate = Rect::new(0, 0, 10_000, 10_000);
        let tile = plate.grow(-500);
        let pad = Rect::new(12_000, 4_500, 13_000, 5_500);
        layout.add(MET3, plate);
        layout.add(CAPM, tile);
        layout.add(MET4, tile);
        layout.add(VIA3, Rect::new(4_900, 4_900, 5_100, 5_100));
        layout.add(MET4, Rect::new(tile.x1, 4_500, pad.x1, 5_500));
        layout.add(MET3, pad);
        layout.add(VIA3, Rect::new(12_400, 4_900, 12_600, 5_100));
        layout.label(MET3_LABEL, "VSS", 200, 200);
        layout.label(MET3_LABEL, "A", 12_500, 5_000);
        let names = |layout: &Layout, of: Rect| {
            let mut nets = Nets::trace(layout);
            let index = nets.rects[4].iter().position(|r| *r == of).unwrap();
            nets.names(4, index)
        };
        assert_eq!(names(&layout, plate), ["VSS"]);
        assert_eq!(names(&layout, pad), ["A"]);
        layout.add(VIA3, Rect::new(9_700, 4_900, 9_900, 5_100));
        assert_eq!(names(&layout, plate), ["A", "VSS"]);
    }

    #[test]
    fn unlabelled_gate_fails() {
        let err = centroid(&rows(&["DABXAD"]), &group()).unwrap_err();
        assert!(matches!(err, CheckError::NoLabel { .. }), "{err}");
    }

    #[test]
    fn foreign_gate_net_fails() {
        let err = centroid(&rows(&["DABCAD"]), &group()).unwrap_err();
        assert!(matches!(&err, CheckError::ForeignNet { net, .. } if net == "VDD"), "{err}");
    }

    // LOAD FAILURES

    #[test]
    fn missing_file_fails() {
        let err = load_gds(&temp("absent"), "nq_test").unwrap_err();
        assert!(matches!(err, CheckError::Read(_)), "{err}");
    }

    #[test]
    fn garbled_file_fails() {
        let path = temp("garbled");
        std::fs::write(&path, b"\x00\x06\x00\x02garbage\x13\x37").unwrap();
        let err = load_gds(&path, "nq_test").unwrap_err();
        assert!(matches!(err, CheckError::Gds(_)), "{err}");

        // month 13 in the library's date record
        let source = save(vec![cell(&rows(&["DABBAD"]))], "dated");
        let mut bytes = std::fs::read(&source).unwrap();
        bytes[12..14].copy_from_slice(&13i16.to_be_bytes());
        std::fs::write(&path, &bytes).unwrap();
        let err = load_gds(&path, "nq_test").unwrap_err();
        std::fs::remove_file(&path).unwrap();
        std::fs::remove_file(&source).unwrap();
        assert!(matches!(err, CheckError::Gds(_)), "{err}");
    }

    #[test]
    fn missing_top_fails() {
        let path = save(vec![cell(&rows(&["DABBAD"]))], "top");
        let err = load_gds(&path, "nq_quad").unwrap_err();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(err, CheckError::NoTop("nq_quad".into()));
    }

    #[test]
    fn non_rectangle_fails() {
        let mut top = GdsStruct::new("top");
        top.elems.push(boundary(MET1, &[(0, 0), (200, 0), (200, 100), (100, 100), (100, 200), (0, 200), (0, 0)]));
        let path = save(vec![top], "polygon");
        let err = load_gds(&path, "top").unwrap_err();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(err, CheckError::NotRectangle { cell: "top".into(), layer: MET1 });
    }

    #[test]
    fn path_fails() {
        let mut top = GdsStruct::new("top");
        let path = gds21::GdsPath { layer: 68, datatype: 20, xy: GdsPoint::vec(&[(0, 0), (1000, 0)]), ..Default::default() };
        top.elems.push(path.into());
        let file = save(vec![top], "path");
        let err = load_gds(&file, "top").unwrap_err();
        std::fs::remove_file(&file).unwrap();
        assert!(matches!(&err, CheckError::Unsupported(m) if m.starts_with("path on 68/20")), "{err}");
    }
}
