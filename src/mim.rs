use crate::device::{Device, DeviceError, Kind};
use crate::geom::{Layout, Nm, Rect};
use crate::route::cuts;
use crate::tech::*;
use std::fmt;

pub const DUMMY: char = 'D';

// Unit geometry. Every unit's met4 plate covers its capm tile exactly, so
// the gap between tiles is also the gap between plates.
pub const GAP_MIN: Nm = CAPM_2A_SPACE;
/// Bottom plate past the outer tiles. It holds the via3 rows that tie the
/// dummies' top plates down to it.
pub const MARGIN: Nm = 500;
const TIE_START: Nm = 160; // tie via3 from the capm edge, capm.5 with margin
const TIE_REACH: Nm = 430; // met4 tab from the capm edge

const _: () = {
    assert!(GAP_MIN >= CAPM_2A_SPACE && GAP_MIN >= M4_5B_WIDE_SPACE);
    assert!(CAPM_4_VIA3_ENC >= M4_3_VIA3_ENC && CAPM_1_WIDTH - 2 * CAPM_4_VIA3_ENC >= VIA3_1_SIZE);
    assert!(MARGIN >= CAPM_3_M3_ENC);
    assert!(TIE_START >= CAPM_5_VIA3_SPACE);
    assert!(TIE_REACH - TIE_START - VIA3_1_SIZE >= M4_3_VIA3_ENC && TIE_REACH >= M4_1_WIDTH);
    assert!(MARGIN - TIE_START - VIA3_1_SIZE >= VIA3_5_M3_ENC_DIR);
    assert!(CAPM_1_WIDTH / 2 >= VIA3_1_SIZE + 2 * M4_3_VIA3_ENC && CAPM_1_WIDTH / 2 >= M4_1_WIDTH);
    assert!(MARGIN % GRID == 0 && TIE_START % GRID == 0 && TIE_REACH % GRID == 0);
};

#[derive(Clone, Debug, PartialEq)]
pub enum MimError {
    Device(DeviceError),
    Gap(Nm),
    Pattern(String),
    NotCentroid(Vec<(char, f64, f64)>),
    Rules(Vec<Violation>),
}

/// One broken rule in the drawn geometry, with the shapes that break it.
#[derive(Clone, Debug, PartialEq)]
pub struct Violation {
    pub rule: &'static str,
    pub text: String,
}

fn um(nm: Nm) -> String {
    crate::device::Length::from_nm(nm).text()
}

impl fmt::Display for MimError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MimError::Device(e) => write!(f, "{e}"),
            MimError::Gap(gap) if gap % GRID != 0 => {
                write!(f, "a gap of {} um between MIM units is not a multiple of 5 nm (rule x.1b, manufacturing grid)", um(*gap))
            }
            MimError::Gap(gap) => {
                write!(f, "a gap of {} um between MIM units is below {} um (rule capm.2a)", um(*gap), um(CAPM_2A_SPACE))
            }
            MimError::Pattern(message) => write!(f, "{message}"),
            MimError::NotCentroid(centroids) => {
                write!(f, "MIM array centroids differ:")?;
                for (symbol, x, y) in centroids {
                    write!(f, " {symbol} at ({x:.1}, {y:.1})")?;
                }
                write!(f, " nm")
            }
            MimError::Rules(list) => {
                write!(f, "MIM array breaks")?;
                for v in list {
                    write!(f, "\n  {}: {}", v.rule, v.text)?;
                }
                Ok(())
            }
        }
    }
}

/// One unit of the grid: its letter (D for a dummy), its row (top first)
/// and column, and its capm tile, which its met4 plate covers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Unit {
    pub letter: char,
    pub row: usize,
    pub column: usize,
    pub tile: Rect,
}

pub struct MimArray {
    pub layout: Layout,
    /// One unit, W = L = side.
    pub device: Device,
    /// The met3 bottom plate, lower left corner at 0, 0.
    pub bottom: Rect,
    pub pitch: Nm,
    /// Rows top first, with the ring's dummies.
    pub rows: Vec<String>,
    pub units: Vec<Unit>,
}

impl MimArray {
    /// Tiles of one letter, top row first and left to right.
    pub fn tiles(&self, letter: char) -> Vec<Rect> {
        self.units.iter().filter(|u| u.letter == letter).map(|u| u.tile).collect()
    }

    /// Every capacitor's letter with its tiles, in the order of first
    /// appearance; dummies are left out.
    pub fn letters(&self) -> Vec<(char, Vec<Rect>)> {
        let mut seen: Vec<char> = Vec::new();
        for u in &self.units {
            if u.letter != DUMMY && !seen.contains(&u.letter) {
                seen.push(u.letter);
            }
        }
        seen.into_iter().map(|c| (c, self.tiles(c))).collect()
    }
}

// PATTERN

/// Rows of the pattern, top first, with a ring of dummies around them when
/// `ring` is set.
pub fn grid(pattern: &str, ring: bool) -> Result<Vec<Vec<char>>, MimError> {
    let fail = |message: String| Err(MimError::Pattern(format!("MIM pattern '{pattern}': {message}")));
    let rows: Vec<Vec<char>> = pattern.split('/').map(|r| r.chars().collect()).collect();
    let width = rows[0].len();
    if rows.iter().any(|r| r.is_empty()) {
        return fail("a row is empty".into());
    }
    if rows.iter().any(|r| r.len() != width) {
        return fail("rows differ in length".into());
    }
    if let Some(c) = rows.iter().flatten().find(|&&c| c == DUMMY || !c.is_ascii_uppercase()) {
        return fail(format!("'{c}' is no capacitor; letters are A to Z without D, and dummies come from the ring"));
    }
    if !ring {
        return Ok(rows);
    }
    let edge = vec![DUMMY; width + 2];
    let mut out = vec![edge.clone()];
    for row in rows {
        let mut inner = vec![DUMMY];
        inner.extend(row);
        inner.push(DUMMY);
        out.push(inner);
    }
    out.push(edge);
    Ok(out)
}

/// A pattern written with its ring of dummies, as a cell description gives
/// it, split into the capacitors' rows and whether the ring is there. D may
/// stand on the border only, and then on all of it.
pub fn unring(pattern: &str) -> Result<(String, bool), MimError> {
    if !pattern.contains(DUMMY) {
        grid(pattern, false)?;
        return Ok((pattern.to_string(), false));
    }
    let fail = || Err(MimError::Pattern(format!("MIM pattern '{pattern}': dummies must form exactly one ring around the capacitors")));
    let rows: Vec<Vec<char>> = pattern.split('/').map(|r| r.chars().collect()).collect();
    let (n, width) = (rows.len(), rows[0].len());
    if n < 3 || width < 3 || rows.iter().any(|r| r.len() != width) {
        return fail();
    }
    let on_ring = |r: usize, c: usize| r == 0 || r == n - 1 || c == 0 || c == width - 1;
    for (r, row) in rows.iter().enumerate() {
        for (c, &ch) in row.iter().enumerate() {
            if on_ring(r, c) != (ch == DUMMY) {
                return fail();
            }
        }
    }
    let inner: Vec<String> = rows[1..n - 1].iter().map(|r| r[1..width - 1].iter().collect()).collect();
    let inner = inner.join("/");
    grid(&inner, false)?;
    Ok((inner, true))
}

/// A description's pattern, ring written out: the capacitors' rows, whether
/// the ring is there, and the letters' centroids on the grid of units.
pub fn plan(pattern: &str) -> Result<(String, bool), MimError> {
    let (inner, ring) = unring(pattern)?;
    let rows = grid(&inner, false)?;
    let mut letters: Vec<(char, Vec<Rect>)> = Vec::new();
    for (r, row) in rows.iter().enumerate() {
        for (c, &symbol) in row.iter().enumerate() {
            let unit = Rect::new(c as Nm, r as Nm, c as Nm + 1, r as Nm + 1);
            match letters.iter_mut().find(|(s, _)| *s == symbol) {
                Some((_, units)) => units.push(unit),
                None => letters.push((symbol, vec![unit])),
            }
        }
    }
    match centroid(&letters) {
        Err(MimError::NotCentroid(centroids)) => {
            let at: Vec<String> = centroids.iter().map(|(s, x, y)| format!("{s} at column {x:.2}, row {y:.2}")).collect();
            Err(MimError::Pattern(format!("MIM pattern '{pattern}': centroids differ on the grid of units, {}", at.join(", "))))
        }
        Err(e) => Err(e),
        Ok(_) => Ok((inner, ring)),
    }
}

// ARRAY

/// Units of side `side` (um, as in a group's W) in `pattern`, `gap` apart,
/// on one met3 bottom plate, with a dummy ring when `ring` is set. Each unit
/// has a capm tile, a via3 array and a met4 plate for its top. A dummy's
/// plate is tied down to the bottom plate through via3 in the margin.
pub fn mim_array(side: &str, pattern: &str, ring: bool, gap: Nm) -> Result<MimArray, MimError> {
    let device = Device::new(Kind::CapMim, side, side, 1, 1).map_err(MimError::Device)?;
    if gap < GAP_MIN || gap % GRID != 0 {
        return Err(MimError::Gap(gap));
    }
    let rows = grid(pattern, ring)?;
    let w = device.w;
    let pitch = w + gap;
    let (nrows, ncols) = (rows.len(), rows[0].len());
    let mut layout = Layout::new("mim_array");
    let bottom = Rect::new(0, 0, 2 * MARGIN + ncols as Nm * pitch - gap, 2 * MARGIN + nrows as Nm * pitch - gap);
    layout.add(MET3, bottom);

    // UNITS
    let mut units = Vec::new();
    for (r, row) in rows.iter().enumerate() {
        for (c, &letter) in row.iter().enumerate() {
            let x0 = MARGIN + c as Nm * pitch;
            let y0 = MARGIN + (nrows - 1 - r) as Nm * pitch;
            let tile = Rect::new(x0, y0, x0 + w, y0 + w);
            layout.add(CAPM, tile);
            layout.add(MET4, tile);
            cuts(&mut layout, VIA3, tile.grow(-CAPM_4_VIA3_ENC), VIA3_1_SIZE, VIA3_2_SPACE).expect("capm.1 leaves room for a via3");
            units.push(Unit { letter, row: r, column: c, tile });
        }
    }

    // DUMMY TIES
    // Each dummy on the ring reaches out over the margin, on the top or
    // bottom side in the outer rows and sideways otherwise, so the channels
    // between tiles stay free for the letters' met4.
    for unit in units.iter().filter(|u| u.letter == DUMMY) {
        let t = unit.tile;
        let (mid_x, mid_y) = (snap((t.x0 + t.x1) / 2), snap((t.y0 + t.y1) / 2));
        let half = snap(w / 4);
        let e = M4_3_VIA3_ENC;
        let (tab, vias) = if unit.row == 0 {
            let y = t.y1 + TIE_START;
            (Rect::new(mid_x - half, t.y1, mid_x + half, t.y1 + TIE_REACH), Rect::new(mid_x - half + e, y, mid_x + half - e, y + VIA3_1_SIZE))
        } else if unit.row == nrows - 1 {
            let y = t.y0 - TIE_START;
            (Rect::new(mid_x - half, t.y0 - TIE_REACH, mid_x + half, t.y0), Rect::new(mid_x - half + e, y - VIA3_1_SIZE, mid_x + half - e, y))
        } else if unit.column == 0 {
            let x = t.x0 - TIE_START;
            (Rect::new(t.x0 - TIE_REACH, mid_y - half, t.x0, mid_y + half), Rect::new(x - VIA3_1_SIZE, mid_y - half + e, x, mid_y + half - e))
        } else if unit.column == ncols - 1 {
            let x = t.x1 + TIE_START;
            (Rect::new(t.x1, mid_y - half, t.x1 + TIE_REACH, mid_y + half), Rect::new(x, mid_y - half + e, x + VIA3_1_SIZE, mid_y + half - e))
        } else {
            unreachable!("dummies come from the ring only")
        };
        layout.add(MET4, tab);
        cuts(&mut layout, VIA3, vias, VIA3_1_SIZE, VIA3_2_SPACE).expect("a quarter of capm.1 each side of the middle holds a via3");
    }

    let array = MimArray { layout, device, bottom, pitch, rows: rows.iter().map(|r| r.iter().collect()).collect(), units };
    centroid(&array.letters())?;
    let broken = rules(&array.layout);
    if !broken.is_empty() {
        return Err(MimError::Rules(broken));
    }
    Ok(array)
}

// CENTROID

/// Centroids of the letters' tiles, which must all be equal, exactly in nm.
pub fn centroid(letters: &[(char, Vec<Rect>)]) -> Result<Vec<(char, f64, f64)>, MimError> {
    if letters.is_empty() {
        return Err(MimError::Pattern("a MIM array needs a capacitor".into()));
    }
    let mut sums = Vec::new();
    for (symbol, tiles) in letters {
        if tiles.is_empty() {
            return Err(MimError::Pattern(format!("letter '{symbol}' has no unit")));
        }
        let (mut x, mut y) = (0i128, 0i128);
        for t in tiles {
            let (x2, y2) = t.center2();
            x += x2 as i128;
            y += y2 as i128;
        }
        sums.push((*symbol, x, y, tiles.len() as i128));
    }
    let centroids: Vec<(char, f64, f64)> =
        sums.iter().map(|&(s, x, y, n)| (s, x as f64 / (2 * n) as f64, y as f64 / (2 * n) as f64)).collect();
    let (_, x0, y0, n0) = sums[0];
    if sums.iter().all(|&(_, x, y, n)| x * n0 == x0 * n && y * n0 == y0 * n) {
        Ok(centroids)
    } else {
        Err(MimError::NotCentroid(centroids))
    }
}

// RULES

fn show(r: &Rect) -> String {
    format!("({}, {})-({}, {})", r.x0, r.y0, r.x1, r.y1)
}

/// Squared distance between two rectangles, zero where they touch or overlap.
fn distance2(a: &Rect, b: &Rect) -> i128 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as i128;
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as i128;
    dx * dx + dy * dy
}

/// Least margin of `inner` inside `outer`, negative when it sticks out.
fn enclosure(outer: &Rect, inner: &Rect) -> Nm {
    (inner.x0 - outer.x0).min(inner.y0 - outer.y0).min(outer.x1 - inner.x1).min(outer.y1 - inner.y1)
}

/// The best enclosure of `inner` by any of `outers`.
fn best_enclosure(outers: &[Rect], inner: &Rect) -> Option<Nm> {
    outers.iter().map(|o| enclosure(o, inner)).max()
}

/// Pairs closer than `limit` gives for them, Euclidean, found by a sweep
/// along x. Pairs that touch are skipped when `touching_ok`.
fn close_pairs(rects: &[Rect], touching_ok: bool, most: Nm, limit: impl Fn(&Rect, &Rect) -> Nm) -> Vec<(Rect, Rect, f64)> {
    let mut sorted = rects.to_vec();
    sorted.sort_by_key(|r| (r.x0, r.y0));
    let mut found = Vec::new();
    for (i, a) in sorted.iter().enumerate() {
        for b in &sorted[i + 1..] {
            if b.x0 - a.x1 >= most {
                break;
            }
            let d2 = distance2(a, b);
            if d2 == 0 && touching_ok {
                continue;
            }
            let l = limit(a, b) as i128;
            if d2 < l * l {
                found.push((*a, *b, (d2 as f64).sqrt()));
            }
        }
    }
    found
}

/// Own check of the rules that the array uses, on its drawn shapes. Each
/// shape is taken as drawn, so two touching rectangles of one layer are
/// not merged except where met4 tabs meet their plates.
pub fn rules(layout: &Layout) -> Vec<Violation> {
    let mut out = Vec::new();
    let mut add = |rule: &'static str, text: String| out.push(Violation { rule, text });
    let capm: Vec<Rect> = layout.on(CAPM).copied().collect();
    let via3: Vec<Rect> = layout.on(VIA3).copied().collect();
    let met3: Vec<Rect> = layout.on(MET3).copied().collect();
    let met4: Vec<Rect> = layout.on(MET4).copied().collect();

    // GRID
    for (name, rects) in [("capm", &capm), ("via3", &via3), ("met3", &met3), ("met4", &met4)] {
        for r in rects.iter().filter(|r| [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % GRID != 0)) {
            add("x.1b", format!("{name} at {} is off the 5 nm grid", show(r)));
        }
    }

    // CAPM
    for c in &capm {
        if c.width().min(c.height()) < CAPM_1_WIDTH {
            add("capm.1", format!("capm at {} is {} nm wide, below {CAPM_1_WIDTH} nm", show(c), c.width().min(c.height())));
        }
        match best_enclosure(&met3, c) {
            Some(e) if e >= CAPM_3_M3_ENC => {}
            e => add("capm.3", format!("capm at {} is enclosed by met3 by {} nm, below {CAPM_3_M3_ENC} nm", show(c), e.map_or("no".into(), |e| e.to_string()))),
        }
        for m in met3.iter().filter(|m| enclosure(m, c) < 0) {
            let d = (distance2(m, c) as f64).sqrt();
            if d < CAPM_11_M3_SPACE as f64 {
                add("capm.11", format!("met3 at {} is {d:.0} nm from capm at {}, below {CAPM_11_M3_SPACE} nm", show(m), show(c)));
            }
        }
    }
    for (a, b, d) in close_pairs(&capm, false, CAPM_2A_SPACE, |_, _| CAPM_2A_SPACE) {
        add("capm.2a", format!("capm at {} is {d:.0} nm from capm at {}, below {CAPM_2A_SPACE} nm", show(&a), show(&b)));
    }

    // VIA3
    for v in &via3 {
        if v.width() != VIA3_1_SIZE || v.height() != VIA3_1_SIZE {
            add("via3.1", format!("via3 at {} is {} by {} nm, not {VIA3_1_SIZE} nm square", show(v), v.width(), v.height()));
        }
        let over = capm.iter().find(|c| c.overlaps(v));
        match over {
            Some(c) if enclosure(c, v) < CAPM_4_VIA3_ENC => {
                add("capm.4", format!("via3 at {} is enclosed by capm by {} nm, below {CAPM_4_VIA3_ENC} nm", show(v), enclosure(c, v)));
            }
            Some(_) => {}
            None => {
                for c in &capm {
                    let d = (distance2(c, v) as f64).sqrt();
                    if d < CAPM_5_VIA3_SPACE as f64 {
                        add("capm.5", format!("via3 at {} is {d:.0} nm from capm at {}, below {CAPM_5_VIA3_SPACE} nm", show(v), show(c)));
                    }
                }
            }
        }
        match best_enclosure(&met3, v) {
            Some(e) if e >= VIA3_5_M3_ENC_DIR => {}
            e => add("via3.5", format!("via3 at {} is enclosed by met3 by {} nm, below {VIA3_5_M3_ENC_DIR} nm", show(v), e.map_or("no".into(), |e| e.to_string()))),
        }
        match best_enclosure(&met4, v) {
            Some(e) if e >= M4_3_VIA3_ENC => {}
            e => add("m4.3", format!("via3 at {} is enclosed by met4 by {} nm, below {M4_3_VIA3_ENC} nm", show(v), e.map_or("no".into(), |e| e.to_string()))),
        }
    }
    for (a, b, d) in close_pairs(&via3, false, VIA3_2_SPACE, |_, _| VIA3_2_SPACE) {
        add("via3.2", format!("via3 at {} is {d:.0} nm from via3 at {}, below {VIA3_2_SPACE} nm", show(&a), show(&b)));
    }

    // MET4
    let wide = |r: &Rect| r.width().min(r.height()) > M4_WIDE;
    for m in &met4 {
        if m.width().min(m.height()) < M4_1_WIDTH {
            add("m4.1", format!("met4 at {} is {} nm wide, below {M4_1_WIDTH} nm", show(m), m.width().min(m.height())));
        }
        let alone = !met4.iter().any(|o| o != m && o.touches(m));
        if alone && m.area() < M4_4A_AREA {
            add("m4.4a", format!("met4 at {} has {} nm^2, below {M4_4A_AREA} nm^2", show(m), m.area()));
        }
    }
    for (a, b, d) in close_pairs(&met4, true, M4_5B_WIDE_SPACE, |a, b| if wide(a) || wide(b) { M4_5B_WIDE_SPACE } else { M4_2_SPACE }) {
        let (rule, limit) = if wide(&a) || wide(&b) { ("m4.5b", M4_5B_WIDE_SPACE) } else { ("m4.2", M4_2_SPACE) };
        add(rule, format!("met4 at {} is {d:.0} nm from met4 at {}, below {limit} nm", show(&a), show(&b)));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Layer;

    fn array(side: &str, pattern: &str, ring: bool, gap: Nm) -> MimArray {
        mim_array(side, pattern, ring, gap).unwrap_or_else(|e| panic!("{e}"))
    }

    fn broken(layout: &Layout) -> Vec<&'static str> {
        rules(layout).iter().map(|v| v.rule).collect()
    }

    /// The layout with the first shape on `layer` that `pick` accepts replaced.
    fn edit(layout: &Layout, layer: Layer, pick: impl Fn(&Rect) -> bool, to: impl Fn(Rect) -> Rect) -> Layout {
        let mut out = layout.clone();
        let shape = out.shapes.iter_mut().find(|s| s.layer == layer && pick(&s.rect)).expect("a shape to edit");
        shape.rect = to(shape.rect);
        out
    }

    fn added(layout: &Layout, layer: Layer, rect: Rect) -> Layout {
        let mut out = layout.clone();
        out.add(layer, rect);
        out
    }

    /// Asserts that the layout is clean at the rule and breaks `rule` one step past it.
    fn just_past(at: &Layout, past: &Layout, rule: &str) {
        assert_eq!(broken(at), Vec::<&str>::new(), "at the {rule} limit");
        let found = broken(past);
        assert!(found.contains(&rule), "one step past {rule}: {found:?}");
    }

    // SIZES

    #[test]
    fn unit_below_the_smallest_side_refused() {
        let e = mim_array("0.995", "PN/NP", true, GAP_MIN).err().unwrap();
        assert!(matches!(e, MimError::Device(DeviceError::NarrowMim { .. })));
        let message = e.to_string();
        assert!(message.contains("capm.1") && message.contains("0.995"), "{message}");
        let smallest = array("1", "PN/NP", true, GAP_MIN);
        assert!(smallest.units.iter().all(|u| u.tile.width() == 1000 && u.tile.height() == 1000));
        assert_eq!(smallest.device.spice_params(), "W=1 L=1");
    }

    #[test]
    fn off_grid_side_and_gap_refused() {
        let message = mim_array("7.4025", "PN/NP", false, 1200).err().unwrap().to_string();
        assert!(message.contains("x.1b") && message.contains("7.4025"), "{message}");
        let message = mim_array("7.4", "PN/NP", false, 1202).err().unwrap().to_string();
        assert!(message.contains("x.1b") && message.contains("1.202"), "{message}");
        assert_eq!(mim_array("7.405", "PN/NP", false, 1205).unwrap().device.w, 7405);
    }

    #[test]
    fn gap_below_capm_2a_refused() {
        let e = mim_array("7.4", "PN/NP", true, GAP_MIN - GRID).err().unwrap();
        assert_eq!(e, MimError::Gap(835));
        let message = e.to_string();
        assert!(message.contains("capm.2a") && message.contains("0.835"), "{message}");
        let tight = array("7.4", "PN/NP", true, GAP_MIN);
        assert_eq!(tight.pitch, 7400 + 840);
    }

    #[test]
    fn drawn_arrays_keep_every_rule() {
        for (side, pattern, ring, gap) in
            [("1", "PN/NP", true, 840), ("7.4", "PNNP/NPPN", true, 1200), ("9", "PN/NP", true, 1200), ("12", "A", false, 840), ("2.005", "ABBA", true, 1005)]
        {
            let a = array(side, pattern, ring, gap);
            assert_eq!(rules(&a.layout), vec![], "{side} {pattern}");
            let plate = a.bottom;
            assert_eq!((plate.x0, plate.y0), (0, 0));
            let columns = a.rows[0].len() as Nm;
            assert_eq!(plate.width(), 2 * MARGIN + columns * a.pitch - gap);
        }
    }

    // RULES, EACH AT ITS LIMIT AND ONE GRID STEP PAST

    fn first_tile(a: &MimArray) -> Rect {
        a.units[0].tile
    }

    #[test]
    fn capm_1_width() {
        let a = array("1", "PN/NP", true, GAP_MIN);
        let t = first_tile(&a);
        let past = edit(&a.layout, CAPM, |r| *r == t, |r| Rect::new(r.x0, r.y0, r.x1 - GRID, r.y1));
        just_past(&a.layout, &past, "capm.1");
    }

    #[test]
    fn capm_2a_spacing() {
        let a = array("7.4", "PN/NP", false, GAP_MIN);
        let t = first_tile(&a);
        let past = edit(&a.layout, CAPM, |r| *r == t, |r| r.shift(GRID, 0));
        just_past(&a.layout, &past, "capm.2a");
    }

    #[test]
    fn capm_3_bottom_plate_enclosure() {
        let a = array("7.4", "A", false, GAP_MIN);
        let plate = a.bottom;
        let by = MARGIN - CAPM_3_M3_ENC;
        let at = edit(&a.layout, MET3, |r| *r == plate, |r| Rect::new(r.x0 + by, r.y0, r.x1, r.y1));
        let past = edit(&a.layout, MET3, |r| *r == plate, |r| Rect::new(r.x0 + by + GRID, r.y0, r.x1, r.y1));
        just_past(&at, &past, "capm.3");
    }

    #[test]
    fn capm_4_via3_enclosure() {
        let a = array("7.4", "A", false, GAP_MIN);
        let t = first_tile(&a);
        let left = a.layout.on(VIA3).filter(|v| t.overlaps(v)).map(|v| v.x0).min().unwrap();
        let spare = left - t.x0 - CAPM_4_VIA3_ENC;
        assert!(spare >= 0);
        let at = edit(&a.layout, VIA3, |v| v.x0 == left, |v| v.shift(-spare, 0));
        let past = edit(&a.layout, VIA3, |v| v.x0 == left, |v| v.shift(-spare - GRID, 0));
        just_past(&at, &past, "capm.4");
    }

    /// A top-row dummy's tie via3 and its tab: the via's and tab's rectangles.
    fn tie(a: &MimArray) -> (Rect, Rect) {
        let t = first_tile(a);
        assert_eq!(a.units[0].letter, DUMMY);
        let via = *a.layout.on(VIA3).find(|v| v.y0 == t.y1 + TIE_START).unwrap();
        let tab = *a.layout.on(MET4).find(|m| m.y0 == t.y1 && m.x0 > t.x0 && m.x1 < t.x1).unwrap();
        (via, tab)
    }

    #[test]
    fn capm_5_tie_via_spacing() {
        let a = array("7.4", "PN/NP", true, 1200);
        let (via, _) = tie(&a);
        let step = TIE_START - CAPM_5_VIA3_SPACE;
        let at = edit(&a.layout, VIA3, |v| *v == via, |v| v.shift(0, -step));
        let past = edit(&a.layout, VIA3, |v| *v == via, |v| v.shift(0, -step - GRID));
        just_past(&at, &past, "capm.5");
    }

    #[test]
    fn capm_11_unrelated_met3() {
        let a = array("7.4", "A", false, GAP_MIN);
        let t = first_tile(&a);
        let strip = |d: Nm| added(&a.layout, MET3, Rect::new(t.x1 + d, t.y0, t.x1 + d + 300, t.y1));
        just_past(&strip(CAPM_11_M3_SPACE), &strip(CAPM_11_M3_SPACE - GRID), "capm.11");
    }

    #[test]
    fn via3_1_size() {
        let a = array("7.4", "A", false, GAP_MIN);
        let t = first_tile(&a);
        let corner = *a.layout.on(VIA3).filter(|v| t.overlaps(v)).min_by_key(|v| (v.x0, v.y0)).unwrap();
        let wide = edit(&a.layout, VIA3, |v| *v == corner, |v| Rect::new(v.x0 - GRID, v.y0, v.x1, v.y1));
        let narrow = edit(&a.layout, VIA3, |v| *v == corner, |v| Rect::new(v.x0 + GRID, v.y0, v.x1, v.y1));
        just_past(&a.layout, &wide, "via3.1");
        just_past(&a.layout, &narrow, "via3.1");
    }

    #[test]
    fn via3_2_spacing() {
        let a = array("7.4", "A", false, GAP_MIN);
        let t = first_tile(&a);
        let corner = *a.layout.on(VIA3).filter(|v| t.overlaps(v)).min_by_key(|v| (v.x0, v.y0)).unwrap();
        assert!(a.layout.on(VIA3).any(|v| v.x0 == corner.x1 + VIA3_2_SPACE && v.y0 == corner.y0), "the array is at the rule");
        let past = edit(&a.layout, VIA3, |v| *v == corner, |v| v.shift(GRID, 0));
        just_past(&a.layout, &past, "via3.2");
    }

    #[test]
    fn via3_5_tie_via_in_met3() {
        let a = array("7.4", "PN/NP", true, 1200);
        let (via, _) = tie(&a);
        let plate = a.bottom;
        let spare = plate.y1 - via.y1 - VIA3_5_M3_ENC_DIR;
        let at = edit(&a.layout, MET3, |r| *r == plate, |r| Rect::new(r.x0, r.y0, r.x1, r.y1 - spare));
        let past = edit(&a.layout, MET3, |r| *r == plate, |r| Rect::new(r.x0, r.y0, r.x1, r.y1 - spare - GRID));
        just_past(&at, &past, "via3.5");
    }

    #[test]
    fn m4_3_tie_via_in_its_tab() {
        let a = array("7.4", "PN/NP", true, 1200);
        let (via, tab) = tie(&a);
        let spare = tab.y1 - via.y1 - M4_3_VIA3_ENC;
        let at = edit(&a.layout, MET4, |r| *r == tab, |r| Rect::new(r.x0, r.y0, r.x1, r.y1 - spare));
        let past = edit(&a.layout, MET4, |r| *r == tab, |r| Rect::new(r.x0, r.y0, r.x1, r.y1 - spare - GRID));
        just_past(&at, &past, "m4.3");
    }

    /// An isolated met4 rectangle far from the array.
    fn far_met4(a: &MimArray, w: Nm, h: Nm) -> Layout {
        let x = a.bottom.x1 + 5000;
        added(&a.layout, MET4, Rect::new(x, 0, x + w, h))
    }

    #[test]
    fn m4_1_width_and_m4_4a_area() {
        let a = array("7.4", "A", false, GAP_MIN);
        just_past(&far_met4(&a, M4_1_WIDTH, 1000), &far_met4(&a, M4_1_WIDTH - GRID, 1000), "m4.1");
        just_past(&far_met4(&a, 400, 600), &far_met4(&a, 400, 600 - GRID), "m4.4a");
    }

    #[test]
    fn m4_2_and_m4_5b_spacing() {
        let a = array("7.4", "A", false, GAP_MIN);
        let x = a.bottom.x1 + 5000;
        let narrow = |gap: Nm| {
            let one = added(&a.layout, MET4, Rect::new(x, 0, x + 300, 1000));
            added(&one, MET4, Rect::new(x + 300 + gap, 0, x + 600 + gap, 1000))
        };
        just_past(&narrow(M4_2_SPACE), &narrow(M4_2_SPACE - GRID), "m4.2");
        let t = first_tile(&a);
        let beside = |gap: Nm| added(&a.layout, MET4, Rect::new(t.x1 + gap, t.y0, t.x1 + gap + 300, t.y0 + 1000));
        just_past(&beside(M4_5B_WIDE_SPACE), &beside(M4_5B_WIDE_SPACE - GRID), "m4.5b");
    }

    #[test]
    fn off_grid_shape_found() {
        let a = array("7.4", "A", false, GAP_MIN);
        let t = first_tile(&a);
        let past = edit(&a.layout, MET4, |r| *r == t, |r| Rect::new(r.x0, r.y0, r.x1 + 1, r.y1));
        just_past(&a.layout, &past, "x.1b");
    }

    // DUMMIES

    #[test]
    fn dummies_are_tied_down_and_letters_are_not() {
        let a = array("7.4", "PNNP/NPPN", true, 1200);
        assert_eq!(a.rows, ["DDDDDD", "DPNNPD", "DNPPND", "DDDDDD"]);
        assert_eq!(a.units.iter().filter(|u| u.letter == DUMMY).count(), 16);
        let ties: Vec<&Rect> = a.layout.on(VIA3).filter(|v| !a.layout.on(CAPM).any(|c| c.overlaps(v))).collect();
        for unit in &a.units {
            let tabs: Vec<&Rect> = a.layout.on(MET4).filter(|m| **m != unit.tile && m.touches(&unit.tile)).collect();
            let tied = tabs.iter().any(|tab| ties.iter().any(|v| enclosure(tab, v) >= M4_3_VIA3_ENC && enclosure(&a.bottom, v) >= 0));
            assert_eq!(tied, unit.letter == DUMMY, "unit {} at row {} column {}", unit.letter, unit.row, unit.column);
        }
    }

    // PATTERNS

    #[test]
    fn centroids_equal_for_cross_and_interleaved_patterns() {
        for (pattern, ring) in [("PN/NP", true), ("PN/NP", false), ("PNNP/NPPN", true), ("NP/PN", true)] {
            let a = array("7.4", pattern, ring, 1200);
            let centroids = centroid(&a.letters()).unwrap();
            assert_eq!(centroids.len(), 2);
            let (cx, cy) = (a.bottom.x1 as f64 / 2.0, a.bottom.y1 as f64 / 2.0);
            for (symbol, x, y) in centroids {
                assert_eq!((x, y), (cx, cy), "{pattern}: {symbol}");
            }
        }
    }

    fn moved(letters: &[(char, Vec<Rect>)], which: char, dx: Nm, dy: Nm) -> Vec<(char, Vec<Rect>)> {
        let mut out = letters.to_vec();
        let (_, tiles) = out.iter_mut().find(|(c, _)| *c == which).unwrap();
        tiles[0] = tiles[0].shift(dx, dy);
        out
    }

    #[test]
    fn one_unit_moved_refused_in_both_orders() {
        for pattern in ["PN/NP", "PNNP/NPPN"] {
            let letters = array("7.4", pattern, true, 1200).letters();
            for which in ['P', 'N'] {
                for (dx, dy) in [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)] {
                    let e = centroid(&moved(&letters, which, dx, dy)).err();
                    assert!(matches!(e, Some(MimError::NotCentroid(_))), "{pattern}: {which} moved by {dx}, {dy}");
                }
            }
        }
    }

    #[test]
    fn pattern_off_centre_refused() {
        // One P and one N of the lower row exchanged, with P left of N and
        // then N left of P.
        for pattern in ["PNNP/PNPN", "PNNP/NPNP", "PN/PN", "NP/NP"] {
            let e = mim_array("7.4", pattern, true, 1200).err().unwrap();
            assert!(matches!(e, MimError::NotCentroid(_)), "{pattern}: {e}");
            assert!(e.to_string().contains("centroids differ"), "{e}");
        }
    }

    #[test]
    fn garbled_patterns_refused() {
        for pattern in ["", "PN/N", "pn/np", "PD/DP", "P N/N P", "PN//NP", "PN/NP/"] {
            let e = mim_array("7.4", pattern, true, 1200).err();
            assert!(matches!(e, Some(MimError::Pattern(_))), "{pattern}: {e:?}");
        }
        assert!(matches!(centroid(&[]), Err(MimError::Pattern(_))));
        assert!(matches!(centroid(&[('P', vec![])]), Err(MimError::Pattern(_))));
    }

    #[test]
    fn description_pattern_centroid_on_the_unit_grid() {
        assert_eq!(plan("DDDD/DPND/DNPD/DDDD"), Ok(("PN/NP".to_string(), true)));
        assert_eq!(plan("PNNP/NPPN"), Ok(("PNNP/NPPN".to_string(), false)));
        for moved in ["DDDD/DPND/DPND/DDDD", "PNNP/PNPN", "PNNP/NPNP"] {
            let e = plan(moved).err().unwrap().to_string();
            assert!(e.contains("centroids differ") && e.contains(moved), "{moved}: {e}");
        }
    }

    #[test]
    fn ring_written_out_in_a_pattern() {
        assert_eq!(unring("DDDD/DPND/DNPD/DDDD"), Ok(("PN/NP".to_string(), true)));
        assert_eq!(unring("PN/NP"), Ok(("PN/NP".to_string(), false)));
        assert_eq!(grid("PN/NP", true).unwrap().iter().map(|r| r.iter().collect::<String>()).collect::<Vec<_>>().join("/"), "DDDD/DPND/DNPD/DDDD");
        for bad in ["DDDD/DPND/DNPD", "DDDD/DPDD/DNPD/DDDD", "DDD/DPD/DD", "DDDD/PPND/DNPD/DDDD", "DD/DD", "PD/DP", "DDDD/DpND/DNPD/DDDD"] {
            assert!(matches!(unring(bad), Err(MimError::Pattern(_))), "{bad}");
        }
    }
}
