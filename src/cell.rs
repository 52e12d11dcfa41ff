use crate::check::MatchedGroup;
use crate::device::{Device, DeviceError, Kind};
use crate::geom::{Layout, Nm, Rect};
use crate::primitive::{self, Gate, Side, Tap};
use crate::route::{self, Direction, Pin, Use};
use crate::tech::*;
use std::fmt;

#[derive(Debug)]
pub enum CellError {
    UnknownCell(String),
    Device(String, DeviceError),
    Pattern(String),
}

impl fmt::Display for CellError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            CellError::UnknownCell(name) => write!(f, "unknown cell '{name}'"),
            CellError::Device(inst, e) => write!(f, "{inst}: {e}"),
            CellError::Pattern(message) => write!(f, "{message}"),
        }
    }
}

/// One SPICE instance of a kit device.
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub nets: [String; 4],
    pub device: Device,
}

pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    pub layout: Layout,
    pub pins: Vec<Pin>,
    pub matched: Vec<MatchedGroup>,
}

pub const CELLS: [&str; 1] = ["nq_quad"];

pub fn build(name: &str) -> Result<Cell, CellError> {
    match name {
        "nq_quad" => build_quad(&nq_quad()),
        _ => Err(CellError::UnknownCell(name.to_string())),
    }
}

// INPUT QUAD

/// A letter of a row pattern: its gate and drain nets.
pub struct Member {
    pub letter: char,
    pub gate: &'static str,
    pub drain: &'static str,
}

pub struct QuadDesc {
    pub name: &'static str,
    pub kind: &'static str,
    pub finger_w: &'static str,
    pub l: &'static str,
    /// Top row first; D is a dummy finger.
    pub rows: [&'static str; 2],
    /// Instance name for each letter of each row.
    pub instances: [[(char, &'static str); 2]; 2],
    pub members: [Member; 2],
    pub source: &'static str,
    pub well: &'static str,
}

/// The four input devices of nq_gm, phase set 2: M1 and M4 on INP drive
/// OUTN, M2 and M3 on INN drive OUTP.
pub fn nq_quad() -> QuadDesc {
    QuadDesc {
        name: "nq_quad",
        kind: "nfet_g5v0d10v5",
        finger_w: "2.9",
        l: "5.8",
        rows: ["DABBAD", "DBAABD"],
        instances: [[('A', "M1"), ('B', "M2")], [('B', "M3"), ('A', "M4")]],
        members: [
            Member { letter: 'A', gate: "INP", drain: "OUTN" },
            Member { letter: 'B', gate: "INN", drain: "OUTP" },
        ],
        source: "VSS",
        well: "VDD",
    }
}

const ROW_GAP: Nm = 1400; // room for both rows' gate contacts and one strap
const TRACK: Nm = 400;
const INN_X: Nm = -1000;
const INP_X: Nm = -2000;
const CLEARANCE: Nm = 800;
const OUT_X: Nm = 1000;
const OUT_PITCH: Nm = 1200;
const COLUMN: Nm = 600;

const _: () = {
    assert!(ROW_GAP - primitive::HEAD - primitive::ENDCAP >= POLY_2_SPACE);
    assert!(TRACK >= VIA_1A_SIZE + 2 * M2_5_VIA_ENC_DIR && TRACK >= VIA2_1A_SIZE + 2 * VIA2_5_M3_ENC_DIR);
    assert!(COLUMN >= M3_1_WIDTH && OUT_PITCH - COLUMN >= M3_2_SPACE);
};

impl QuadDesc {
    fn member(&self, letter: char) -> Result<&Member, CellError> {
        self.members
            .iter()
            .find(|m| m.letter == letter)
            .ok_or_else(|| CellError::Pattern(format!("{}: letter '{letter}' has no nets", self.name)))
    }

    /// Net of every source and drain column: sources on even columns,
    /// drains on odd ones, so two gates of different nets share only a source.
    fn columns(&self, pattern: &str) -> Result<Vec<String>, CellError> {
        let letters: Vec<char> = pattern.chars().collect();
        let n = letters.len();
        if n < 3 || letters[0] != 'D' || letters[n - 1] != 'D' || n % 2 != 0 {
            return Err(CellError::Pattern(format!(
                "{}: row '{pattern}' needs a dummy at each end and an even number of fingers",
                self.name
            )));
        }
        let mut nets = Vec::new();
        for j in 0..=n {
            if j % 2 == 0 {
                nets.push(self.source.to_string());
                continue;
            }
            let drains: Vec<&str> = [letters[j - 1], letters[j]]
                .iter()
                .filter(|&&c| c != 'D')
                .map(|&c| self.member(c).map(|m| m.drain))
                .collect::<Result<_, _>>()?;
            match drains.as_slice() {
                [one] => nets.push(one.to_string()),
                [a, b] if a == b => nets.push(a.to_string()),
                _ => {
                    return Err(CellError::Pattern(format!(
                        "{}: row '{pattern}' puts two drains on column {j}",
                        self.name
                    )))
                }
            }
        }
        Ok(nets)
    }

    pub fn instances(&self) -> Result<Vec<Instance>, CellError> {
        let kind = Kind::from_name(self.kind).map_err(|e| CellError::Device(self.name.to_string(), e))?;
        let mut out = Vec::new();
        let mut dummies = 0;
        for (r, pattern) in self.rows.iter().enumerate() {
            let nets = self.columns(pattern)?;
            for &(letter, inst) in &self.instances[r] {
                let member = self.member(letter)?;
                let fingers = pattern.chars().filter(|&c| c == letter).count() as u32;
                let device = Device::new(kind, self.finger_w, self.l, fingers, 1)
                    .map_err(|e| CellError::Device(inst.to_string(), e))?;
                let nets = [member.drain, member.gate, self.source, self.source].map(String::from);
                out.push(Instance { name: inst.to_string(), nets, device });
            }
            for (i, c) in pattern.chars().enumerate() {
                if c != 'D' {
                    continue;
                }
                dummies += 1;
                let name = format!("MD{dummies}");
                let device = Device::new(kind, self.finger_w, self.l, 1, 1).map_err(|e| CellError::Device(name.clone(), e))?;
                let inner = if i == 0 { 1 } else { i };
                let nets = [nets[inner].clone(), self.source.into(), self.source.into(), self.source.into()];
                out.push(Instance { name, nets, device });
            }
        }
        Ok(out)
    }
}

fn build_quad(desc: &QuadDesc) -> Result<Cell, CellError> {
    let instances = desc.instances()?;
    let (w, l) = (instances[0].device.w, instances[0].device.l);
    let mut layout = Layout::new(desc.name);
    let mut pins = Vec::new();
    let [outer, inner] = [&desc.members[0], &desc.members[1]];

    // ROWS
    // The first member's gates are strapped outside the rows, the second's
    // in the gap between them; dummies are tied to the outer column.
    let mut rows = Vec::new();
    for (r, pattern) in desc.rows.iter().enumerate() {
        let toward_gap = if r == 0 { Side::Bottom } else { Side::Top };
        let away = if r == 0 { Side::Top } else { Side::Bottom };
        let last = pattern.len() - 1;
        let gates: Vec<Gate> = pattern
            .chars()
            .enumerate()
            .map(|(i, c)| match c {
                'D' => Gate { side: away, tie: Some(if i == 0 { 0 } else { last + 1 }) },
                c if c == inner.letter => Gate { side: toward_gap, tie: None },
                _ => Gate { side: away, tie: None },
            })
            .collect();
        let row = primitive::mos_row(w, l, &gates);
        let y = if r == 0 { w + ROW_GAP } else { 0 };
        rows.push((row, y, pattern.chars().collect::<Vec<char>>(), desc.columns(pattern)?));
    }
    for (row, y, _, _) in &rows {
        layout.append(&row.layout, 0, *y);
        layout.add(NSDM, row.diff.shift(0, *y).grow(NSDM_PSDM_DIFF_ENC));
        layout.add(HVNTM, row.diff.shift(0, *y).grow(HVNTM_MV_NDIFF_ENC));
    }

    // GATE STRAPS
    let heads = |rows: &[&(primitive::Row, Nm, Vec<char>, Vec<String>)], letter: char| -> Option<Rect> {
        rows.iter()
            .flat_map(|(row, y, letters, _)| {
                row.heads.iter().zip(letters).filter(move |(_, c)| **c == letter).filter_map(move |(h, _)| h.map(|h| h.shift(0, *y)))
            })
            .reduce(|a, b| a.union(&b))
    };
    let pattern_error = || CellError::Pattern(format!("{}: a member has no fingers", desc.name));
    let strap = |heads: Rect, x0: Nm| Rect::new(x0 - route::VIA_PAD[1] / 2, heads.y0 - M1_5_MCON_ENC_DIR, heads.x1 + M1_5_MCON_ENC_DIR, heads.y1 + M1_5_MCON_ENC_DIR);
    let top_strap = strap(heads(&[&rows[0]], outer.letter).ok_or_else(pattern_error)?, INP_X);
    let bottom_strap = strap(heads(&[&rows[1]], outer.letter).ok_or_else(pattern_error)?, INP_X);
    let mid_strap = strap(heads(&[&rows[0], &rows[1]], inner.letter).ok_or_else(pattern_error)?, INN_X);
    for s in [top_strap, bottom_strap, mid_strap] {
        layout.add(MET1, s);
    }
    let cy = |r: Rect| (r.y0 + r.y1) / 2;
    route::via_stack(&mut layout, INP_X, snap(cy(top_strap)), 1, 3);
    route::via_stack(&mut layout, INP_X, snap(cy(bottom_strap)), 1, 3);
    route::via_stack(&mut layout, INN_X, snap(cy(mid_strap)), 1, 2);
    let inp_column = Rect::new(INP_X - COLUMN / 2, snap(cy(bottom_strap)) - COLUMN / 2, INP_X + COLUMN / 2, snap(cy(top_strap)) + COLUMN / 2);
    layout.add(MET3, inp_column);

    // RINGS
    let core = layout.bbox().expect("rows drawn");
    let ptap = primitive::tap_ring(&mut layout, core.grow(CLEARANCE), Tap::P);
    let well = primitive::deep_nwell(&mut layout, ptap.outer);
    layout.add(HVI, well.nwell_outer);

    // SOURCE AND DRAIN TRACKS
    let track_nets = [outer.drain, desc.source, inner.drain];
    let out_x = |net: &str| {
        let k = [outer.drain, inner.drain].iter().position(|&d| d == net).unwrap_or(0) as Nm;
        well.nwell_outer.x1 + OUT_X + k * OUT_PITCH
    };
    let vss_x = (ptap.metal[3].x0 + ptap.metal[3].x1) / 2;
    let mut out_tracks: Vec<(String, Rect)> = Vec::new();
    for (row, y, _, nets) in &rows {
        for (k, net) in track_nets.iter().enumerate() {
            let ty = y + snap(w * (2 * k as Nm + 1) / 6);
            let mut x0 = Nm::MAX;
            for (j, cx) in row.columns.iter().enumerate() {
                if nets[j] == *net {
                    layout.add(VIA1, route::square(*cx, ty, VIA_1A_SIZE));
                    x0 = x0.min(cx - route::VIA_PAD[1] / 2);
                }
            }
            let x1 = if *net == desc.source { vss_x } else { out_x(net) } + COLUMN / 2;
            let track = Rect::new(x0, ty - TRACK / 2, x1, ty + TRACK / 2);
            layout.add(MET2, track);
            if *net == desc.source {
                route::via_stack(&mut layout, vss_x, ty, 1, 2);
            } else {
                layout.add(VIA2, route::square(out_x(net), ty, VIA2_1A_SIZE));
                out_tracks.push((net.to_string(), track));
            }
        }
    }

    // PINS
    for net in [outer.drain, inner.drain] {
        let ys: Vec<Nm> = out_tracks.iter().filter(|(n, _)| n == net).map(|(_, t)| cy(*t)).collect();
        let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        let column = Rect::new(out_x(net) - COLUMN / 2, y0 - COLUMN / 2, out_x(net) + COLUMN / 2, y1 + COLUMN / 2);
        layout.add(MET3, column);
        route::pin(&mut layout, &mut pins, net, 3, column, Direction::Output, Use::Signal);
    }
    route::pin(&mut layout, &mut pins, outer.gate, 3, inp_column, Direction::Input, Use::Signal);
    let inn_end = well.nwell_outer.x0 - OUT_X;
    let inn_y = snap(cy(mid_strap));
    layout.add(MET2, Rect::new(inn_end, inn_y - TRACK / 2, INN_X, inn_y + TRACK / 2));
    let inn_pin = Rect::new(inn_end, inn_y - TRACK / 2, inn_end + COLUMN * 2, inn_y + TRACK / 2);
    route::pin(&mut layout, &mut pins, inner.gate, 2, inn_pin, Direction::Input, Use::Signal);
    route::pin(&mut layout, &mut pins, desc.well, 1, well.ring.metal[1], Direction::Inout, Use::Power);
    route::pin(&mut layout, &mut pins, desc.source, 1, ptap.metal[1], Direction::Inout, Use::Ground);

    // ORIGIN AT THE LOWER LEFT
    let bbox = layout.bbox().expect("cell drawn");
    let mut placed = Layout::new(desc.name);
    placed.append(&layout, -bbox.x0, -bbox.y0);
    for pin in &mut pins {
        pin.rect = pin.rect.shift(-bbox.x0, -bbox.y0);
    }

    let ports = [desc.well, desc.source, outer.gate, inner.gate, inner.drain, outer.drain].map(String::from).to_vec();
    let matched = vec![MatchedGroup {
        name: "quad".into(),
        members: desc.members.iter().map(|m| (m.letter, m.gate.to_string())).collect(),
        dummy_net: desc.source.into(),
    }];
    Ok(Cell { name: desc.name.into(), ports, instances, layout: placed, pins, matched })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check;

    #[test]
    fn unknown_cell_refused() {
        assert!(matches!(build("nq_nokit"), Err(CellError::UnknownCell(name)) if name == "nq_nokit"));
    }

    #[test]
    fn short_gate_refused_with_rule() {
        let desc = QuadDesc { l: "0.495", ..nq_quad() };
        let message = build_quad(&desc).err().expect("L = 0.495 um must be refused").to_string();
        assert!(message.contains("poly.13") && message.contains("0.495"), "{message}");
        assert!(build_quad(&QuadDesc { l: "0.5", ..nq_quad() }).is_ok());
    }

    #[test]
    fn unknown_device_kind_refused() {
        let desc = QuadDesc { kind: "nfet_nokit", ..nq_quad() };
        assert!(matches!(build_quad(&desc), Err(CellError::Device(_, DeviceError::UnknownKind(_)))));
    }

    #[test]
    fn quad_netlist_is_phase_set_2() {
        let cell = build("nq_quad").unwrap();
        let nets = |name: &str| cell.instances.iter().find(|i| i.name == name).unwrap().nets.join(" ");
        assert_eq!(nets("M1"), "OUTN INP VSS VSS");
        assert_eq!(nets("M4"), "OUTN INP VSS VSS");
        assert_eq!(nets("M2"), "OUTP INN VSS VSS");
        assert_eq!(nets("M3"), "OUTP INN VSS VSS");
        let dummies: Vec<String> = cell.instances.iter().filter(|i| i.name.starts_with("MD")).map(|i| i.nets[0].clone()).collect();
        assert_eq!(dummies, ["OUTN", "OUTN", "OUTP", "OUTP"]);
        assert!(cell.instances.iter().filter(|i| !i.name.starts_with("MD")).all(|i| i.device.spice_params() == "L=5.8 W=5.8 nf=2"));
    }

    #[test]
    fn two_drains_on_one_column_refused() {
        let desc = QuadDesc { rows: ["DABABD", "DBABAD"], ..nq_quad() };
        assert!(matches!(build_quad(&desc), Err(CellError::Pattern(m)) if m.contains("two drains")));
    }

    // Centre of gate i in a row is SD + i (L + SD) + L/2 from the diffusion's
    // left edge; A sits at i = 1, 4 on top and 2, 3 below, so both letters
    // share the centre of i = 2.5, and y is the midpoint of the two rows.
    #[test]
    fn reported_centroid_matches_hand_value() {
        let cell = build("nq_quad").unwrap();
        let diffs: Vec<Rect> = cell.layout.on(DIFF).copied().collect();
        let (bottom, top) = (diffs.iter().min_by_key(|r| r.y0).unwrap(), diffs.iter().max_by_key(|r| r.y0).unwrap());
        let (l, sd) = (5800.0, primitive::SD as f64);
        let hand_x = bottom.x0 as f64 + sd + 2.5 * (l + sd) + l / 2.0;
        let hand_y = (bottom.y0 + bottom.y1 + top.y0 + top.y1) as f64 / 4.0;
        let report = check::centroid(&cell.layout, &cell.matched[0]).unwrap().to_string();
        let expected = format!("A ({hand_x:.1}, {hand_y:.1}) B ({hand_x:.1}, {hand_y:.1}) nm");
        assert!(report.contains(&expected), "{report} lacks {expected}");
    }
}
