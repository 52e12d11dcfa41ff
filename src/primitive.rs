use crate::geom::{Layout, Nm, Rect};
use crate::route::{self, cuts};
use crate::tech::*;

// Row geometry. A source or drain column holds a 0.32 um met1 strip that
// takes a via1 with its enclosure, hence the column width.
pub const SD: Nm = 620;
pub const PC_GAP: Nm = 250; // poly contact to diffusion, licon.14 and licon.9
pub const HEAD: Nm = PC_GAP + LICON_1_SIZE + LICON_8A_POLY_ENC_DIR;
pub const ENDCAP: Nm = 200; // poly.8 with margin
const CUT_MARGIN: Nm = 100;
const LI_STRIP: Nm = 290;
const M1_STRIP: Nm = 320;

const _: () = {
    assert!(SD >= LICON_1_SIZE + 2 * LICON_11_GATE_SPACE && SD >= POLY_7_DIFF_PAST_GATE);
    assert!(PC_GAP >= LICON_14_PC_DIFF && PC_GAP >= LICON_9_PC_PDIFF);
    assert!(ENDCAP >= POLY_8_ENDCAP);
    assert!(CUT_MARGIN >= LICON_5A_DIFF_ENC && CUT_MARGIN >= LICON_8_POLY_ENC);
    assert!(LI_STRIP >= LI_1_WIDTH && M1_STRIP >= VIA_1A_SIZE + 2 * VIA_5A_M1_ENC_DIR);
    assert!(M1_STRIP >= CT_1_SIZE + 2 * M1_4_MCON_ENC);
};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

/// One gate finger: where its poly is contacted, and the column that a
/// dummy's gate is tied to through li.
#[derive(Clone, Copy, Debug)]
pub struct Gate {
    pub side: Side,
    pub tie: Option<usize>,
}

pub struct Row {
    pub layout: Layout,
    pub diff: Rect,
    pub columns: Vec<Nm>,
    pub heads: Vec<Option<Rect>>,
}

/// Fingers of width `w` and length `l` on one diffusion strip, with a contact
/// column between every two gates. The strip's lower left corner is at 0, 0.
/// Implants, wells and the thick-oxide marker are drawn by the caller.
pub fn mos_row(w: Nm, l: Nm, gates: &[Gate]) -> Row {
    let mut layout = Layout::new("row");
    let n = gates.len() as Nm;
    let diff = Rect::new(0, 0, (n + 1) * SD + n * l, w);
    layout.add(DIFF, diff);

    // SOURCE AND DRAIN COLUMNS
    let columns: Vec<Nm> = (0..=n).map(|j| j * (l + SD) + SD / 2).collect();
    let mut strips = Vec::new();
    for &cx in &columns {
        let area = Rect::new(cx - LICON_1_SIZE / 2, CUT_MARGIN, cx + LICON_1_SIZE / 2, w - CUT_MARGIN);
        let contacts = cuts(&mut layout, LICON, area, LICON_1_SIZE, LICON_2_SPACE).expect("finger too narrow for a contact");
        let li = Rect::new(cx - LI_STRIP / 2, contacts.y0 - LI_5_LICON_ENC, cx + LI_STRIP / 2, contacts.y1 + LI_5_LICON_ENC);
        let area = Rect::new(cx - CT_1_SIZE / 2, li.y0, cx + CT_1_SIZE / 2, li.y1);
        let mcons = cuts(&mut layout, MCON, area, CT_1_SIZE, CT_2_SPACE).expect("finger too narrow for an mcon");
        let m1 = Rect::new(cx - M1_STRIP / 2, mcons.y0 - M1_5_MCON_ENC_DIR, cx + M1_STRIP / 2, mcons.y1 + M1_5_MCON_ENC_DIR);
        layout.add(MET1, m1);
        strips.push(li);
    }

    // GATES
    let mut heads = Vec::new();
    for (i, gate) in gates.iter().enumerate() {
        let x0 = SD + i as Nm * (l + SD);
        let x1 = x0 + l;
        let (y0, y1, cut_y0) = match gate.side {
            Side::Top => (-ENDCAP, w + HEAD, w + PC_GAP),
            Side::Bottom => (-HEAD, w + ENDCAP, -PC_GAP - LICON_1_SIZE),
        };
        layout.add(POLY, Rect::new(x0, y0, x1, y1));
        let area = Rect::new(x0 + CUT_MARGIN, cut_y0, x1 - CUT_MARGIN, cut_y0 + LICON_1_SIZE);
        let contacts = cuts(&mut layout, LICON, area, LICON_1_SIZE, LICON_2_SPACE).expect("gate too short for a contact");
        layout.add(NPC, contacts.grow(NPC_LICON_ENC));
        let mut pad = contacts.grow(LI_5_LICON_ENC);
        match gate.tie {
            Some(column) => {
                let strip = &mut strips[column];
                pad = pad.union(&Rect::new(strip.x0, pad.y0, strip.x1, pad.y1));
                *strip = strip.union(&pad);
                heads.push(None);
            }
            None => {
                let inside_pad = Rect::new(pad.x0, area.y0, pad.x1, area.y1);
                heads.push(cuts(&mut layout, MCON, inside_pad, CT_1_SIZE, CT_2_SPACE));
            }
        }
        layout.add(LI, pad);
    }
    for strip in strips {
        layout.add(LI, strip);
    }
    Row { layout, diff, columns, heads }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tap {
    P,
    N,
}

pub struct Ring {
    pub outer: Rect,
    /// Bottom, top, left and right met1 sides.
    pub metal: [Rect; 4],
}

pub const RING_WIDTH: Nm = 450; // licon.7 on both sides of a 0.17 um contact, with margin
const TAP_CUT_PITCH: Nm = 5000;
const TAP_CUT_RUN: Nm = 1000;

/// Licons and mcons on a tap strip in short runs about 5 um apart. Dense
/// contacts along every ring and rung gave nq_gm over 20,000 resistors in
/// Magic's rc extraction, and one ac run on that netlist took about 15
/// minutes against 15 s on the schematic.
fn tap_cuts(layout: &mut Layout, area: Rect) {
    let along_x = area.width() >= area.height();
    let (lo, len) = if along_x { (area.x0, area.width()) } else { (area.y0, area.height()) };
    let runs = ((len - TAP_CUT_RUN) / TAP_CUT_PITCH + 1).max(1);
    let run = TAP_CUT_RUN.min(len);
    let step = if runs > 1 { (len - run) / (runs - 1) } else { 0 };
    for k in 0..runs {
        let start = snap(lo + if runs > 1 { k * step } else { (len - run) / 2 });
        let piece = if along_x {
            Rect::new(start, area.y0, start + run, area.y1)
        } else {
            Rect::new(area.x0, start, area.x1, start + run)
        };
        cuts(layout, LICON, piece, LICON_1_SIZE, LICON_2_SPACE);
        cuts(layout, MCON, piece, CT_1_SIZE, CT_2_SPACE);
    }
}

/// Closed tap ring around `inner`, contacted up to met1 in runs about 5 um apart.
pub fn tap_ring(layout: &mut Layout, inner: Rect, tap: Tap) -> Ring {
    let w = RING_WIDTH;
    let outer = inner.grow(w);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    let implant = match tap {
        Tap::P => PSDM,
        Tap::N => NSDM,
    };
    let inset = (w - LICON_1_SIZE) / 2;
    for (k, side) in sides.iter().enumerate() {
        layout.add(TAP, *side);
        layout.add(implant, side.grow(NSDM_PSDM_DIFF_ENC));
        layout.add(LI, *side);
        layout.add(MET1, *side);
        let area = if k < 2 {
            Rect::new(side.x0 + inset, side.y0 + inset, side.x1 - inset, side.y1 - inset)
        } else {
            Rect::new(side.x0 + inset, side.y0 + CUT_MARGIN, side.x1 - inset, side.y1 - CUT_MARGIN)
        };
        tap_cuts(layout, area);
    }
    Ring { outer, metal: sides }
}

pub struct DeepNwell {
    pub nwell_outer: Rect,
    pub ring: Ring,
}

pub const PTAP_TO_NWELL: Nm = 600; // diff/tap.11, and diff/tap.20 with the n-tap below
pub const NWELL_INSIDE: Nm = 1500; // nwell.6
pub const NWELL_OUTSIDE: Nm = 500; // nwell.5a
const NTAP_INSET: Nm = (NWELL_INSIDE + NWELL_OUTSIDE - RING_WIDTH) / 2;

const _: () = {
    assert!(RING_WIDTH >= LICON_1_SIZE + 2 * LICON_7_TAP_ENC);
    assert!(PTAP_TO_NWELL >= DIFFTAP_11_PTAP_NWELL && PTAP_TO_NWELL + NTAP_INSET >= DIFFTAP_20_NTAP_PTAP);
    assert!(NTAP_INSET >= DIFFTAP_19_NWELL_MV_NTAP);
    assert!(NWELL_INSIDE >= NWELL_6_DNWELL_IN && NWELL_OUTSIDE >= NWELL_5A_DNWELL_OUT);
};

/// Deep n-well under `enclosed`, with its n-well ring and n-tap ring.
pub fn deep_nwell(layout: &mut Layout, enclosed: Rect) -> DeepNwell {
    let hole = enclosed.grow(PTAP_TO_NWELL);
    let dnwell = hole.grow(NWELL_INSIDE);
    let nwell_outer = dnwell.grow(NWELL_OUTSIDE);
    layout.add(DNWELL, dnwell);
    for side in [
        Rect::new(nwell_outer.x0, nwell_outer.y0, nwell_outer.x1, hole.y0),
        Rect::new(nwell_outer.x0, hole.y1, nwell_outer.x1, nwell_outer.y1),
        Rect::new(nwell_outer.x0, hole.y0, hole.x0, hole.y1),
        Rect::new(hole.x1, hole.y0, nwell_outer.x1, hole.y1),
    ] {
        layout.add(NWELL, side);
    }
    let ring = tap_ring(layout, hole.grow(NTAP_INSET), Tap::N);
    DeepNwell { nwell_outer, ring }
}

// STRAPPED ROW

/// Nets of one row: the gate of every finger (None for a dummy) and every
/// source and drain column. A dummy's gate is tied to the column beside it
/// that no finger shares.
pub struct RowNets<'a> {
    pub gates: Vec<Option<&'a str>>,
    pub columns: Vec<&'a str>,
}

/// A row with its straps, the lower left of its diffusion at 0, 0. Every
/// net leaves on met2 at the right: a track along the row for each source
/// and drain net, and a stub from each gate strap.
pub struct Strapped {
    pub layout: Layout,
    /// Extent of every diffusion of the row.
    pub diff: Rect,
    pub extent: Rect,
    pub ports: Vec<(String, Rect)>,
    /// Centre of every column left without a track, to be tied to the tap below.
    pub ties: Vec<Nm>,
}

pub const TRACK: Nm = 400;
const TRACK_GAP: Nm = M2_2_SPACE;
const TRACK_EDGE: Nm = 300; // the lowest via1 still on the column's met1
pub const STRAP_RUN: Nm = 900;
pub const PIECE_GAP: Nm = 1500; // hvntm.2 between the pieces' implants, with margin

const _: () = assert!(PIECE_GAP - 2 * HVNTM_MV_NDIFF_ENC >= 700);

#[derive(Debug, PartialEq, Eq)]
pub enum RowError {
    GateNets(Vec<String>),
    Tracks { nets: usize, width: Nm },
    Lengths,
    DummyTie(usize),
    Widths(Vec<Nm>),
    Reach { net: String, width: Nm },
}

impl std::fmt::Display for RowError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            RowError::GateNets(nets) => write!(f, "a row straps two gate nets at most, not {}", nets.join(" ")),
            RowError::Tracks { nets, width } => write!(f, "{nets} source and drain nets need more than the {width} nm of the row for their met2 tracks"),
            RowError::Lengths => write!(f, "a row needs one more column than gates"),
            RowError::DummyTie(i) => write!(f, "the dummy at {i} has no column of its own to tie its gate to"),
            RowError::Widths(widths) => {
                let list: Vec<String> = widths.iter().map(|w| format!("{w} nm")).collect();
                write!(f, "rows side by side of widths {} need the upper gate strap on the widest rows only", list.join(" and "))
            }
            RowError::Reach { net, width } => write!(f, "the track of {net} misses the columns of a row {width} nm wide beside wider rows"),
        }
    }
}

/// How a slot of rows is strapped: the body net whose columns are tied to
/// the tap instead of taking a track, and gate nets that take the strap
/// above the rows and run it from the first finger of the rows, so that two
/// such nets in two slots get straps of one length.
#[derive(Clone, Copy, Default)]
pub struct Straps<'a> {
    pub tied: Option<&'a str>,
    pub full: &'a [&'a str],
    /// Source and drain nets whose tracks come first from the bottom, in this
    /// order, each from the first column that has a track; the others follow
    /// in the order of their first column, each from its own first column.
    pub order: &'a [&'a str],
}

/// Rows of fingers, each with its length and width, side by side from left
/// to right with their implant and their diffusions' lower edges in line,
/// strapped as one: each net takes one track or strap across all of them,
/// the first gate net above the rows and the second below, unless the second
/// is one of `straps.full`. Rows narrower than the widest take the lower
/// strap only, and their tracks must fall on their columns. Columns on the
/// tied net get no track; their centres are given back in `ties`.
pub fn strapped_rows(pfet: bool, rows: &[(Nm, Nm, &RowNets)], straps: Straps) -> Result<Strapped, RowError> {
    let tied = straps.tied;
    let w = rows.iter().map(|(_, w, _)| *w).max().unwrap_or(0);
    let mut gate_nets: Vec<&str> = Vec::new();
    for (_, _, nets) in rows {
        if nets.columns.len() != nets.gates.len() + 1 {
            return Err(RowError::Lengths);
        }
        for g in nets.gates.iter().flatten() {
            if !gate_nets.contains(g) {
                gate_nets.push(g);
            }
        }
    }
    if gate_nets.len() > 2 {
        return Err(RowError::GateNets(gate_nets.iter().map(|g| g.to_string()).collect()));
    }
    if gate_nets.len() == 2 && straps.full.contains(&gate_nets[1]) {
        gate_nets.swap(0, 1);
    }

    // NARROW ROWS
    // The upper strap lies over the widest rows' heads, so a narrower row's
    // fingers must take the lower one.
    let narrow_gates = |net: &str| rows.iter().any(|(_, rw, nets)| *rw < w && nets.gates.contains(&Some(net)));
    if gate_nets.len() == 2 && narrow_gates(gate_nets[0]) && !narrow_gates(gate_nets[1]) {
        gate_nets.swap(0, 1);
    }
    if gate_nets.first().is_some_and(|net| narrow_gates(net)) {
        return Err(RowError::Widths(rows.iter().map(|(_, rw, _)| *rw).collect()));
    }
    let dummy_side = if gate_nets.len() == 1 { Side::Bottom } else { Side::Top };

    // FINGERS
    let mut layout = Layout::new("row");
    let mut placed = Vec::new();
    let mut x = 0;
    for (l, rw, nets) in rows {
        let n = nets.gates.len();
        let lettered = |col: usize| (col > 0 && nets.gates[col - 1].is_some()) || (col < n && nets.gates[col].is_some());
        let mut gates = Vec::new();
        for (i, g) in nets.gates.iter().enumerate() {
            gates.push(match g {
                Some(net) => Gate { side: if *net == gate_nets[0] { Side::Top } else { Side::Bottom }, tie: None },
                None => {
                    let own = [i, i + 1].into_iter().find(|&c| !lettered(c)).ok_or(RowError::DummyTie(i))?;
                    Gate { side: dummy_side, tie: Some(own) }
                }
            });
        }
        let row = mos_row(*rw, *l, &gates);
        let diff = row.diff.shift(x, 0);
        layout.append(&row.layout, x, 0);
        if pfet {
            layout.add(PSDM, diff.grow(NSDM_PSDM_DIFF_ENC));
        } else {
            layout.add(NSDM, diff.grow(NSDM_PSDM_DIFF_ENC));
            layout.add(HVNTM, diff.grow(HVNTM_MV_NDIFF_ENC));
        }
        let columns: Vec<Nm> = row.columns.iter().map(|c| c + x).collect();
        let heads: Vec<Option<Rect>> = row.heads.iter().map(|h| h.map(|h| h.shift(x, 0))).collect();
        placed.push((diff, columns, heads, *nets));
        x = diff.x1 + PIECE_GAP;
    }
    let diff = placed.iter().map(|(d, ..)| *d).reduce(|a, b| a.union(&b)).expect("a row to strap");

    // SOURCE AND DRAIN TRACKS
    let mut column_nets: Vec<&str> = Vec::new();
    let mut ties = Vec::new();
    for (_, columns, _, nets) in &placed {
        for (cx, c) in columns.iter().zip(&nets.columns) {
            if Some(*c) == tied {
                ties.push(*cx);
            } else if !column_nets.contains(c) {
                column_nets.push(c);
            }
        }
    }
    column_nets.sort_by_key(|net| straps.order.iter().position(|o| o == net).unwrap_or(usize::MAX));
    let k = column_nets.len() as Nm;
    if k > 0 && (w / k < TRACK + TRACK_GAP || w / (2 * k) < TRACK_EDGE) {
        return Err(RowError::Tracks { nets: column_nets.len(), width: w });
    }
    let right = diff.x1 + STRAP_RUN + route::VIA_PAD[1];
    let first = placed
        .iter()
        .flat_map(|(_, columns, _, nets)| columns.iter().zip(&nets.columns))
        .filter(|(_, c)| Some(**c) != tied)
        .map(|(cx, _)| cx - route::VIA_PAD[1] / 2)
        .min();
    let mut ports = Vec::new();
    for (t, net) in column_nets.iter().enumerate() {
        let y = snap(w * (2 * t as Nm + 1) / (2 * k));
        let mut x0 = if straps.order.contains(net) { first.unwrap_or(Nm::MAX) } else { Nm::MAX };
        for (d, columns, _, nets) in &placed {
            for (cx, _) in columns.iter().zip(&nets.columns).filter(|(_, c)| *c == net) {
                if y > d.height() - TRACK_EDGE {
                    return Err(RowError::Reach { net: net.to_string(), width: d.height() });
                }
                layout.add(VIA1, route::square(*cx, y, VIA_1A_SIZE));
                x0 = x0.min(cx - route::VIA_PAD[1] / 2);
            }
        }
        let track = Rect::new(x0, y - TRACK / 2, right, y + TRACK / 2);
        layout.add(MET2, track);
        ports.push((net.to_string(), track));
    }

    // GATE STRAPS
    for net in &gate_nets {
        let heads = placed
            .iter()
            .flat_map(|(_, _, heads, nets)| heads.iter().zip(&nets.gates).filter(|(_, g)| **g == Some(*net)).filter_map(|(h, _)| *h))
            .reduce(|a, b| a.union(&b))
            .expect("a strapped net has fingers");
        let via_x = diff.x1 + STRAP_RUN;
        let cy = snap((heads.y0 + heads.y1) / 2);
        let first = placed.iter().flat_map(|(_, _, heads, _)| heads.iter().flatten()).map(|h| h.x0).min();
        let x0 = if straps.full.contains(net) { first.unwrap_or(heads.x0).min(heads.x0) } else { heads.x0 };
        layout.add(MET1, Rect::new(x0 - M1_5_MCON_ENC_DIR, heads.y0 - M1_5_MCON_ENC_DIR, via_x, heads.y1 + M1_5_MCON_ENC_DIR));
        route::via_stack(&mut layout, via_x, cy, 1, 2);
        let stub = Rect::new(via_x - route::VIA_PAD[1] / 2, cy - TRACK / 2, right, cy + TRACK / 2);
        layout.add(MET2, stub);
        ports.push((net.to_string(), stub));
    }
    let extent = layout.bbox().expect("row drawn");
    Ok(Strapped { layout, diff, extent, ports, ties })
}

/// Li from each tied column of the row down to `bottom`, from the middle of
/// its diffusion, over the gate straps below the row.
pub fn tie_down(row: &mut Strapped, bottom: Nm) {
    let mid = snap((row.diff.y0 + row.diff.y1) / 2);
    for &cx in &row.ties {
        row.layout.add(LI, Rect::new(cx - LI_STRIP / 2, bottom, cx + LI_STRIP / 2, mid));
    }
}

// TAP LADDER

/// A closed tap ring around `inner` with a rung across it at each given
/// height, every piece contacted up to met1. Gives the met1 of the left and
/// right sides and of every rung, bottom first.
pub struct Ladder {
    pub outer: Rect,
    pub left: Rect,
    pub right: Rect,
    pub rungs: Vec<Rect>,
}

pub fn tap_ladder(layout: &mut Layout, inner: Rect, rungs_at: &[Nm], tap: Tap) -> Ladder {
    let ring = tap_ring(layout, inner, tap);
    let implant = match tap {
        Tap::P => PSDM,
        Tap::N => NSDM,
    };
    let inset = (RING_WIDTH - LICON_1_SIZE) / 2;
    let mut rungs = vec![ring.metal[0]];
    for &y in rungs_at {
        let rung = Rect::new(inner.x0, y, inner.x1, y + RING_WIDTH);
        layout.add(TAP, rung);
        layout.add(implant, rung.grow(NSDM_PSDM_DIFF_ENC));
        layout.add(LI, rung);
        layout.add(MET1, rung);
        let area = Rect::new(rung.x0 + CUT_MARGIN, rung.y0 + inset, rung.x1 - CUT_MARGIN, rung.y1 - inset);
        tap_cuts(layout, area);
        rungs.push(rung);
    }
    rungs.push(ring.metal[1]);
    rungs.sort_by_key(|r| r.y0);
    Ladder { outer: ring.outer, left: ring.metal[2], right: ring.metal[3], rungs }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Largest gap between neighbouring licons along x, and the outermost licon edges.
    fn licon_spread(layout: &Layout) -> (Nm, Nm, Nm) {
        let mut xs: Vec<(Nm, Nm)> = layout.on(LICON).map(|r| (r.x0, r.x1)).collect();
        xs.sort();
        let gap = xs.windows(2).map(|w| w[1].0 - w[0].1).max().unwrap_or(0);
        (gap, xs.first().unwrap().0, xs.last().unwrap().1)
    }

    #[test]
    fn tap_cuts_in_runs_along_a_long_strip() {
        let mut layout = Layout::new("t");
        let area = Rect::new(0, 0, 21_000, 450);
        tap_cuts(&mut layout, area);
        let (gap, first, last) = licon_spread(&layout);
        // Runs 5 um apart from the strip's start to its end: the gap between
        // runs stays under the pitch, and no cut leaves the strip.
        assert!(gap > LICON_2_SPACE && gap < TAP_CUT_PITCH, "gap {gap}");
        assert!(first >= 0 && first < 300 && last <= 21_000 && last > 20_700, "{first} {last}");
        assert!(layout.on(MCON).count() > 0);
        assert!(layout.on(LICON).all(|r| r.y0 >= 0 && r.y1 <= 450));
    }

    #[test]
    fn tap_cuts_on_a_short_rung_and_across() {
        // A strip shorter than one run is contacted whole; an upright strip
        // gets its runs along y.
        let mut short = Layout::new("s");
        tap_cuts(&mut short, Rect::new(0, 0, 700, 450));
        assert!(short.on(LICON).count() >= 2);
        let (gap, _, _) = licon_spread(&short);
        assert!(gap < 1000, "gap {gap}");
        let mut upright = Layout::new("u");
        tap_cuts(&mut upright, Rect::new(0, 0, 450, 12_000));
        let ys: Vec<Nm> = upright.on(LICON).map(|r| r.y0).collect();
        assert!(ys.iter().max().unwrap() - ys.iter().min().unwrap() > 10_000);
        assert!(upright.on(LICON).all(|r| r.x0 >= 0 && r.x1 <= 450));
    }
}
