use crate::check::MatchedGroup;
use crate::device::{Device, DeviceError, Kind};
use crate::geom::{Layout, Nm, Rect};
use crate::mim;
use crate::primitive::{self, Gate, Side, Tap, RING_WIDTH};
use crate::route::{self, Direction, Pin, Use};
use crate::tech::*;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

#[derive(Debug)]
pub enum CellError {
    UnknownCell(String),
    UnknownSubcell { instance: String, cell: String },
    Device(String, DeviceError),
    NetCount { instance: String, of: String, terminals: Vec<String>, found: usize },
    DuplicateName { cell: String, name: String },
    Pattern(String),
    Ports(String),
}

impl fmt::Display for CellError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            CellError::UnknownCell(name) => write!(f, "unknown cell '{name}'"),
            CellError::UnknownSubcell { instance, cell } => write!(f, "{instance}: unknown cell '{cell}'"),
            CellError::Device(group, e) => write!(f, "{group}: {e}"),
            CellError::NetCount { instance, of, terminals, found } => write!(
                f,
                "{instance}: {of} takes {} nets ({}), {found} given",
                terminals.len(),
                terminals.join(" ")
            ),
            CellError::DuplicateName { cell, name } => write!(f, "{cell}: two SPICE lines are named {name}"),
            CellError::Pattern(message) | CellError::Ports(message) => write!(f, "{message}"),
        }
    }
}

// CELL DESCRIPTIONS

pub struct CellDesc {
    pub name: &'static str,
    pub ports: &'static [&'static str],
    pub groups: Vec<Group>,
    pub subcells: Vec<Subcell>,
    /// None for a cell that has a schematic only.
    pub layout: Option<Generator>,
}

/// Devices of one kind and size. W is the finger width of a MOS device and
/// the side of one unit of a MIM capacitor; a multiplier repeats every
/// device's SPICE line, named `NAME_1`, `NAME_2` and so on.
pub struct Group {
    pub name: &'static str,
    pub kind: Kind,
    pub w: &'static str,
    pub l: &'static str,
    pub fingers: u32,
    pub multiplier: u32,
    /// Rows top first, split by '/', one letter per finger and D for a dummy.
    pub pattern: Option<&'static str>,
    pub share: Share,
    pub centroid: Centroid,
    pub devices: Vec<Member>,
}

/// Where a pattern's letters must share one centroid.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Centroid {
    /// Every letter, in every row.
    EachRow,
    /// Each set of letters, over all rows together, as in a cross whose
    /// rows are each off centre by opposite amounts.
    Sets(&'static [&'static str]),
}

/// One device of a group, with its nets in the kit's terminal order (drain,
/// gate, source, body, or top plate, bottom plate). In a pattern the k-th
/// device of a letter takes that letter's fingers in the k-th row holding it.
pub struct Member {
    pub name: &'static str,
    pub letter: Option<char>,
    pub nets: &'static [&'static str],
}

/// An instance of another cell of the list, its nets in that cell's port order.
#[derive(Clone, Debug)]
pub struct Subcell {
    pub name: &'static str,
    pub cell: &'static str,
    pub nets: &'static [&'static str],
}

pub enum Generator {
    /// Two nfet rows of two letters in a p-tap ring and a deep n-well, with
    /// the replica's rows in the same well when one is given.
    Quad { well: &'static str, replica: Option<Replica> },
    /// Rows stacked in a pfet n-tap ladder over an nfet p-tap ladder, the
    /// subcell below them, and every signal on a met3 bus at the right.
    Stack(Stack),
}

/// Groups drawn with the quad: `middle` is one row of the quad's fingers
/// between the quad's rows, and `ends` holds two one-finger devices without
/// a pattern, the first drawn above the quad and the second below it.
#[derive(Clone, Copy)]
pub struct Replica {
    pub middle: &'static str,
    pub ends: &'static str,
}

/// Slots of rows top first. A row is a group's row of its pattern or, for a
/// group without one, a member's devices side by side, and the rows of one
/// slot stand side by side on one set of tracks.
pub struct Stack {
    pub pfet: &'static [&'static [RowOf]],
    pub nfet: &'static [&'static [RowOf]],
    /// The subcell under the nfet rows, whose OUTN and OUTP columns carry on
    /// as the buses of the same name.
    pub below: Option<&'static str>,
    /// Met3 buses from left to right.
    pub buses: &'static [&'static str],
    /// Bus pins that are outputs; the others are inputs.
    pub outputs: &'static [&'static str],
    /// Nets whose row tracks both run to the farther of their two buses, so
    /// that the pair carries the same met2. As gate nets they take the upper
    /// strap of their rows, run from the rows' first finger.
    pub pairs: &'static [(&'static str, &'static str)],
    /// The two buses of each pair run over the same height.
    pub even: bool,
    /// Nets whose row tracks come first from the bottom of every row, in this
    /// order, so that mirrored rows put them alike.
    pub order: &'static [&'static str],
    /// Body columns tied through li to the tap below their row, in place of
    /// a body track.
    pub ties: bool,
    /// A group and a net whose tracks in the group's rows are joined at the
    /// rows' left end and reach the bus through one track.
    pub joined: &'static [(&'static str, &'static str)],
    /// MIM arrays, one for each group named, left to right in the free room
    /// left of the rows of the pfet slot `beside`.
    pub mims: &'static [&'static str],
    pub beside: usize,
    /// Buses over the right ends of the rows instead of in a channel beside them.
    pub over: bool,
    /// Body tracks widened as far as their neighbours allow and tied to both
    /// sides of their ladder through a column of via1 cuts at each end.
    pub returns: bool,
}

#[derive(Clone, Copy)]
pub enum RowOf {
    Pattern(&'static str, usize),
    Bare(&'static str, &'static str),
}

/// One SPICE line of a kit device; the line's name is X and `name`.
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub device: Device,
}

/// A subcell drawn as a reference, its origin at x, y of the parent.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placed {
    pub cell: String,
    pub x: Nm,
    pub y: Nm,
}

pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    pub subcells: Vec<Subcell>,
    /// False for a schematic-only cell, whose layout and pins are empty.
    pub drawn: bool,
    /// The cell's own shapes; subcells are in `placed`.
    pub layout: Layout,
    pub placed: Vec<Placed>,
    pub pins: Vec<Pin>,
    pub matched: Vec<MatchedGroup>,
}

// CELL LIST

pub const CELLS: &[fn() -> CellDesc] = &[nq_quad, nq_gm, nq_cmfb, nq_lpf];

pub fn names() -> Vec<&'static str> {
    CELLS.iter().map(|describe| describe().name).collect()
}

pub fn describe(name: &str) -> Result<CellDesc, CellError> {
    CELLS
        .iter()
        .map(|describe| describe())
        .find(|desc| desc.name == name)
        .ok_or_else(|| CellError::UnknownCell(name.to_string()))
}

pub fn build(name: &str) -> Result<Cell, CellError> {
    elaborate(&describe(name)?)
}

// INPUT QUAD

/// The four input devices of nq_gm, phase set 2: M1 and M4 on INP drive
/// OUTN, M2 and M3 on INN drive OUTP. The replica MRA, MRB is as large as
/// one side of the quad and shares its deep n-well, fingers and straps, so
/// that it draws exactly one side's current into PG; MCA, MCB set PCAS.
pub fn nq_quad() -> CellDesc {
    use Kind::NfetG5;
    CellDesc {
        name: "nq_quad",
        ports: &["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "PG", "PCAS"],
        groups: vec![
            placed("quad", NfetG5, "4", "6", 2, 1, "DABBAD/DBAABD", Share::Drain, vec![
                letter("M1", 'A', &["OUTN", "INP", "VSS", "VSS"]),
                letter("M2", 'B', &["OUTP", "INN", "VSS", "VSS"]),
                letter("M3", 'B', &["OUTP", "INN", "VSS", "VSS"]),
                letter("M4", 'A', &["OUTN", "INP", "VSS", "VSS"]),
            ]),
            placed("replica", NfetG5, "4", "6", 2, 1, "DABBAD", Share::Drain, vec![
                letter("MRA", 'A', &["PG", "INP", "VSS", "VSS"]),
                letter("MRB", 'B', &["PG", "INN", "VSS", "VSS"]),
            ]),
            group("cascode_replica", NfetG5, "2", "6", 1, 1, vec![
                device("MCA", &["PCAS", "INP", "VSS", "VSS"]),
                device("MCB", &["PCAS", "INN", "VSS", "VSS"]),
            ]),
        ],
        subcells: vec![],
        layout: Some(Generator::Quad { well: "VDD", replica: Some(Replica { middle: "replica", ends: "cascode_replica" }) }),
    }
}

// TRANSCONDUCTOR, CMFB AND FILTER

fn device(name: &'static str, nets: &'static [&'static str]) -> Member {
    Member { name, letter: None, nets }
}

fn letter(name: &'static str, letter: char, nets: &'static [&'static str]) -> Member {
    Member { name, letter: Some(letter), nets }
}

#[allow(clippy::too_many_arguments)]
fn placed(
    name: &'static str,
    kind: Kind,
    w: &'static str,
    l: &'static str,
    fingers: u32,
    multiplier: u32,
    pattern: &'static str,
    share: Share,
    devices: Vec<Member>,
) -> Group {
    Group { name, kind, w, l, fingers, multiplier, pattern: Some(pattern), share, centroid: Centroid::EachRow, devices }
}

/// One-finger units in a pattern whose letter sets share one centroid over
/// all rows together.
#[allow(clippy::too_many_arguments)]
fn crossed(
    name: &'static str,
    kind: Kind,
    w: &'static str,
    l: &'static str,
    multiplier: u32,
    pattern: &'static str,
    sets: &'static [&'static str],
    devices: Vec<Member>,
) -> Group {
    Group { name, kind, w, l, fingers: 1, multiplier, pattern: Some(pattern), share: Share::Drain, centroid: Centroid::Sets(sets), devices }
}

/// A group drawn without a pattern, or not drawn yet.
fn group(name: &'static str, kind: Kind, w: &'static str, l: &'static str, fingers: u32, multiplier: u32, devices: Vec<Member>) -> Group {
    Group { name, kind, w, l, fingers, multiplier, pattern: None, share: Share::Drain, centroid: Centroid::EachRow, devices }
}

/// The quad with complete common-mode feedforward and wide-swing cascode
/// loads. The replica pair is as large as one side of the quad and the mirror
/// is 1:1, so each output gets back exactly the common-mode current that its
/// side draws. The CMFB acts on the diode side only: MT takes current out of
/// PG against the balance sources PBD and PBT, so its mismatch moves both
/// outputs together and adds no offset.
pub fn nq_gm() -> CellDesc {
    use Kind::{NfetG5, PfetG5};
    CellDesc {
        name: "nq_gm",
        ports: &["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VC", "IBIAS", "CMT", "TRACK"],
        groups: vec![
            group("cascode_diode", PfetG5, "3.1", "3.5", 1, 1, vec![device("PCD", &["PCAS", "PCAS", "VDD", "VDD"])]),
            // PM0 in the middle, and the row ends on PX1 above and on PX2 below
            placed("mirror", PfetG5, "4.7", "5.35", 4, 2, "DACCBBAABBCCAD/DCAABBCCBBAACD", Share::Drain, vec![
                letter("PM0", 'B', &["PX0", "PG", "VDD", "VDD"]),
                letter("PM1", 'A', &["PX1", "PG", "VDD", "VDD"]),
                letter("PM2", 'C', &["PX2", "PG", "VDD", "VDD"]),
            ]),
            // Short cascodes, and dummies on the drains, keep PX light. Its
            // capacitance sets the damping of the common-mode loop at
            // VC = 1.0 V and -40 C. Each unit is a diffusion of its own with
            // a dummy at each end, so that no dummy between units adds drain
            // to an output; the six stand side by side in one slot.
            Group {
                name: "cascode",
                kind: PfetG5,
                w: "10",
                l: "0.5",
                fingers: 4,
                multiplier: 2,
                pattern: Some("DAAAAD/DCCCCD/DBBBBD/DBBBBD/DCCCCD/DAAAAD"),
                share: Share::Drain,
                centroid: Centroid::Sets(&["A", "B", "C"]),
                devices: vec![
                    letter("PC0", 'B', &["PG", "PCAS", "PX0", "VDD"]),
                    letter("PC1", 'A', &["OUTP", "PCAS", "PX1", "VDD"]),
                    letter("PC2", 'C', &["OUTN", "PCAS", "PX2", "VDD"]),
                ],
            },
            placed("balance", PfetG5, "4", "4", 1, 2, "DAAD", Share::Drain, vec![letter("PBD", 'A', &["PG", "IBIAS", "VDD", "VDD"])]),
            placed("balance_track", PfetG5, "2", "4", 1, 12, "DAAAAAAAAAAAAD", Share::Drain, vec![
                letter("PBT", 'A', &["PG", "TRACK", "VDD", "VDD"]),
            ]),
            // Two fingers of 2 um, as the units of MCMT in nq_cmfb, so that
            // both sides of the trim mirror fall in one bin of the model
            placed("trim", NfetG5, "2", "2", 2, 4, "DAAAAAAAAD", Share::Drain, vec![letter("MT", 'A', &["PG", "CMT", "VSS", "VSS"])]),
        ],
        subcells: vec![Subcell { name: "Q", cell: "nq_quad", nets: &["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "PG", "PCAS"] }],
        layout: Some(Generator::Stack(Stack {
            // The narrower PBD and PBT take the lower gate strap of their slots.
            pfet: &[
                &[
                    RowOf::Pattern("cascode", 0),
                    RowOf::Pattern("cascode", 1),
                    RowOf::Pattern("cascode", 2),
                    RowOf::Pattern("cascode", 3),
                    RowOf::Pattern("cascode", 4),
                    RowOf::Pattern("cascode", 5),
                    RowOf::Pattern("balance", 0),
                ],
                &[RowOf::Pattern("mirror", 0)],
                &[RowOf::Pattern("mirror", 1)],
                &[RowOf::Bare("cascode_diode", "PCD"), RowOf::Pattern("balance_track", 0)],
            ],
            nfet: &[&[RowOf::Pattern("trim", 0)]],
            below: Some("nq_quad"),
            buses: &["PX1", "PX0", "PX2", "PCAS", "PG", "IBIAS", "TRACK", "CMT", "VC", "VDD", "INN", "OUTN", "OUTP", "INP"],
            outputs: &["OUTP", "OUTN"],
            pairs: &[("OUTN", "OUTP")],
            even: false,
            // VDD and PG low enough for the narrower PBD and PBT, then each
            // output between its own PX and the other output, all four from
            // the first column, so that both sides get like tracks
            order: &["VDD", "PG", "PX1", "OUTP", "OUTN", "PX2"],
            ties: false,
            joined: &[],
            mims: &[],
            beside: 0,
            over: true,
            returns: true,
        })),
    }
}

/// Deep-triode sense devices on the outputs against a reference pair on VC,
/// compared by a pfet pair whose PB side is the CMT diode. A VC replica sets
/// the triode currents through TRACK, so the sense drain follows the
/// overdrive at every corner. CSP and CSN couple the outputs' average into
/// node B and CA slows node A, so at 2 MHz the loop sees the capacitive
/// average rather than the triode pair. The tail and the balance sources of
/// every nq_gm on the outputs take a fixed part from IBIAS and a part from
/// TRACK, so the loop's gain falls with the mirror's speed at the bottom of
/// the VC window.
pub fn nq_cmfb() -> CellDesc {
    use Kind::{CapMim, NfetG5, PfetG5};
    CellDesc {
        name: "nq_cmfb",
        ports: &["VDD", "VSS", "OUTP", "OUTN", "VC", "IBIAS", "CMT", "TRACK"],
        groups: vec![
            placed("reference", PfetG5, "4", "4", 1, 2, "DAAD", Share::Drain, vec![letter("PR", 'A', &["IBIAS", "IBIAS", "VDD", "VDD"])]),
            group("tail", PfetG5, "4", "4", 1, 1, vec![device("PTF", &["T", "IBIAS", "VDD", "VDD"])]),
            placed("tail_track", PfetG5, "2", "4", 1, 6, "DAAAAAAD", Share::Drain, vec![letter("PTT", 'A', &["T", "TRACK", "VDD", "VDD"])]),
            placed("pair", PfetG5, "20", "1", 2, 1, "DABBAD", Share::Drain, vec![
                letter("PA", 'A', &["DUMP", "A", "T", "VDD"]),
                letter("PB", 'B', &["CMT", "B", "T", "VDD"]),
            ]),
            // Each of MCMT and MDMP as two units of half the width, so that
            // the pair can be common-centroid.
            crossed("pair_load", NfetG5, "2", "2", 2, "DABD/DBAD", &["A", "B"], vec![
                letter("MCMT", 'A', &["CMT", "CMT", "VSS", "VSS"]),
                letter("MDMP", 'B', &["DUMP", "DUMP", "VSS", "VSS"]),
            ]),
            group("vc_replica", NfetG5, "2.1", "4", 1, 1, vec![device("MREP", &["TRACK", "VC", "VSS", "VSS"])]),
            placed("track_diode", PfetG5, "2", "4", 1, 4, "DAAAAD", Share::Drain, vec![letter("PRD", 'A', &["TRACK", "TRACK", "VDD", "VDD"])]),
            crossed("triode_bias", PfetG5, "3.9", "12", 2, "DABD/DBAD", &["A", "B"], vec![
                letter("PTA", 'A', &["A", "TRACK", "VDD", "VDD"]),
                letter("PTB", 'B', &["B", "TRACK", "VDD", "VDD"]),
            ]),
            // Sense P and N against reference R: each row is off centre, and
            // the two rows cancel.
            crossed("sense", NfetG5, "1.26", "12", 1, "DNRD/DRPD", &["PN", "R"], vec![
                letter("MS1", 'P', &["A", "OUTP", "VSS", "VSS"]),
                letter("MS2", 'N', &["A", "OUTN", "VSS", "VSS"]),
                letter("MR1", 'R', &["B", "VC", "VSS", "VSS"]),
                letter("MR2", 'R', &["B", "VC", "VSS", "VSS"]),
            ]),
            placed("sense_filter", CapMim, "12", "12", 1, 1, "A", Share::Drain, vec![letter("CA", 'A', &["A", "VSS"])]),
            // Two units each, 0.6 % below the 9 um square's capacitance
            placed("average", CapMim, "6.3", "6.3", 1, 2, "PN/NP", Share::Drain, vec![
                letter("CSP", 'P', &["OUTP", "B"]),
                letter("CSN", 'N', &["OUTN", "B"]),
            ]),
        ],
        subcells: vec![],
        layout: Some(Generator::Stack(Stack {
            // The pair's slot holds the MIM arrays, and the sense rows stand
            // next to it below the n-well, so that the output buses stay short.
            pfet: &[
                &[RowOf::Pattern("reference", 0), RowOf::Bare("tail", "PTF")],
                &[RowOf::Pattern("triode_bias", 0)],
                &[RowOf::Pattern("triode_bias", 1)],
                &[RowOf::Pattern("tail_track", 0)],
                &[RowOf::Pattern("track_diode", 0)],
                &[RowOf::Pattern("pair", 0)],
            ],
            nfet: &[
                &[RowOf::Pattern("sense", 0)],
                &[RowOf::Pattern("sense", 1)],
                &[RowOf::Pattern("pair_load", 0), RowOf::Pattern("pair_load", 1)],
                &[RowOf::Bare("vc_replica", "MREP")],
            ],
            below: None,
            buses: &["T", "DUMP", "A", "B", "CMT", "VC", "OUTP", "IBIAS", "OUTN", "TRACK"],
            outputs: &["CMT", "TRACK"],
            pairs: &[("OUTN", "OUTP")],
            even: true,
            order: &["A", "B"],
            ties: true,
            joined: &[("sense", "A")],
            mims: &["sense_filter", "average"],
            beside: 5,
            over: false,
            returns: false,
        })),
    }
}

/// gm1 on the inputs, gm2 with its inputs crossed onto the outputs, one CMFB
/// for both, and four MIM units from each output to VSS.
pub fn nq_lpf() -> CellDesc {
    CellDesc {
        name: "nq_lpf",
        ports: &["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VC", "IBIAS"],
        groups: vec![group("load", Kind::CapMim, "7.05", "7.05", 1, 4, vec![device("CP", &["OUTP", "VSS"]), device("CN", &["OUTN", "VSS"])])],
        subcells: vec![
            Subcell { name: "G1", cell: "nq_gm", nets: &["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VC", "IBIAS", "CMT", "TRACK"] },
            Subcell { name: "G2", cell: "nq_gm", nets: &["VDD", "VSS", "OUTN", "OUTP", "OUTP", "OUTN", "VC", "IBIAS", "CMT", "TRACK"] },
            Subcell { name: "CM", cell: "nq_cmfb", nets: &["VDD", "VSS", "OUTP", "OUTN", "VC", "IBIAS", "CMT", "TRACK"] },
        ],
        layout: None,
    }
}

// ELABORATION

fn strings(nets: &[&str]) -> Vec<String> {
    nets.iter().map(|n| n.to_string()).collect()
}

fn check_nets(instance: String, of: String, terminals: &[&str], nets: &[&str]) -> Result<(), CellError> {
    if nets.len() == terminals.len() {
        return Ok(());
    }
    Err(CellError::NetCount { instance, of, terminals: strings(terminals), found: nets.len() })
}

pub fn elaborate(desc: &CellDesc) -> Result<Cell, CellError> {
    let mut instances = Vec::new();
    let mut matched = Vec::new();
    let mut dummies = 0;
    let mut mim_dummies = 0;

    // DEVICE GROUPS
    for group in &desc.groups {
        let device = |fingers| {
            Device::new(group.kind, group.w, group.l, fingers, group.multiplier)
                .map_err(|e| CellError::Device(format!("{} group {}", desc.name, group.name), e))
        };
        // Each repeat is its own instance line, so a line's device is one unit.
        let unit = Device { multiplier: 1, ..device(group.fingers)? };
        for member in &group.devices {
            let instance = format!("{} X{}", desc.name, member.name);
            check_nets(instance, group.kind.model(), group.kind.terminals(), member.nets)?;
        }
        if group.kind == Kind::CapMim && group.pattern.is_some() {
            instances.extend(mim_units(desc.name, group, &unit, &mut mim_dummies)?);
            continue;
        }
        let Some(place) = placement(desc.name, group)? else {
            for member in &group.devices {
                for k in 1..=group.multiplier {
                    instances.push(Instance { name: unit_name(member, group.multiplier, k), nets: strings(member.nets), device: unit.clone() });
                }
            }
            continue;
        };

        // Each row's devices in list order, then the row's dummies. A dummy's
        // drain is the column it shares with its finger, and its gate and
        // source are on the body net.
        let dummy = device(1)?;
        for (r, row) in place.rows.iter().enumerate() {
            for (m, name) in &place.units[r] {
                instances.push(Instance { name: name.clone(), nets: strings(group.devices[*m].nets), device: unit.clone() });
            }
            for i in (0..row.len()).filter(|&i| row[i] == DUMMY) {
                dummies += 1;
                let (shared, outer) = place.dummy_columns(r, i);
                let nets = vec![shared.into(), place.body.into(), outer.into(), place.body.into()];
                instances.push(Instance { name: format!("MD{dummies}"), nets, device: dummy.clone() });
            }
        }
        matched.push(MatchedGroup {
            name: group.name.into(),
            members: place.letters.iter().map(|l| (l.symbol, l.gate.to_string(), l.drain.to_string())).collect(),
            dummy_net: place.body.into(),
            sets: match group.centroid {
                Centroid::EachRow => None,
                Centroid::Sets(sets) => Some(strings(sets)),
            },
        });
    }

    // QUAD AND REPLICA
    // The replica's letters must share the quad's centroid as well as each
    // other's, on the same geometry.
    if let Some(Generator::Quad { replica: Some(replica), .. }) = &desc.layout {
        let find = |name: &str| matched.iter().find(|m: &&MatchedGroup| m.name == name);
        if let (Some(quad), Some(middle)) = (desc.groups.first().and_then(|g| find(g.name)), find(replica.middle)) {
            let lower = middle.members.iter().map(|(c, gate, drain)| (c.to_ascii_lowercase(), gate.clone(), drain.clone()));
            let members: Vec<(char, String, String)> = quad.members.iter().cloned().chain(lower).collect();
            let sets = members.iter().map(|(c, _, _)| c.to_string()).collect();
            let name = format!("{}_{}", quad.name, middle.name);
            matched.push(MatchedGroup { name, members, dummy_net: quad.dummy_net.clone(), sets: Some(sets) });
        }
    }

    // SUBCELLS
    for sub in &desc.subcells {
        let instance = format!("{} X{}", desc.name, sub.name);
        let of = describe(sub.cell).map_err(|_| CellError::UnknownSubcell { instance: instance.clone(), cell: sub.cell.into() })?;
        check_nets(instance, sub.cell.into(), of.ports, sub.nets)?;
    }

    // NAMES
    let mut ports = BTreeSet::new();
    if let Some(twice) = desc.ports.iter().find(|p| !ports.insert(**p)) {
        return Err(CellError::Ports(format!("{}: port {twice} is listed twice", desc.name)));
    }
    let mut seen = BTreeSet::new();
    for name in instances.iter().map(|i| i.name.as_str()).chain(desc.subcells.iter().map(|s| s.name)) {
        if !seen.insert(name) {
            return Err(CellError::DuplicateName { cell: desc.name.into(), name: format!("X{name}") });
        }
    }

    // LAYOUT
    let (layout, pins, placed) = match &desc.layout {
        None => (Layout::new(desc.name), Vec::new(), Vec::new()),
        Some(Generator::Quad { well, replica }) => {
            let (layout, pins) = draw_quad(desc, well, *replica)?;
            (layout, pins, Vec::new())
        }
        Some(Generator::Stack(stack)) => draw_stack(desc, stack)?,
    };
    if desc.layout.is_some() {
        let pin_names: BTreeSet<&str> = pins.iter().map(|p| p.name.as_str()).collect();
        if pin_names != ports {
            let pin_list: Vec<&str> = pin_names.into_iter().collect();
            return Err(CellError::Ports(format!(
                "{}: the layout has pins {} for ports {}",
                desc.name,
                pin_list.join(" "),
                desc.ports.join(" ")
            )));
        }
    }

    Ok(Cell {
        name: desc.name.into(),
        ports: strings(desc.ports),
        instances,
        subcells: desc.subcells.clone(),
        drawn: desc.layout.is_some(),
        layout,
        placed,
        pins,
        matched,
    })
}

/// The cell's shapes with those of every placed subcell, as one flat layout.
pub fn flatten(cell: &Cell) -> Result<Layout, CellError> {
    let mut flat = Layout::new(&cell.name);
    flat.append(&cell.layout, 0, 0);
    for place in &cell.placed {
        let sub = build(&place.cell)?;
        flat.append(&flatten(&sub)?, place.x, place.y);
    }
    Ok(flat)
}

// PLACEMENT PATTERNS

const DUMMY: char = 'D';

/// Which terminal of a finger sits on the column that it shares with a
/// dummy at the row's end. Sources sit on even columns for `Drain`, drains
/// for `Source`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Share {
    Drain,
    Source,
}

/// A letter of a pattern: its gate, drain and source nets.
struct Letter {
    symbol: char,
    gate: &'static str,
    drain: &'static str,
    source: &'static str,
}

struct Placement {
    rows: Vec<Vec<char>>,
    /// Net of every source and drain column of every row.
    columns: Vec<Vec<String>>,
    /// Devices of each row in list order, as the member's index and the line's name.
    units: Vec<Vec<(usize, String)>>,
    /// In the order of their first device.
    letters: Vec<Letter>,
    /// Gate and outer column of every dummy, and the body of every device.
    body: &'static str,
}

impl Placement {
    /// The column that a dummy shares with its finger, and its other column.
    fn dummy_columns(&self, row: usize, gate: usize) -> (&str, &str) {
        let (left, right) = (&self.columns[row][gate], &self.columns[row][gate + 1]);
        if gate > 0 && self.rows[row][gate - 1] != DUMMY { (left, right) } else { (right, left) }
    }

    fn letter(&self, symbol: char) -> &Letter {
        self.letters.iter().find(|l| l.symbol == symbol).expect("letters are checked")
    }
}

fn unit_name(member: &Member, multiplier: u32, k: u32) -> String {
    if multiplier == 1 { member.name.to_string() } else { format!("{}_{k}", member.name) }
}

fn placement(cell: &str, group: &Group) -> Result<Option<Placement>, CellError> {
    let fail = |message: String| Err(CellError::Pattern(format!("{cell} group {}: {message}", group.name)));
    let Some(pattern) = group.pattern else {
        if let Some(member) = group.devices.iter().find(|m| m.letter.is_some()) {
            return fail(format!("{} has a letter but the group has no pattern", member.name));
        }
        return Ok(None);
    };
    if !group.kind.is_mos() {
        return fail(format!("a pattern places MOS rows, not {}", group.kind.name()));
    }
    let Some(first) = group.devices.first() else {
        return fail("a pattern needs devices".into());
    };
    let body = first.nets[3];
    if let Some(member) = group.devices.iter().find(|m| m.nets[3] != body) {
        return fail(format!("{} has body {}, not {body} as the other devices", member.name, member.nets[3]));
    }

    // LETTERS
    let mut letters: Vec<Letter> = Vec::new();
    for member in &group.devices {
        let Some(symbol) = member.letter else {
            return fail(format!("{} has no letter", member.name));
        };
        if symbol == DUMMY || !symbol.is_ascii_uppercase() {
            return fail(format!("{} has letter '{symbol}', and letters are A to Z without D", member.name));
        }
        let [drain, gate, source, _] = [member.nets[0], member.nets[1], member.nets[2], member.nets[3]];
        match letters.iter().find(|l| l.symbol == symbol) {
            Some(l) if (l.gate, l.drain, l.source) != (gate, drain, source) => {
                return fail(format!("the devices of letter '{symbol}' differ in their nets"));
            }
            Some(_) => {}
            None => letters.push(Letter { symbol, gate, drain, source }),
        }
    }

    // ROWS
    let rows: Vec<Vec<char>> = pattern.split('/').map(|r| r.chars().collect()).collect();
    for (row, text) in rows.iter().zip(pattern.split('/')) {
        let n = row.len();
        if n < 3 || row[0] != DUMMY || row[n - 1] != DUMMY {
            return fail(format!("row '{text}' needs a dummy at each end"));
        }
        if let Some(c) = row.iter().find(|&&c| c != DUMMY && !letters.iter().any(|l| l.symbol == c)) {
            return fail(format!("row '{text}' holds '{c}', which no device has"));
        }
    }

    // CENTROID SETS
    if let Centroid::Sets(sets) = group.centroid {
        if sets.len() < 2 {
            return fail(format!("{} centroid sets compare nothing; a cross needs two or more", sets.len()));
        }
        for letter in &letters {
            let holding = sets.iter().filter(|set| set.contains(letter.symbol)).count();
            if holding != 1 {
                return fail(format!("letter '{}' is in {holding} centroid sets, not exactly one", letter.symbol));
            }
        }
        if let Some(c) = sets.iter().flat_map(|set| set.chars()).find(|&c| !letters.iter().any(|l| l.symbol == c)) {
            return fail(format!("centroid set letter '{c}' is no device's"));
        }
    }

    // UNITS
    // A letter's devices, each repeated by the multiplier, take its fingers
    // row by row, `fingers` at a time.
    let mut units = vec![Vec::new(); rows.len()];
    let fingers = group.fingers as usize;
    for letter in &letters {
        let mut names = Vec::new();
        for (m, member) in group.devices.iter().enumerate().filter(|(_, m)| m.letter == Some(letter.symbol)) {
            names.extend((1..=group.multiplier).map(|k| (m, unit_name(member, group.multiplier, k))));
        }
        let mut left = names.into_iter();
        let mut placed = 0;
        for (r, row) in rows.iter().enumerate() {
            let count = row.iter().filter(|&&c| c == letter.symbol).count();
            if count % fingers != 0 {
                return fail(format!("a row holds {count} fingers of '{}', not a whole number of devices of {fingers}", letter.symbol));
            }
            for _ in 0..count / fingers {
                match left.next() {
                    Some(unit) => units[r].push(unit),
                    None => placed += 1,
                }
            }
        }
        let short = left.count();
        if placed > 0 || short > 0 {
            let total: usize = rows.iter().map(|row| row.iter().filter(|&&c| c == letter.symbol).count()).sum();
            return fail(format!("letter '{}' has {total} fingers in the pattern, not {fingers} for each of its devices", letter.symbol));
        }
    }
    for row in &mut units {
        row.sort_by_key(|(m, _)| *m);
    }

    // COLUMNS
    // A column takes the terminal of every finger beside it, and the body
    // when no finger is beside it. Two nets on one column are refused.
    let sources_even = group.share == Share::Drain;
    let mut columns = Vec::new();
    for (row, text) in rows.iter().zip(pattern.split('/')) {
        let mut nets = Vec::new();
        for j in 0..=row.len() {
            let on_source = (j % 2 == 0) == sources_even;
            let beside: BTreeSet<&str> = [j.checked_sub(1), (j < row.len()).then_some(j)]
                .into_iter()
                .flatten()
                .filter(|&i| row[i] != DUMMY)
                .map(|i| {
                    let l = letters.iter().find(|l| l.symbol == row[i]).unwrap();
                    if on_source { l.source } else { l.drain }
                })
                .collect();
            match beside.len() {
                0 => nets.push(body.to_string()),
                1 => nets.push(beside.into_iter().next().unwrap().to_string()),
                _ => return fail(format!("row '{text}' puts two nets on column {j}: {}", beside.into_iter().collect::<Vec<_>>().join(" and "))),
            }
        }
        // A dummy needs exactly one finger beside it, whose terminal is not the body.
        for i in (0..row.len()).filter(|&i| row[i] == DUMMY) {
            let fingers_beside = [i.checked_sub(1), (i + 1 < row.len()).then_some(i + 1)].into_iter().flatten().filter(|&k| row[k] != DUMMY).count();
            if fingers_beside != 1 {
                return fail(format!("row '{text}' has a dummy at {i} beside {fingers_beside} fingers, and a dummy needs exactly one"));
            }
            let shared = if i > 0 && row[i - 1] != DUMMY { &nets[i] } else { &nets[i + 1] };
            if shared == body {
                return fail(format!("row '{text}' shorts the dummy at {i}: the finger beside it has {body} on their shared column"));
            }
        }
        columns.push(nets);
    }
    Ok(Some(Placement { rows, columns, units, letters, body }))
}

/// Unit lines of a MIM array: every member's units in list order, then a
/// line for each dummy of the ring, both plates on the common bottom net.
/// Signoff's LVS drops such a dummy from both netlists, but Netgen with the
/// kit's setup alone keeps it and needs it in the schematic, so it is written.
fn mim_units(cell: &str, group: &Group, unit: &Device, dummies: &mut usize) -> Result<Vec<Instance>, CellError> {
    let fail = |message: String| Err(CellError::Pattern(format!("{cell} group {}: {message}", group.name)));
    let pattern = group.pattern.expect("a placed group");
    if unit.w != unit.l {
        return fail(format!("a MIM array draws square units, not W = {} um and L = {} um", group.w, group.l));
    }
    let (inner, _) = mim::plan(pattern).map_err(|e| CellError::Pattern(format!("{cell} group {}: {e}", group.name)))?;
    let Some(first) = group.devices.first() else {
        return fail("a pattern needs devices".into());
    };
    let bottom = first.nets[1];
    if let Some(member) = group.devices.iter().find(|m| m.nets[1] != bottom) {
        return fail(format!("{} has its bottom plate on {}, and the array's one bottom plate is on {bottom}", member.name, member.nets[1]));
    }

    let mut lines = Vec::new();
    let mut letters: Vec<(char, &[&str])> = Vec::new();
    for member in &group.devices {
        let Some(symbol) = member.letter else {
            return fail(format!("{} has no letter", member.name));
        };
        match letters.iter().find(|(s, _)| *s == symbol) {
            Some((_, nets)) if *nets != member.nets => return fail(format!("the devices of letter '{symbol}' differ in their nets")),
            Some(_) => {}
            None => letters.push((symbol, member.nets)),
        }
        for k in 1..=group.multiplier {
            lines.push(Instance { name: unit_name(member, group.multiplier, k), nets: strings(member.nets), device: unit.clone() });
        }
    }
    if let Some(c) = inner.chars().find(|&c| c != '/' && !letters.iter().any(|(s, _)| *s == c)) {
        return fail(format!("the pattern holds '{c}', which no device has"));
    }
    for (symbol, _) in &letters {
        let drawn = inner.chars().filter(|c| c == symbol).count();
        let listed = group.devices.iter().filter(|m| m.letter == Some(*symbol)).count() * group.multiplier as usize;
        if drawn != listed {
            return fail(format!("letter '{symbol}' has {drawn} units in the pattern and {listed} devices"));
        }
    }
    for _ in pattern.chars().filter(|&c| c == mim::DUMMY) {
        *dummies += 1;
        lines.push(Instance { name: format!("CD{dummies}"), nets: vec![bottom.into(), bottom.into()], device: unit.clone() });
    }
    Ok(lines)
}

// QUAD LAYOUT

const ROW_GAP: Nm = 1500; // both rows' gate contacts, their straps and a shield between
const SHIELD: Nm = 140;
const TRACK: Nm = 400;
const INN_X: Nm = -1000;
const INP_X: Nm = -2000;
const CLEARANCE: Nm = 800;
const OUT_X: Nm = 1000;
const OUT_PITCH: Nm = 1200;
const COLUMN: Nm = 600;
const SOURCE_CUTS: Nm = 4; // via1 cuts where a row's sources meet the ring
const CROSS: Nm = 1000; // met2 of the crossing output, above and below the crossing

const _: () = {
    assert!(ROW_GAP - primitive::HEAD - primitive::ENDCAP >= POLY_2_SPACE);
    assert!(TRACK >= VIA_1A_SIZE + 2 * M2_5_VIA_ENC_DIR && TRACK >= VIA2_1A_SIZE + 2 * VIA2_5_M3_ENC_DIR);
    assert!(COLUMN >= M3_1_WIDTH && OUT_PITCH - COLUMN >= M3_2_SPACE);
};

/// One row of the quad cell: its fingers' gate nets (None for a dummy), the
/// net of every column, and the nets of its three tracks, bottom up.
struct Band {
    row: primitive::Row,
    x: Nm,
    y: Nm,
    w: Nm,
    gates: Vec<Option<&'static str>>,
    columns: Vec<String>,
    tracks: [String; 3],
}

fn draw_quad(desc: &CellDesc, well: &str, replica: Option<Replica>) -> Result<(Layout, Vec<Pin>), CellError> {
    let refuse = |message: &str| CellError::Pattern(format!("{}: {message}", desc.name));
    let expected = if replica.is_some() { 3 } else { 1 };
    let group = match desc.groups.first() {
        Some(group) if group.kind == Kind::NfetG5 && group.pattern.is_some() && desc.groups.len() == expected => group,
        _ => return Err(refuse("the quad generator draws one placed nfet_g5v0d10v5 group first, and with a replica its two groups")),
    };
    let place = placement(desc.name, group)?.expect("pattern given");
    if place.rows.len() != 2 || place.letters.len() != 2 {
        return Err(refuse("the quad generator draws two rows of two letters"));
    }
    let device = |group: &Group, fingers| {
        Device::new(group.kind, group.w, group.l, fingers, 1).map_err(|e| CellError::Device(format!("{} group {}", desc.name, group.name), e))
    };
    let quad = device(group, group.fingers)?;
    let mut layout = Layout::new(desc.name);
    let mut pins = Vec::new();
    let [outer, inner] = [&place.letters[0], &place.letters[1]];
    let column_of = |gate: &str| {
        if gate == outer.gate {
            Ok(INP_X)
        } else if gate == inner.gate {
            Ok(INN_X)
        } else {
            Err(refuse(&format!("gate net {gate} is neither input of the quad")))
        }
    };

    // ROWS
    // Every row's first letter is contacted above it and the second below
    // it, so each input gets one outer strap and one strap in every gap, and
    // the two inputs are mirror images about the middle. The replica's row
    // stands between the quad's rows, and its end devices above and below
    // them. Dummies are tied to the outer column.
    let pattern_band = |place: &Placement, r: usize, dummy_sides: [Side; 2]| {
        let letters = &place.rows[r];
        let last = letters.len() - 1;
        let gates: Vec<Gate> = letters
            .iter()
            .enumerate()
            .map(|(i, &c)| match c {
                DUMMY if i == 0 => Gate { side: dummy_sides[0], tie: Some(0) },
                DUMMY => Gate { side: dummy_sides[1], tie: Some(last + 1) },
                c if c == place.letters[0].symbol => Gate { side: Side::Top, tie: None },
                _ => Gate { side: Side::Bottom, tie: None },
            })
            .collect();
        let nets = letters.iter().map(|&c| (c != DUMMY).then(|| place.letter(c).gate)).collect();
        let drains = [place.letters[0].drain.to_string(), place.body.to_string(), place.letters[1].drain.to_string()];
        (gates, nets, place.columns[r].clone(), drains)
    };
    let (w, l) = (quad.w, quad.l);
    let mut plans = Vec::new();
    let ends = match replica {
        None => None,
        Some(Replica { middle, ends }) => {
            let find = |name: &str| desc.groups.iter().find(|g| g.name == name).ok_or_else(|| refuse(&format!("no replica group {name}")));
            let (middle, ends) = (find(middle)?, find(ends)?);
            let middle_place = placement(desc.name, middle)?.ok_or_else(|| refuse("the replica's middle group has no pattern"))?;
            let middle_device = device(middle, middle.fingers)?;
            if middle_place.rows.len() != 1 || middle.kind != group.kind || (middle_device.w, middle_device.l) != (w, l) {
                return Err(refuse("the replica's middle group is one row of the quad's fingers"));
            }
            if ends.pattern.is_some() || ends.devices.len() != 2 || ends.fingers * ends.multiplier != 1 || ends.kind != group.kind {
                return Err(refuse("the replica's end group has two one-finger devices without a pattern"));
            }
            Some((middle_place, ends, device(ends, 1)?))
        }
    };
    let end_band = |member: &Member, side: Side| {
        let nets = member.nets;
        let tracks = [nets[0].to_string(), nets[2].to_string(), nets[0].to_string()];
        (vec![Gate { side, tie: None }], vec![Some(nets[1])], vec![nets[2].to_string(), nets[0].to_string()], tracks)
    };
    if let Some((_, ends, end)) = &ends {
        plans.push((end_band(&ends.devices[0], Side::Bottom), end.w, end.l));
    }
    plans.push((pattern_band(&place, 0, [Side::Top, Side::Top]), w, l));
    if let Some((middle_place, _, _)) = &ends {
        plans.push((pattern_band(middle_place, 0, [Side::Top, Side::Bottom]), w, l));
    }
    plans.push((pattern_band(&place, 1, [Side::Bottom, Side::Bottom]), w, l));
    if let Some((_, ends, end)) = &ends {
        plans.push((end_band(&ends.devices[1], Side::Top), end.w, end.l));
    }
    let quad_width = primitive::mos_row(w, l, &vec![Gate { side: Side::Top, tie: None }; place.rows[0].len()]).diff.width();
    let mut bands = Vec::new();
    let mut top = 0;
    for ((gates, nets, columns, tracks), w, l) in plans {
        let row = primitive::mos_row(w, l, &gates);
        if (quad_width - row.diff.width()) % (2 * GRID) != 0 {
            return Err(refuse("a replica row cannot be centred on the quad's rows on the grid"));
        }
        let x = (quad_width - row.diff.width()) / 2;
        let y = top - w;
        top = y - ROW_GAP;
        bands.push(Band { row, x, y, w, gates: nets, columns, tracks });
    }
    for band in &bands {
        layout.append(&band.row.layout, band.x, band.y);
        let diff = band.row.diff.shift(band.x, band.y);
        layout.add(NSDM, diff.grow(NSDM_PSDM_DIFF_ENC));
        layout.add(HVNTM, diff.grow(HVNTM_MV_NDIFF_ENC));
    }

    // GATE STRAPS
    // Heads of one net on either side of a gap share one strap. Every strap
    // runs from the outer column to the last gate head, and both columns span
    // every strap, so that each input's met1 and met3 are as long as the
    // other's and cross the same number of the other's straps.
    let mut gaps: Vec<BTreeMap<&str, Rect>> = vec![BTreeMap::new(); bands.len() + 1];
    for (b, band) in bands.iter().enumerate() {
        for (head, net) in band.row.heads.iter().zip(&band.gates) {
            let (Some(head), Some(net)) = (head, net) else { continue };
            let head = head.shift(band.x, band.y);
            let gap = if head.y0 >= band.y + band.w { b } else { b + 1 };
            gaps[gap].entry(net).and_modify(|r| *r = r.union(&head)).or_insert(head);
        }
    }
    let heads: Vec<(&str, Rect)> = gaps.iter().flat_map(|g| g.iter().map(|(n, r)| (*n, *r))).collect();
    if heads.is_empty() {
        return Err(refuse("a letter has no fingers"));
    }
    let right = heads.iter().map(|(_, h)| h.x1).max().unwrap() + M1_5_MCON_ENC_DIR;
    let left = INP_X - route::VIA_PAD[1] / 2;
    let cy = |r: Rect| (r.y0 + r.y1) / 2;
    let mut strap_ys = Vec::new();
    for (net, h) in &heads {
        let strap = Rect::new(left, h.y0 - M1_5_MCON_ENC_DIR, right, h.y1 + M1_5_MCON_ENC_DIR);
        layout.add(MET1, strap);
        route::via_stack(&mut layout, column_of(net)?, snap(cy(strap)), 1, 3);
        strap_ys.push(snap(cy(strap)));
    }

    // A VSS shield runs between the two inputs' straps in every gap, so that
    // their coupling, which gm2 puts across the filter's outputs, goes to
    // ground instead. It reaches the left side of the ring.
    let mut shields = Vec::new();
    for gap in &gaps {
        if let [a, b] = gap.values().collect::<Vec<_>>()[..] {
            let (upper, lower) = if a.y0 > b.y0 { (a, b) } else { (b, a) };
            let middle = snap((upper.y0 + lower.y1) / 2);
            shields.push(Rect::new(0, middle - SHIELD / 2, right, middle + SHIELD / 2));
        }
    }
    let (low, high) = (*strap_ys.iter().min().unwrap(), *strap_ys.iter().max().unwrap());
    let input_column = |x: Nm| Rect::new(x - COLUMN / 2, low - COLUMN / 2, x + COLUMN / 2, high + COLUMN / 2);
    let (outer_column, inner_column) = (input_column(INP_X), input_column(INN_X));
    layout.add(MET3, outer_column);
    layout.add(MET3, inner_column);

    // LEFT COLUMN PLACES
    // The replica's drains leave on met3 columns left of the inputs, the
    // middle row's nearest.
    let mut left_nets: Vec<String> = Vec::new();
    for b in [2, 0, 4].into_iter().filter(|&b| b < bands.len() && bands.len() == 5) {
        for net in [&bands[b].tracks[0], &bands[b].tracks[2]] {
            if !left_nets.contains(net) {
                left_nets.push(net.clone());
            }
        }
    }
    let left_x = |net: &str| left_nets.iter().position(|n| n == net).map(|k| INP_X - (k as Nm + 1) * OUT_PITCH);

    // RINGS
    let core = layout.bbox().expect("rows drawn");
    let core = match left_nets.len() {
        0 => core,
        k => core.union(&Rect::new(INP_X - k as Nm * OUT_PITCH - COLUMN / 2, core.y0, core.x0, core.y1)),
    };
    let ptap = primitive::tap_ring(&mut layout, core.grow(CLEARANCE), Tap::P);
    let deep = primitive::deep_nwell(&mut layout, ptap.outer);
    layout.add(HVI, deep.nwell_outer);
    for shield in shields {
        layout.add(MET1, Rect::new(ptap.metal[2].x0, shield.y0, shield.x1, shield.y1));
    }

    // SOURCE AND DRAIN TRACKS
    // The quad's drains run right to the output columns, the replica's left
    // to theirs, and every row's sources right onto the ring through a column
    // of via1 cuts, the same for the quad and the replica.
    // Beside the quad's rows OUTP takes the column nearer the deep n-well,
    // and above the top row the columns cross into the buses' order, where
    // OUTN is nearer. The column beside the well has part of its fringe
    // capacitance to VDD instead of VSS, so with OUTN nearer all the way the
    // extracted nq_gm had less on OUTN to VSS than on OUTP.
    let crossing = (bands.len() == 5).then(|| {
        let top = bands[1].y + snap(bands[1].w * 5 / 6);
        top + TRACK + M2_2_SPACE + CROSS
    });
    let out_x = |net: &str, lower: bool| {
        let order = if lower { [inner.drain, outer.drain] } else { [outer.drain, inner.drain] };
        let k = order.iter().position(|&d| d == net).unwrap_or(0) as Nm;
        deep.nwell_outer.x1 + OUT_X + k * OUT_PITCH
    };
    let vss_x = (ptap.metal[3].x0 + ptap.metal[3].x1) / 2;
    let mut out_tracks: Vec<(String, Rect)> = Vec::new();
    let mut lower_tracks: Vec<(String, Nm)> = Vec::new();
    for band in &bands {
        for (k, net) in band.tracks.iter().enumerate() {
            let ty = band.y + snap(band.w * (2 * k as Nm + 1) / 6);
            let (mut x0, mut x1) = (Nm::MAX, Nm::MIN);
            for (j, cx) in band.row.columns.iter().enumerate() {
                if band.columns[j] == *net {
                    let cx = cx + band.x;
                    layout.add(VIA1, route::square(cx, ty, VIA_1A_SIZE));
                    x0 = x0.min(cx - route::VIA_PAD[1] / 2);
                    x1 = x1.max(cx + route::VIA_PAD[1] / 2);
                }
            }
            if x0 == Nm::MAX {
                return Err(refuse(&format!("a row has no column of its track net {net}")));
            }
            if *net == place.body {
                layout.add(MET2, Rect::new(x0, ty - TRACK / 2, vss_x + COLUMN / 2, ty + TRACK / 2));
                route::via_array(&mut layout, vss_x, ty, 1, 2, SOURCE_CUTS, false);
            } else if let Some(lx) = left_x(net) {
                layout.add(MET2, Rect::new(lx - COLUMN / 2, ty - TRACK / 2, x1, ty + TRACK / 2));
                layout.add(VIA2, route::square(lx, ty, VIA2_1A_SIZE));
                out_tracks.push((net.to_string(), Rect::new(lx, ty, lx, ty)));
            } else {
                // Both outputs' tracks run to the farther column, so that they
                // carry the same met2.
                let far = out_x(inner.drain, false).max(out_x(outer.drain, false));
                let track = Rect::new(x0, ty - TRACK / 2, far + COLUMN / 2, ty + TRACK / 2);
                layout.add(MET2, track);
                let lower = crossing.is_some_and(|t| ty < t);
                layout.add(VIA2, route::square(out_x(net, lower), ty, VIA2_1A_SIZE));
                if lower {
                    lower_tracks.push((net.to_string(), ty));
                } else {
                    out_tracks.push((net.to_string(), track));
                }
            }
        }
    }

    // OUTPUT CROSSING
    // The output that moves right goes over on met3, the other under it on
    // met2 between two via2 stacks. The upper columns are the pins.
    let mut upper_from: BTreeMap<String, Nm> = BTreeMap::new();
    if let Some(t) = crossing {
        let top_of = |ys: &[(String, Nm)], at: Nm| ys.iter().map(|(_, y)| *y).filter(|y| *y > at).min();
        let bottom_of = |ys: &[(String, Nm)], at: Nm| ys.iter().map(|(_, y)| *y).filter(|y| *y < at).max();
        let met2_ys: Vec<(String, Nm)> = out_tracks
            .iter()
            .filter(|(n, _)| left_x(n).is_none())
            .map(|(n, r)| (n.clone(), cy(*r)))
            .chain(lower_tracks.iter().cloned())
            .collect();
        let room = match (bottom_of(&met2_ys, t), top_of(&met2_ys, t)) {
            (Some(below), above) => {
                below + TRACK / 2 + M2_2_SPACE <= t - CROSS - TRACK / 2 && above.is_none_or(|a| t + CROSS + TRACK / 2 + M2_2_SPACE <= a - TRACK / 2)
            }
            _ => false,
        };
        if !room {
            return Err(refuse("no room for the output crossing above the quad's rows"));
        }
        for net in [outer.drain, inner.drain] {
            let (from, to) = (out_x(net, true), out_x(net, false));
            let y0 = lower_tracks.iter().filter(|(n, _)| n == net).map(|(_, y)| *y).min().ok_or_else(|| refuse("an output has no track below the crossing"))?;
            if to > from {
                layout.add(MET3, Rect::new(from - COLUMN / 2, y0 - COLUMN / 2, from + COLUMN / 2, t + COLUMN / 2));
                layout.add(MET3, Rect::new(from - COLUMN / 2, t - COLUMN / 2, to + COLUMN / 2, t + COLUMN / 2));
                upper_from.insert(net.to_string(), t - COLUMN / 2);
            } else {
                let (low, high) = (t - CROSS, t + CROSS);
                layout.add(MET3, Rect::new(from - COLUMN / 2, y0 - COLUMN / 2, from + COLUMN / 2, low + COLUMN / 2));
                route::via_stack(&mut layout, from, low, 2, 3);
                layout.add(MET2, Rect::new(to - TRACK / 2, low - TRACK / 2, from + TRACK / 2, low + TRACK / 2));
                layout.add(MET2, Rect::new(to - TRACK / 2, low - TRACK / 2, to + TRACK / 2, high + TRACK / 2));
                route::via_stack(&mut layout, to, high, 2, 3);
                upper_from.insert(net.to_string(), high - COLUMN / 2);
            }
        }
    }

    // PINS
    for net in [outer.drain, inner.drain].into_iter().map(String::from).chain(left_nets.iter().cloned()) {
        let x = left_x(&net).unwrap_or_else(|| out_x(&net, false));
        let mut ys: Vec<Nm> = out_tracks.iter().filter(|(n, _)| *n == net).map(|(_, t)| cy(*t)).collect();
        ys.extend(crossing.filter(|_| upper_from.contains_key(&net)).map(|t| t + CROSS + COLUMN));
        let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        let y0 = upper_from.get(&net).copied().unwrap_or(y0 - COLUMN / 2);
        let column = Rect::new(x - COLUMN / 2, y0, x + COLUMN / 2, y1 + COLUMN / 2);
        layout.add(MET3, column);
        route::pin(&mut layout, &mut pins, &net, 3, column, Direction::Output, Use::Signal);
    }
    route::pin(&mut layout, &mut pins, outer.gate, 3, outer_column, Direction::Input, Use::Signal);
    route::pin(&mut layout, &mut pins, inner.gate, 3, inner_column, Direction::Input, Use::Signal);
    route::pin(&mut layout, &mut pins, well, 1, deep.ring.metal[1], Direction::Inout, Use::Power);
    route::pin(&mut layout, &mut pins, place.body, 1, ptap.metal[1], Direction::Inout, Use::Ground);

    // ORIGIN AT THE LOWER LEFT
    let bbox = layout.bbox().expect("cell drawn");
    let mut placed = Layout::new(desc.name);
    placed.append(&layout, -bbox.x0, -bbox.y0);
    for pin in &mut pins {
        pin.rect = pin.rect.shift(-bbox.x0, -bbox.y0);
    }
    Ok((placed, pins))
}

// STACKED ROWS

const ROW_CLEAR: Nm = 800; // row to the rung beside it
const SIDE_CLEAR: Nm = 800;
const WELL_OVER_TAP: Nm = 400; // diff/tap.19
const WELL_TO_RUNG: Nm = 1000;
const JOG_SPACE: Nm = 3200; // the subcell's input jogs under the last rung
const JOG_INN: Nm = 1000;
const JOG_INP: Nm = 2000;
const JOG_PITCH: Nm = 1000; // jogs of the subcell's other pins, below the inputs'
const SUBCELL_WIRED: [&str; 6] = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN"];
const CHANNEL_CLEAR: Nm = 1000;
const BUS_PITCH: Nm = 1200;
const BUS: Nm = 600;
const OUTER_CLEAR: Nm = 1000;
const CHANNEL_END: Nm = 3000; // keeps the outer ring off the last buses
const PIN_LENGTH: Nm = 1200;
const RETURN_HALF: Nm = 500; // half the widest body track
const RETURN_CUTS: Nm = 4; // via1 cuts at each end of a body track

const _: () = {
    assert!(BUS >= route::VIA_PAD[3] && BUS_PITCH - BUS >= M3_2_SPACE);
    assert!(JOG_INP - JOG_INN >= primitive::TRACK + 2 * M3_2_SPACE && JOG_SPACE - JOG_INP >= primitive::TRACK);
};

struct RowPlan {
    pfet: bool,
    w: Nm,
    l: Nm,
    body: String,
    gates: Vec<Option<String>>,
    columns: Vec<String>,
}

fn plan_row(desc: &CellDesc, row: RowOf) -> Result<RowPlan, CellError> {
    let refuse = |message: String| CellError::Pattern(format!("{}: {message}", desc.name));
    let name = match row {
        RowOf::Pattern(g, _) | RowOf::Bare(g, _) => g,
    };
    let group = desc.groups.iter().find(|g| g.name == name).ok_or_else(|| refuse(format!("the floorplan names no group {name}")))?;
    let device = Device::new(group.kind, group.w, group.l, group.fingers, 1)
        .map_err(|e| CellError::Device(format!("{} group {}", desc.name, group.name), e))?;
    let pfet = group.kind == Kind::PfetG5;
    match row {
        RowOf::Pattern(_, r) => {
            let place = placement(desc.name, group)?.ok_or_else(|| refuse(format!("group {name} has no pattern")))?;
            let letters = place.rows.get(r).ok_or_else(|| refuse(format!("group {name} has no row {r}")))?;
            let gates = letters.iter().map(|&c| (c != DUMMY).then(|| place.letter(c).gate.to_string())).collect();
            Ok(RowPlan { pfet, w: device.w, l: device.l, body: place.body.into(), gates, columns: place.columns[r].clone() })
        }
        RowOf::Bare(_, member) => {
            let m = group.devices.iter().find(|m| m.name == member).ok_or_else(|| refuse(format!("group {name} has no {member}")))?;
            if group.pattern.is_some() {
                return Err(refuse(format!("group {name} has a pattern, so its rows are the pattern's")));
            }
            let n = (group.fingers * group.multiplier) as usize;
            let columns = (0..=n).map(|j| if j % 2 == 0 { m.nets[2] } else { m.nets[0] }.to_string()).collect();
            Ok(RowPlan { pfet, w: device.w, l: device.l, body: m.nets[3].into(), gates: vec![Some(m.nets[1].to_string()); n], columns })
        }
    }
}

fn shift_row(row: primitive::Strapped, dx: Nm) -> primitive::Strapped {
    let mut layout = Layout::new(&row.layout.name);
    layout.append(&row.layout, dx, 0);
    primitive::Strapped {
        layout,
        diff: row.diff.shift(dx, 0),
        extent: row.extent.shift(dx, 0),
        ports: row.ports.into_iter().map(|(net, r)| (net, r.shift(dx, 0))).collect(),
        ties: row.ties.into_iter().map(|x| x + dx).collect(),
    }
}

/// One drawn slot: its rows, their height, their body net and kind.
struct Slot {
    row: primitive::Strapped,
    y: Nm,
    body: String,
    pfet: bool,
    of: &'static [RowOf],
}

/// Rows in two tap ladders, the subcell below, buses at the right. A row's
/// body tracks run left onto its ladder's side, or its body columns are tied
/// to the tap below it, and every other net runs right to its bus.
fn draw_stack(desc: &CellDesc, stack: &Stack) -> Result<(Layout, Vec<Pin>, Vec<Placed>), CellError> {
    let refuse = |message: String| CellError::Pattern(format!("{}: {message}", desc.name));
    let strapped = |slot: &[RowOf], pfet: bool| -> Result<(primitive::Strapped, String), CellError> {
        let plans = slot.iter().map(|row| plan_row(desc, *row)).collect::<Result<Vec<_>, _>>()?;
        let first = plans.first().ok_or_else(|| refuse("a slot of the floorplan holds no row".into()))?;
        if plans.iter().any(|plan| plan.pfet != pfet) {
            return Err(refuse("a row stands in the ladder of the other device kind".into()));
        }
        if let Some(other) = plans.iter().find(|plan| plan.body != first.body) {
            return Err(refuse(format!("rows side by side have the bodies {} and {}", first.body, other.body)));
        }
        let nets: Vec<primitive::RowNets> = plans
            .iter()
            .map(|plan| primitive::RowNets {
                gates: plan.gates.iter().map(|g| g.as_deref()).collect(),
                columns: plan.columns.iter().map(String::as_str).collect(),
            })
            .collect();
        let rows: Vec<(Nm, Nm, &primitive::RowNets)> = plans.iter().zip(&nets).map(|(plan, n)| (plan.l, plan.w, n)).collect();
        let full: Vec<&str> = stack.pairs.iter().flat_map(|(a, b)| [*a, *b]).collect();
        let straps = primitive::Straps { tied: stack.ties.then_some(first.body.as_str()), full: &full, order: stack.order };
        let row = primitive::strapped_rows(pfet, &rows, straps).map_err(|e| refuse(e.to_string()))?;
        Ok((row, first.body.clone()))
    };
    let mut layout = Layout::new(desc.name);
    let mut pins = Vec::new();
    let right_end = |row: &primitive::Strapped| row.diff.x1 + primitive::STRAP_RUN + route::VIA_PAD[1] / 2;

    // PFET LADDER
    let mut rows = Vec::new();
    let (mut y, mut rungs) = (0, Vec::new());
    for (k, slot) in stack.pfet.iter().enumerate() {
        let (row, body) = strapped(slot, true)?;
        if k > 0 {
            rungs.push(y - RING_WIDTH);
            y -= RING_WIDTH;
        }
        let dy = y - ROW_CLEAR - row.extent.y1;
        y = row.extent.y0 + dy - ROW_CLEAR;
        rows.push(Slot { row, y: dy, body, pfet: true, of: slot });
    }
    // Rows end at the bus channel, so that their tracks to the buses stay short
    let x1 = rows.iter().map(|s| right_end(&s.row)).max().ok_or_else(|| refuse("no pfet rows".into()))?;
    let mut rows: Vec<Slot> = rows
        .into_iter()
        .map(|s| {
            let dx = x1 - right_end(&s.row);
            Slot { row: shift_row(s.row, dx), ..s }
        })
        .collect();
    let x0 = rows.iter().map(|s| s.row.extent.x0).min().unwrap();
    let pladder = primitive::tap_ladder(&mut layout, Rect::new(x0 - SIDE_CLEAR, y, x1 + SIDE_CLEAR, 0), &rungs, Tap::N);
    let nwell = pladder.outer.grow(WELL_OVER_TAP);
    layout.add(NWELL, nwell);

    // NFET ROWS
    let mut y = nwell.y0 - WELL_TO_RUNG - RING_WIDTH;
    let mut nrungs = vec![y];
    for slot in stack.nfet {
        let (row, body) = strapped(slot, false)?;
        let dx = (x1 - right_end(&row)).max(0);
        let row = shift_row(row, dx);
        let dy = y - ROW_CLEAR - row.extent.y1;
        y = row.extent.y0 + dy - ROW_CLEAR - RING_WIDTH;
        nrungs.push(y);
        rows.push(Slot { row, y: dy, body, pfet: false, of: slot });
    }
    let last_rung = Rect::new(0, y, 0, y + RING_WIDTH);

    // BODY TIES
    // Each tied column's li runs down into the rung or ring side below its row.
    for slot in &mut rows {
        let bottom = slot.row.extent.y0 - ROW_CLEAR - RING_WIDTH / 2;
        primitive::tie_down(&mut slot.row, bottom);
    }

    // BUSES AND SUBCELL
    // Over the rows, the last bus ends where the rows' tracks end.
    let channel = if stack.over {
        x1 - BUS / 2 - (stack.buses.len() as Nm - 1) * BUS_PITCH
    } else {
        rows.iter().map(|s| right_end(&s.row)).max().unwrap().max(pladder.outer.x1) + CHANNEL_CLEAR
    };
    let bus_x = |net: &str| stack.buses.iter().position(|b| *b == net).map(|k| channel + k as Nm * BUS_PITCH);
    let bus = |net: &str| bus_x(net).ok_or_else(|| refuse(format!("net {net} has no bus")));
    let center_x = |r: Rect| (r.x0 + r.x1) / 2;
    let center_y = |r: Rect| (r.y0 + r.y1) / 2;
    let mut content = nwell;
    for s in &rows {
        content = content.union(&s.row.extent.shift(0, s.y));
    }
    let below = match stack.below {
        Some(name) => {
            let sub = build(name)?;
            let sub_box = flatten(&sub)?.bbox().ok_or_else(|| refuse(format!("{name} is empty")))?;
            let sub_pin = |pin: &str| {
                sub.pins.iter().find(|p| p.name == pin).map(|p| p.rect).ok_or_else(|| refuse(format!("{name} has no pin {pin}")))
            };
            let dx = bus("OUTN")? - center_x(sub_pin("OUTN")?);
            let extra: Vec<&str> = describe(name)?.ports.iter().copied().filter(|p| !SUBCELL_WIRED.contains(p)).collect();
            let dy = last_rung.y0 - JOG_SPACE - extra.len() as Nm * JOG_PITCH - sub_box.y1;
            if center_x(sub_pin("OUTP")?) + dx != bus("OUTP")? {
                return Err(refuse(format!("the OUTN and OUTP columns of {name} are not one bus pitch apart")));
            }
            content = content.union(&sub_box.shift(dx, dy));
            Some((name, sub, dx, dy, extra))
        }
        None => None,
    };
    let placed: Vec<Placed> = below.iter().map(|(name, _, dx, dy, _)| Placed { cell: name.to_string(), x: *dx, y: *dy }).collect();

    // OUTER LADDER
    // With nothing below the rows, the ring's bottom side takes the last rung's place.
    let last_bus = channel + (stack.buses.len() as Nm - 1) * BUS_PITCH + BUS / 2;
    let bottom = if below.is_some() {
        content.y0 - OUTER_CLEAR
    } else {
        nrungs.pop();
        last_rung.y1
    };
    let right = if stack.over { content.x1 + OUTER_CLEAR } else { content.x1.max(last_bus + CHANNEL_END) };
    let inner = Rect::new(content.x0 - OUTER_CLEAR, bottom, right, content.y1 + OUTER_CLEAR);
    let nladder = primitive::tap_ladder(&mut layout, inner, &nrungs, Tap::P);
    layout.add(HVI, nladder.outer.grow(DIFFTAP_22_HVI_ENC));

    // JOINED ROWS
    // The group's rows are joined on met2 at their left ends, and only the
    // top row's track runs on to the bus, so the net of these rows meets the
    // rest of its net through one via.
    let mut reach: BTreeMap<String, Vec<Nm>> = BTreeMap::new();
    let mut joined = BTreeSet::new();
    for &(group, net) in stack.joined {
        let holds = |s: &Slot| s.of.iter().any(|r| matches!(r, RowOf::Pattern(g, _) | RowOf::Bare(g, _) if *g == group));
        let ports: Vec<(usize, usize, Rect)> = rows
            .iter()
            .enumerate()
            .filter(|(_, s)| holds(s))
            .flat_map(|(i, s)| s.row.ports.iter().enumerate().filter(|(_, (n, _))| n == net).map(move |(p, (_, r))| (i, p, r.shift(0, s.y))))
            .collect();
        if ports.len() < 2 {
            return Err(refuse(format!("group {group} has {} tracks of {net} to join, and a join needs two or more", ports.len())));
        }
        let left = rows.iter().filter(|s| holds(s)).map(|s| s.row.diff.x0).min().unwrap();
        let x = left + primitive::SD / 2;
        let (lo, hi) = (ports.iter().map(|p| center_y(p.2)).min().unwrap(), ports.iter().map(|p| center_y(p.2)).max().unwrap());
        let riser = Rect::new(x - primitive::TRACK / 2, lo - primitive::TRACK / 2, x + primitive::TRACK / 2, hi + primitive::TRACK / 2);
        let keep_out = riser.grow(M2_2_SPACE);
        for (i, s) in rows.iter().enumerate() {
            for (p, (other, r)) in s.row.ports.iter().enumerate() {
                if !ports.iter().any(|q| (q.0, q.1) == (i, p)) && r.shift(0, s.y).overlaps(&keep_out) {
                    return Err(refuse(format!("the join of {net} in group {group} would cross the track of {other}")));
                }
            }
        }
        layout.add(MET2, riser);
        for (i, p, r) in &ports {
            layout.add(MET2, Rect::new(riser.x0, r.y0, r.x1, r.y1));
            joined.insert((*i, *p));
        }
        let top = ports.iter().map(|p| p.2).max_by_key(|r| r.y0).unwrap();
        let (bx, cy) = (bus(net)?, center_y(top));
        layout.add(MET2, Rect::new(top.x0, top.y0, bx + route::VIA_PAD[2] / 2, top.y1));
        route::via_stack(&mut layout, bx, cy, 2, 3);
        // The bus still runs past every joined row, so that it crosses the
        // other tracks of those rows alike.
        reach.entry(net.to_string()).or_default().extend(ports.iter().map(|p| center_y(p.2)));
    }

    // MIM ARRAYS
    let mut tracks = Vec::new();
    if !stack.mims.is_empty() {
        let slot = rows.get(stack.beside).filter(|s| s.pfet).ok_or_else(|| refuse(format!("no pfet slot {} for the MIM arrays", stack.beside)))?;
        let room = Rect::new(pladder.left.x1, slot.row.extent.y0 + slot.y - ROW_CLEAR, slot.row.extent.x0, slot.row.extent.y1 + slot.y + ROW_CLEAR);
        let busy: Vec<Rect> = slot.row.ports.iter().map(|(_, r)| r.shift(0, slot.y)).collect();
        let ground = desc.ports.get(1).copied().unwrap_or_default();
        let block = draw_mims(desc, stack.mims, room, &busy, ground).map_err(refuse)?;
        layout.append(&block.layout, 0, 0);
        for (net, y, x0) in block.tracks {
            if net == ground {
                let sx = center_x(nladder.left);
                layout.add(MET2, Rect::new(sx - route::VIA_PAD[1] / 2, y - primitive::TRACK / 2, x0, y + primitive::TRACK / 2));
                route::via_stack(&mut layout, sx, y, 1, 2);
            } else {
                tracks.push((net, y, x0));
            }
        }
    }
    for (net, cy, x0) in tracks {
        let bx = bus(&net)?;
        let end = stack.pairs.iter().find(|(a, b)| *a == net || *b == net).map_or(Ok(bx), |(a, b)| Ok::<Nm, CellError>(bus(a)?.max(bus(b)?)))?;
        layout.add(MET2, Rect::new(x0, cy - primitive::TRACK / 2, end + route::VIA_PAD[2] / 2, cy + primitive::TRACK / 2));
        route::via_stack(&mut layout, bx, cy, 2, 3);
        reach.entry(net).or_default().push(cy);
    }

    // ROW PORTS
    for (i, s) in rows.iter().enumerate() {
        layout.append(&s.row.layout, 0, s.y);
        let side = if s.pfet { pladder.left } else { nladder.left };
        for (p, (net, rect)) in s.row.ports.iter().enumerate() {
            if joined.contains(&(i, p)) {
                continue;
            }
            let r = rect.shift(0, s.y);
            let cy = center_y(r);
            if *net == s.body && stack.returns {
                let far = if s.pfet { pladder.right } else { nladder.right };
                let half = s
                    .row
                    .ports
                    .iter()
                    .filter(|(other, _)| other != net)
                    .map(|(_, q)| q.shift(0, s.y))
                    .map(|q| if q.y0 >= cy { q.y0 - cy } else { cy - q.y1 } - M2_2_SPACE)
                    .fold(RETURN_HALF, Nm::min);
                let half = snap(half).max(primitive::TRACK / 2);
                layout.add(MET2, Rect::new(center_x(side), cy - half, center_x(far), cy + half));
                for x in [center_x(side), center_x(far)] {
                    return_cuts(&mut layout, x, cy);
                }
                continue;
            }
            if *net == s.body {
                let sx = center_x(side);
                layout.add(MET2, Rect::new(sx - route::VIA_PAD[1] / 2, r.y0, r.x1, r.y1));
                route::via_stack(&mut layout, sx, cy, 1, 2);
                continue;
            }
            let bx = bus(net)?;
            let end = stack.pairs.iter().find(|(a, b)| a == net || b == net).map_or(Ok(bx), |(a, b)| Ok::<Nm, CellError>(bus(a)?.max(bus(b)?)))?;
            let reach_x = (end + route::VIA_PAD[2] / 2).max(r.x1);
            layout.add(MET2, Rect::new(r.x0.min(bx - route::VIA_PAD[2] / 2), r.y0, reach_x, r.y1));
            route::via_stack(&mut layout, bx, cy, 2, 3);
            reach.entry(net.clone()).or_default().push(cy);
        }
    }

    if let Some((name, sub, dx, dy, extra)) = &below {
        let sub_pin = |pin: &str| {
            sub.pins.iter().find(|p| p.name == pin).map(|p| p.rect).ok_or_else(|| refuse(format!("{name} has no pin {pin}")))
        };
        let sub_at = |r: Rect| r.shift(*dx, *dy);

        // SUBCELL NETS
        // The output columns carry on as the buses. Each input climbs in met3
        // from the top of its column to a met2 jog, and both jogs run from
        // the outer column to the farther input bus, so that they are as long
        // as each other and cross the same buses.
        for net in ["OUTN", "OUTP"] {
            reach.entry(net.into()).or_default().push(sub_at(sub_pin(net)?).y1 - BUS);
        }
        let inp = sub_at(sub_pin("INP")?);
        let inn = sub_at(sub_pin("INN")?);
        let jog_x0 = snap(center_x(inp).min(center_x(inn))) - route::VIA_PAD[2] / 2;
        let jog_x1 = bus("INP")?.max(bus("INN")?) + route::VIA_PAD[2] / 2;
        let shift = if extra.is_empty() { 0 } else { JOG_PITCH };
        for (net, pin, jog) in [("INP", inp, last_rung.y0 - JOG_INP - shift), ("INN", inn, last_rung.y0 - JOG_INN - shift)] {
            let x = snap(center_x(pin));
            layout.add(MET3, Rect::new(x - BUS / 2, pin.y1 - BUS, x + BUS / 2, jog + BUS / 2));
            route::via_stack(&mut layout, x, jog, 2, 3);
            let bx = bus(net)?;
            layout.add(MET2, Rect::new(jog_x0, jog - primitive::TRACK / 2, jog_x1, jog + primitive::TRACK / 2));
            route::via_stack(&mut layout, bx, jog, 2, 3);
            reach.entry(net.into()).or_default().push(jog);
        }

        // The subcell's other signal pins climb the same way to their own
        // jogs. The first runs above the inputs' jogs and the others below,
        // so that each input jog has a signal jog on either side and neither
        // lies next to the VSS rung.
        for (k, net) in extra.iter().enumerate() {
            let pin = sub_at(sub_pin(net)?);
            let depth = if k == 0 { JOG_INN } else { JOG_INP + shift + k as Nm * JOG_PITCH };
            let (x, jog, bx) = (snap(center_x(pin)), last_rung.y0 - depth, bus(net)?);
            layout.add(MET3, Rect::new(x - BUS / 2, pin.y1 - BUS, x + BUS / 2, jog + BUS / 2));
            route::via_stack(&mut layout, x, jog, 2, 3);
            layout.add(MET2, Rect::new(x.min(bx) - route::VIA_PAD[2] / 2, jog - primitive::TRACK / 2, x.max(bx) + route::VIA_PAD[2] / 2, jog + primitive::TRACK / 2));
            route::via_stack(&mut layout, bx, jog, 2, 3);
            reach.entry(net.to_string()).or_default().push(jog);
        }

        // SUPPLIES OF THE SUBCELL
        let vdd = sub_at(sub_pin("VDD")?);
        let bx = bus("VDD")?;
        if bx - route::VIA_PAD[3] / 2 < vdd.x0 || bx + route::VIA_PAD[3] / 2 > vdd.x1 {
            return Err(refuse(format!("the VDD bus misses the VDD pin of {name}")));
        }
        route::via_stack(&mut layout, bx, center_y(vdd), 1, 3);
        let ladder_y = center_y(pladder.rungs[0]);
        if stack.over {
            route::via_stack(&mut layout, bx, ladder_y, 1, 3);
        } else {
            let side_x = center_x(pladder.right);
            layout.add(MET2, Rect::new(side_x - route::VIA_PAD[1] / 2, ladder_y - primitive::TRACK / 2, bx + route::VIA_PAD[2] / 2, ladder_y + primitive::TRACK / 2));
            route::via_stack(&mut layout, side_x, ladder_y, 1, 2);
            route::via_stack(&mut layout, bx, ladder_y, 2, 3);
        }
        reach.entry("VDD".into()).or_default().extend([center_y(vdd), ladder_y]);
        let vss = sub_at(sub_pin("VSS")?);
        let vss_x = snap(center_x(vss));
        let rung_y = center_y(nladder.rungs[1]);
        // The subcell's whole source current passes here, so every level
        // takes a row of cuts along the ring side and along the rung.
        route::via_array(&mut layout, vss_x, center_y(vss), 1, 3, RETURN_CUTS, true);
        route::via_array(&mut layout, vss_x, rung_y, 1, 3, RETURN_CUTS, true);
        layout.add(MET3, Rect::new(vss_x - BUS / 2, center_y(vss) - BUS / 2, vss_x + BUS / 2, rung_y + BUS / 2));
    }

    // BUSES
    // A port with nothing on it in this cell still gets its bus and pin.
    let pin_floor = nrungs[0];
    if stack.even {
        for (a, b) in stack.pairs {
            let both: Vec<Nm> = [*a, *b].iter().flat_map(|n| reach.get(*n).cloned().unwrap_or_default()).collect();
            for net in [a, b] {
                reach.insert(net.to_string(), both.clone());
            }
        }
    }
    for net in stack.buses {
        let ys = reach.get(*net).cloned().unwrap_or_else(|| vec![pin_floor]);
        let hi = (*ys.iter().max().unwrap() + BUS / 2).max(pin_floor + PIN_LENGTH);
        let lo = (*ys.iter().min().unwrap() - BUS / 2).min(hi - PIN_LENGTH);
        let x = bus(net)?;
        let rect = Rect::new(x - BUS / 2, lo, x + BUS / 2, hi);
        layout.add(MET3, rect);
        if desc.ports.contains(net) && *net != "VDD" {
            let direction = if stack.outputs.contains(net) { Direction::Output } else { Direction::Input };
            route::pin(&mut layout, &mut pins, net, 3, Rect::new(rect.x0, hi - PIN_LENGTH, rect.x1, hi), direction, Use::Signal);
        } else if !desc.ports.contains(net) {
            layout.label(MET3_LABEL, net, x, snap((lo + hi) / 2));
        }
    }
    route::pin(&mut layout, &mut pins, "VDD", 1, *pladder.rungs.last().unwrap(), Direction::Inout, Use::Power);
    route::pin(&mut layout, &mut pins, "VSS", 1, *nladder.rungs.last().unwrap(), Direction::Inout, Use::Ground);

    // ORIGIN AT THE LOWER LEFT
    let mut all = layout.clone();
    if let Some((_, sub, dx, dy, _)) = &below {
        all.append(&flatten(sub)?, *dx, *dy);
    }
    let bbox = all.bbox().expect("cell drawn");
    let mut shifted = Layout::new(desc.name);
    shifted.append(&layout, -bbox.x0, -bbox.y0);
    for pin in &mut pins {
        pin.rect = pin.rect.shift(-bbox.x0, -bbox.y0);
    }
    let placed = placed.into_iter().map(|p| Placed { x: p.x - bbox.x0, y: p.y - bbox.y0, ..p }).collect();
    Ok((shifted, pins, placed))
}

/// A column of via1 cuts on a ladder side at x, centred on y, with its met2 pad.
fn return_cuts(layout: &mut Layout, x: Nm, y: Nm) {
    let span = RETURN_CUTS * VIA_1A_SIZE + (RETURN_CUTS - 1) * VIA_2_SPACE;
    let area = Rect::new(x - VIA_1A_SIZE / 2, y - span / 2, x + VIA_1A_SIZE / 2, y + span / 2);
    route::cuts(layout, VIA1, area, VIA_1A_SIZE, VIA_2_SPACE);
    let pad = Rect::new(x - RING_WIDTH / 2, y - span / 2 - M2_5_VIA_ENC_DIR, x + RING_WIDTH / 2, y + span / 2 + M2_5_VIA_ENC_DIR);
    layout.add(MET2, pad);
}

// MIM ARRAYS

const MIM_GAP: Nm = mim::GAP_MIN;
const MIM_SPACE: Nm = 2000; // plate to plate, capm.11 to the other plate with margin
const MIM_STUB: Nm = 500; // met4 from a plate's edge to its via3
const MIM_PAD_OFF: Nm = CAPM_11_M3_SPACE + 250; // tile edge to the first pad's centre
const MIM_LEVEL: Nm = 700; // track pitch above and below the arrays
const MIM_TAB: Nm = 1000; // bottom plate tab past the plate's edge
const MIM_ROOM: Nm = 300; // arrays and their tracks to the edge of the room

const _: () = {
    assert!(MIM_STUB >= VIA3_1_SIZE + 2 * M4_3_VIA3_ENC && route::VIA_PAD[3] >= VIA3_1_SIZE + 2 * VIA3_5_M3_ENC_DIR);
    assert!(MIM_LEVEL >= primitive::TRACK + M2_2_SPACE && MIM_LEVEL >= route::VIA_PAD[2] + M2_2_SPACE);
    assert!(MIM_SPACE + mim::MARGIN >= CAPM_11_M3_SPACE);
};

/// The drawn arrays and the met2 tracks that leave them to the right, or to
/// the left for the ground net: net, height and start. `tab` is the track of
/// the right bottom-plate tab.
struct MimBlock {
    layout: Layout,
    tracks: Vec<(String, Nm, Nm)>,
    tab: Option<usize>,
}

/// Arrays of the groups, left to right, at the right of `room`. Every unit of
/// the top row leaves upward and every unit of the bottom row downward (the
/// unit of a one-row array both ways, so that its net runs beside the outer
/// tracks above and below alike), on met4 to a via3 past capm.11, then on
/// met3 to its own track level; units farther left take levels farther out,
/// so no track crosses a riser. The
/// rightmost array's bottom plate leaves to the right on a tab, the
/// leftmost's to the left when it is on `ground`. The block is moved up or
/// down until no track comes near a track of `busy`.
fn draw_mims(desc: &CellDesc, names: &[&str], room: Rect, busy: &[Rect], ground: &str) -> Result<MimBlock, String> {
    // ARRAYS
    let mut arrays = Vec::new();
    for &name in names {
        let group = desc.groups.iter().find(|g| g.name == name).ok_or(format!("the floorplan names no group {name}"))?;
        if group.kind != Kind::CapMim {
            return Err(format!("group {name} is not cap_mim_m3_1, so it has no MIM array"));
        }
        let pattern = group.pattern.ok_or(format!("group {name} has no pattern for its MIM array"))?;
        let (inner, ring) = mim::plan(pattern).map_err(|e| format!("group {name}: {e}"))?;
        if ring || inner.split('/').count() > 2 {
            return Err(format!("group {name}: units leave through the top and bottom rows, so an array has two rows at most and no ring"));
        }
        let array = mim::mim_array(group.w, &inner, false, MIM_GAP).map_err(|e| format!("group {name}: {e}"))?;
        let tops: Vec<(char, String)> = group.devices.iter().filter_map(|m| Some((m.letter?, m.nets[0].to_string()))).collect();
        let bottom = group.devices.first().ok_or(format!("group {name} has no devices"))?.nets[1].to_string();
        arrays.push((name, array, tops, bottom));
    }
    let count = arrays.len();
    let width: Nm = arrays.iter().map(|a| a.1.bottom.width()).sum::<Nm>() + (count as Nm - 1) * MIM_SPACE;
    let tall = arrays.iter().map(|a| a.1.bottom.height()).max().unwrap_or(0);

    // EXITS
    // Levels from the arrays outward, right to left.
    let mut exits = Vec::new();
    let (mut up, mut down) = (0, 0);
    for (a, (name, array, tops, _)) in arrays.iter().enumerate().rev() {
        let rows = array.rows.len();
        let mut units: Vec<&mim::Unit> = array.units.iter().collect();
        units.sort_by_key(|u| std::cmp::Reverse(u.column));
        for unit in units {
            let net = tops.iter().find(|(l, _)| *l == unit.letter).map(|(_, n)| n.clone());
            let net = net.ok_or(format!("group {name} has no device of letter '{}'", unit.letter))?;
            for (upward, level) in [(true, &mut up), (false, &mut down)] {
                if unit.row == if upward { 0 } else { rows - 1 } {
                    exits.push((a, unit.tile, upward, *level, net.clone()));
                    *level += 1;
                }
            }
        }
    }
    let reach = MIM_PAD_OFF - mim::MARGIN + route::VIA_PAD[3] / 2;
    let above = reach + (up.max(1) - 1) * MIM_LEVEL;
    let below = reach + (down.max(1) - 1) * MIM_LEVEL;
    let x1 = room.x1 - MIM_ROOM - MIM_TAB - route::VIA_PAD[3];
    let x0 = x1 - width;
    if x0 - MIM_TAB - route::VIA_PAD[3] < room.x0 + MIM_ROOM || room.height() < tall + above + below + 2 * MIM_ROOM {
        return Err(format!("the MIM arrays need {} by {} nm left of the pfet slot, which leaves {} by {} nm", width, tall + above + below, room.width(), room.height()));
    }

    if arrays.iter().skip(1).any(|a| a.3 == ground) {
        return Err(format!("only the leftmost MIM array can have its bottom plate on {ground}"));
    }

    // PLACE
    // Every array centred on one line, which moves from the middle of the
    // room until the tracks above and below keep clear of the slot's own;
    // then the right tab moves along its plate's edge until its track does.
    let lowest = room.y0 + MIM_ROOM + below + tall / 2;
    let highest = room.y1 - MIM_ROOM - above - (tall - tall / 2);
    let outward = |middle: Nm, reach: Nm| (0..=2 * reach / GRID).map(move |step| middle + if step % 2 == 0 { step / 2 } else { -(step + 1) / 2 } * GRID);
    let clear = |y: Nm| busy.iter().all(|b| ((b.y0 + b.y1) / 2 - y).abs() >= primitive::TRACK + M2_2_SPACE);
    let plate = arrays.last().map_or(0, |a| a.1.bottom.height());
    let swing = plate / 2 - MIM_ROOM - route::VIA_PAD[3] / 2;
    for line in outward(snap((lowest + highest) / 2), (highest - lowest) / 2).filter(|l| (lowest..=highest).contains(l)) {
        let block = mim_block(&arrays, &exits, x0, line, 0)?;
        let levels = block.tracks.iter().enumerate().filter(|(k, t)| Some(*k) != block.tab && t.0 != ground);
        if !levels.map(|(_, t)| t.1).all(clear) {
            continue;
        }
        let Some(k) = block.tab else { return Ok(block) };
        if let Some(tab) = outward(0, swing).find(|t| clear(block.tracks[k].1 + t)) {
            return mim_block(&arrays, &exits, x0, line, tab);
        }
    }
    Err("every height of the MIM arrays brings a track near a track of the pfet slot".to_string())
}

type Arrays<'a> = [(&'a str, mim::MimArray, Vec<(char, String)>, String)];

/// The arrays from `x0` on, centred on `line`, with their exits; the right
/// tab `tab` above the middle of its plate.
fn mim_block(arrays: &Arrays, exits: &[(usize, Rect, bool, Nm, String)], x0: Nm, line: Nm, tab: Nm) -> Result<MimBlock, String> {
    let mut layout = Layout::new("mims");
    let mut tracks = Vec::new();
    let mut offsets = Vec::new();
    let mut x = x0;
    for (_, array, _, _) in arrays {
        let dy = line - array.bottom.height() / 2;
        layout.append(&array.layout, x, dy);
        offsets.push((x, dy));
        x += array.bottom.width() + MIM_SPACE;
    }
    let top = arrays.iter().zip(&offsets).map(|((_, a, _, _), o)| a.bottom.y1 + o.1).max().unwrap();
    let bottom = arrays.iter().zip(&offsets).map(|((_, a, _, _), o)| a.bottom.y0 + o.1).min().unwrap();

    // UNIT EXITS
    for (a, tile, upward, level, net) in exits {
        let t = tile.shift(offsets[*a].0, offsets[*a].1);
        let cx = snap((t.x0 + t.x1) / 2);
        let sign = if *upward { 1 } else { -1 };
        let edge = if *upward { t.y1 } else { t.y0 };
        let pad_y = edge + sign * MIM_PAD_OFF;
        let level_y = if *upward { top } else { bottom } + sign * (MIM_PAD_OFF - mim::MARGIN + level * MIM_LEVEL);
        let level_y = if *upward { level_y.max(pad_y) } else { level_y.min(pad_y) };
        layout.add(MET4, Rect::new(cx - MIM_STUB / 2, edge, cx + MIM_STUB / 2, pad_y + sign * (MIM_STUB / 2)));
        layout.add(VIA3, route::square(cx, pad_y, VIA3_1_SIZE));
        let pad = route::VIA_PAD[3] / 2;
        layout.add(MET3, Rect::new(cx - pad, pad_y - pad, cx + pad, pad_y + pad).union(&Rect::new(cx - pad, level_y - pad, cx + pad, level_y + pad)));
        route::via_stack(&mut layout, cx, level_y, 2, 3);
        tracks.push((net.clone(), level_y, cx - route::VIA_PAD[2] / 2));
    }

    // BOTTOM PLATES
    let last = arrays.len() - 1;
    let mut right = None;
    for (k, ((_, array, _, net), (ox, oy))) in arrays.iter().zip(&offsets).enumerate() {
        let plate = array.bottom.shift(*ox, *oy);
        let y = snap((plate.y0 + plate.y1) / 2);
        let half = route::VIA_PAD[3] / 2;
        let (rect, at, y) = if k == last {
            let y = y + tab;
            right = Some(tracks.len());
            (Rect::new(plate.x1, y - half, plate.x1 + MIM_TAB + 2 * half, y + half), plate.x1 + MIM_TAB + half, y)
        } else if k == 0 {
            (Rect::new(plate.x0 - MIM_TAB - 2 * half, y - half, plate.x0, y + half), plate.x0 - MIM_TAB - half, y)
        } else {
            return Err(format!("the bottom plate of the MIM array of {} has no way out between its neighbours", arrays[k].0));
        };
        layout.add(MET3, rect);
        route::via_stack(&mut layout, at, y, 2, 3);
        tracks.push((net.clone(), y, at + if k == last { -route::VIA_PAD[2] / 2 } else { route::VIA_PAD[2] / 2 }));
    }
    Ok(MimBlock { layout, tracks, tab: right })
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
        let mut desc = nq_quad();
        desc.groups[0].l = "0.495";
        let message = elaborate(&desc).err().expect("L = 0.495 um must be refused").to_string();
        assert!(message.contains("poly.13") && message.contains("0.495") && message.contains("group quad"), "{message}");
        // The replica's row takes the quad's fingers.
        desc.groups[0].l = "0.5";
        desc.groups[1].l = "0.5";
        assert!(elaborate(&desc).is_ok());
    }

    #[test]
    fn filter_cells_elaborate_without_layout() {
        assert!(!build("nq_lpf").unwrap().drawn, "nq_lpf has no layout yet");
        for name in ["nq_gm", "nq_cmfb", "nq_lpf"] {
            let text = crate::write::spice(&build(name).unwrap());
            assert!(!text.to_lowercase().contains(" m="), "{name} uses m=");
        }
    }

    #[test]
    fn feedback_transconductor_has_crossed_inputs() {
        let cell = build("nq_lpf").unwrap();
        let g2 = cell.subcells.iter().find(|s| s.name == "G2").unwrap();
        assert_eq!(g2.nets[2..6], ["OUTN", "OUTP", "OUTP", "OUTN"]);
        let g1 = cell.subcells.iter().find(|s| s.name == "G1").unwrap();
        assert_eq!(g1.nets[2..6], ["INP", "INN", "OUTP", "OUTN"]);
        let units = |net: &str| cell.instances.iter().filter(|i| i.nets == [net, "VSS"]).count();
        assert_eq!((units("OUTP"), units("OUTN")), (4, 4));
        assert!(cell.instances.iter().all(|i| i.device.multiplier == 1), "a repeated line counts one unit");
    }

    // A replica as large as one side of the quad and a 1:1 mirror return the
    // quad's whole common-mode current to each output.
    #[test]
    fn feedforward_ratios() {
        let cell = build("nq_gm").unwrap();
        let quad = build("nq_quad").unwrap();
        let width_in = |cell: &Cell, prefix: &str| -> i64 {
            cell.instances.iter().filter(|i| i.name.starts_with(prefix)).map(|i| i.device.w * i.device.fingers as i64).sum()
        };
        let width = |prefix: &str| width_in(&cell, prefix);
        let quad_width: i64 = ["M1", "M2", "M3", "M4"].iter().map(|name| width_in(&quad, name)).sum();
        assert_eq!(2 * width_in(&quad, "MR"), quad_width);
        assert_eq!(width("PM1"), width("PM0"));
        assert_eq!(width("PM2"), width("PM0"));
        assert_eq!(width("PC1"), width("PC0"));
    }

    // Every device that carries current into OUTP has its twin on OUTN, and
    // the CMFB's trim and balance sources sit on the mirror's diode node only.
    #[test]
    fn trim_acts_on_the_diode_side_only() {
        let cell = build("nq_gm").unwrap();
        let on = |net: &str, dummy: bool| -> Vec<String> {
            let mut names: Vec<String> = cell
                .instances
                .iter()
                .filter(|i| i.nets[0] == net && i.name.starts_with("MD") == dummy)
                .map(|i| i.name.clone())
                .collect();
            names.sort();
            names
        };
        assert_eq!(on("OUTP", false), ["PC1_1", "PC1_2"]);
        assert_eq!(on("OUTN", false), ["PC2_1", "PC2_2"]);
        // The cascode rows' dummies share the drains, as many on each output.
        assert!(!on("OUTP", true).is_empty());
        assert_eq!(on("OUTP", true).len(), on("OUTN", true).len());
        let gates = |name: &str| cell.instances.iter().filter(|i| i.name.starts_with(name)).map(|i| i.nets[..2].join(" ")).collect::<Vec<_>>();
        assert!(gates("MT").iter().all(|n| n == "PG CMT") && gates("MT").len() == 4);
        assert!(gates("PBD").iter().all(|n| n == "PG IBIAS") && gates("PBD").len() == 2);
        assert!(gates("PBT").iter().all(|n| n == "PG TRACK") && gates("PBT").len() == 12);
    }

    // MT's nominal current is four times MCMT's, which carries half the
    // CMFB tail, so the balance sources of one nq_gm are twice the tail, part
    // by part. MCMT is drawn as two units of half its width and MT as fingers
    // of that width, so the ratio holds in width at one L and one finger.
    #[test]
    fn balance_sources_match_twice_the_tail() {
        let gm = build("nq_gm").unwrap();
        let cmfb = build("nq_cmfb").unwrap();
        let total = |cell: &Cell, prefix: &str| -> (i64, i64, usize) {
            let devices: Vec<&Instance> = cell.instances.iter().filter(|i| i.name.starts_with(prefix)).collect();
            (devices.iter().map(|i| i.device.w * i.device.fingers as i64).sum(), devices[0].device.l, devices.len())
        };
        let (tail_fixed, tail_track) = (total(&cmfb, "PTF"), total(&cmfb, "PTT"));
        let (balance_fixed, balance_track) = (total(&gm, "PBD"), total(&gm, "PBT"));
        assert_eq!((balance_fixed.0, balance_fixed.1), (2 * tail_fixed.0, tail_fixed.1));
        assert_eq!((balance_track.0, balance_track.1), (2 * tail_track.0, tail_track.1));
        let (trim, diode) = (total(&gm, "MT"), total(&cmfb, "MCMT"));
        assert_eq!((trim.0, trim.1), (4 * diode.0, diode.1));
        let finger = |cell: &Cell, prefix: &str| cell.instances.iter().filter(|i| i.name.starts_with(prefix)).map(|i| i.device.w).collect::<BTreeSet<_>>();
        assert_eq!(finger(&gm, "MT"), finger(&cmfb, "MCMT"), "the trim mirror's fingers differ in width");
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
        assert_eq!(dummies, ["OUTN", "OUTN", "OUTP", "OUTP", "PG", "PG"]);
        let params = |prefix: &str| cell.instances.iter().filter(|i| i.name.starts_with(prefix)).map(|i| i.device.spice_params()).collect::<BTreeSet<_>>();
        for prefix in ["M1", "M2", "M3", "M4", "MR"] {
            assert_eq!(params(prefix), BTreeSet::from(["L=6 W=8 nf=2 ad=2.48 as=2.48 pd=9.24 ps=9.24".to_string()]), "{prefix}");
        }
        assert_eq!(nets("MRA"), "PG INP VSS VSS");
        assert_eq!(nets("MRB"), "PG INN VSS VSS");
        assert_eq!(nets("MCA"), "PCAS INP VSS VSS");
        assert_eq!(nets("MCB"), "PCAS INN VSS VSS");
        assert!(cell.drawn && cell.subcells.is_empty());
    }

    #[test]
    fn two_drains_on_one_column_refused() {
        let mut desc = nq_quad();
        desc.groups[0].pattern = Some("DABABD/DBABAD");
        assert!(matches!(elaborate(&desc), Err(CellError::Pattern(m)) if m.contains("two nets on column 3: OUTN and OUTP")));
    }

    // Centre of gate i in a row is SD + i (L + SD) + L/2 from the diffusion's
    // left edge; A sits at i = 1, 4 on top and 2, 3 below, so both letters
    // share the centre of i = 2.5, and y is the midpoint of the two rows.
    #[test]
    fn reported_centroid_matches_hand_value() {
        let cell = build("nq_quad").unwrap();
        let diffs: Vec<Rect> = cell.layout.on(DIFF).copied().filter(|r| r.height() == 4000).collect();
        let (bottom, top) = (diffs.iter().min_by_key(|r| r.y0).unwrap(), diffs.iter().max_by_key(|r| r.y0).unwrap());
        let (l, sd) = (6000.0, primitive::SD as f64);
        let hand_x = bottom.x0 as f64 + sd + 2.5 * (l + sd) + l / 2.0;
        let hand_y = (bottom.y0 + bottom.y1 + top.y0 + top.y1) as f64 / 4.0;
        let report = check::centroid(&cell.layout, &cell.matched[0]).unwrap().to_string();
        let expected = format!("A ({hand_x:.1}, {hand_y:.1}) B ({hand_x:.1}, {hand_y:.1}) nm");
        assert!(report.contains(&expected), "{report} lacks {expected}");
    }

    #[test]
    fn pattern_faults_refused() {
        type Change = fn(&mut CellDesc);
        let cases: [(&str, Change); 11] = [
            ("needs a dummy at each end", |d| d.groups[0].pattern = Some("ABBAD/DBAABD")),
            ("dummy at 6 beside 0 fingers", |d| d.groups[0].pattern = Some("DABBAD/DBAABDD")),
            ("dummy at 2 beside 2 fingers", |d| d.groups[0].pattern = Some("DADABBD/DBAABD")),
            ("which no device has", |d| d.groups[0].pattern = Some("DABBAD/DBACBD")),
            ("letter 'A' has 2 fingers in the pattern, not 2 for each", |d| d.groups[0].pattern = Some("DABBAD/DBBBBD")),
            ("holds 2 fingers of 'A', not a whole number of devices of 3", |d| d.groups[0].fingers = 3),
            ("letter 'A' has 4 fingers in the pattern, not 2 for each", |d| d.groups[0].multiplier = 2),
            ("differ in their nets", |d| d.groups[0].devices[3].nets = &["OUTP", "INP", "VSS", "VSS"]),
            ("differ in their nets", |d| d.groups[0].devices[2].nets = &["OUTP", "INN", "VDD", "VSS"]),
            ("has body VDD, not VSS", |d| d.groups[0].devices[2].nets = &["OUTP", "INN", "VSS", "VDD"]),
            ("letters are A to Z without D", |d| d.groups[0].devices[0].letter = Some('D')),
        ];
        for (expected, change) in cases {
            let mut desc = nq_quad();
            change(&mut desc);
            let message = elaborate(&desc).err().map(|e| e.to_string()).unwrap_or_default();
            assert!(message.contains(expected), "'{message}' lacks '{expected}'");
        }
    }

    // Fingers with their own sources, the dummies sharing each source; the
    // body fills the columns between dummies and takes their gates.
    fn cascodes(pattern: &'static str, share: Share) -> CellDesc {
        CellDesc {
            name: "nq_cascodes",
            ports: &["VDD", "G", "P", "N"],
            groups: vec![Group {
                name: "cascode",
                kind: Kind::PfetG5,
                w: "2",
                l: "1",
                fingers: 2,
                multiplier: 2,
                pattern: Some(pattern),
                share,
                centroid: Centroid::EachRow,
                devices: vec![
                    Member { name: "MP", letter: Some('A'), nets: &["P", "G", "XP", "VDD"] },
                    Member { name: "MN", letter: Some('B'), nets: &["N", "G", "XN", "VDD"] },
                ],
            }],
            subcells: vec![],
            layout: None,
        }
    }

    #[test]
    fn dummies_share_the_source() {
        let cell = elaborate(&cascodes("DAADDBBD/DBBDDAAD", Share::Source)).unwrap();
        let line = |name: &str| cell.instances.iter().find(|i| i.name == name).unwrap().nets.join(" ");
        assert_eq!(line("MP_1"), "P G XP VDD");
        assert_eq!(line("MD1"), "XP VDD VDD VDD");
        assert_eq!(line("MD2"), "XP VDD VDD VDD");
        assert_eq!(line("MD3"), "XN VDD VDD VDD");
        assert_eq!(line("MD5"), "XN VDD VDD VDD");
        let order: Vec<&str> = cell.instances.iter().map(|i| i.name.as_str()).collect();
        assert_eq!(order, ["MP_1", "MN_1", "MD1", "MD2", "MD3", "MD4", "MP_2", "MN_2", "MD5", "MD6", "MD7", "MD8"]);
        assert_eq!(cell.matched[0].members[1], ('B', "G".to_string(), "N".to_string()));

        // with sources on even columns the same row puts each dummy on a drain
        let cell = elaborate(&cascodes("DAADDBBD/DBBDDAAD", Share::Drain)).unwrap();
        assert_eq!(cell.instances.iter().find(|i| i.name == "MD1").unwrap().nets.join(" "), "P VDD VDD VDD");
    }

    #[test]
    fn shorted_dummy_refused() {
        let mut desc = cascodes("DAADDBBD/DBBDDAAD", Share::Source);
        desc.groups[0].devices[0].nets = &["P", "G", "VDD", "VDD"];
        let message = elaborate(&desc).err().map(|e| e.to_string()).unwrap_or_default();
        assert!(message.contains("shorts the dummy at 0") && message.contains("VDD"), "{message}");
        let desc = cascodes("DAABBD/DBBDDAAD", Share::Source);
        let message = elaborate(&desc).err().map(|e| e.to_string()).unwrap_or_default();
        assert!(message.contains("two nets on column 3: XN and XP"), "{message}");
    }

    // MIRROR AND PFET ROWS

    fn group_report(name: &str, pattern: &'static str) -> Result<check::CentroidReport, String> {
        let mut desc = nq_gm();
        desc.groups.iter_mut().find(|g| g.name == name).unwrap().pattern = Some(pattern);
        let cell = elaborate(&desc).map_err(|e| e.to_string())?;
        let group = cell.matched.iter().find(|g| g.name == name).unwrap();
        check::centroid(&cell.layout, group).map_err(|e| e.to_string())
    }

    // The three letters share the gate PG, so the check must find them by
    // their drains; moving PM0's pair (B) one pair to the left or to the
    // right of PM2's (C) must be refused with the centroids in that order.
    #[test]
    fn mirror_centroids_equal_and_moved_unit_refused() {
        let report = group_report("mirror", "DACCBBAABBCCAD/DCAABBCCBBAACD").unwrap();
        assert_eq!(report.rows, ["DACCBBAABBCCAD", "DCAABBCCBBAACD"]);
        let (b, a, c) = (&report.centroids[0], &report.centroids[1], &report.centroids[2]);
        assert!(a.1 == b.1 && b.1 == c.1 && a.2 == b.2 && b.2 == c.2, "{report}");
        for (pattern, b_left) in [("DABBCCAABBCCAD/DCAABBCCBBAACD", true), ("DACCBBAACCBBAD/DCAABBCCBBAACD", false)] {
            let message = group_report("mirror", pattern).unwrap_err();
            assert!(message.contains("centroids differ in row"), "{message}");
            let x = |symbol: char| -> f64 {
                let at = message.find(&format!(" {symbol} at (")).unwrap() + 7;
                message[at..].split(',').next().unwrap().parse().unwrap()
            };
            assert_eq!(x('B') < x('C'), b_left, "{message}");
        }
    }

    // Each cascode unit is a diffusion of its own with its two end dummies
    // on its drain; swapping the outer two units of one side moves PC1 (A)
    // and PC2 (C) off the centre and must be refused.
    #[test]
    fn cascode_units_apart_and_moved_unit_refused() {
        let report = group_report("cascode", "DAAAAD/DCCCCD/DBBBBD/DBBBBD/DCCCCD/DAAAAD").unwrap();
        assert_eq!(report.rows, ["DAAAAD", "DCCCCD", "DBBBBD", "DBBBBD", "DCCCCD", "DAAAAD"]);
        let message = group_report("cascode", "DAAAAD/DCCCCD/DBBBBD/DBBBBD/DAAAAD/DCCCCD").unwrap_err();
        assert!(message.contains("centroids differ"), "{message}");
        let cell = build("nq_gm").unwrap();
        let dummies = |net: &str| cell.instances.iter().filter(|i| i.name.starts_with("MD") && i.nets[0] == net && i.device.l == 500).count();
        assert_eq!((dummies("OUTP"), dummies("OUTN"), dummies("PG")), (4, 4, 4));
    }

    // A row narrower than its neighbours takes the lower strap, and a track
    // that falls above its columns is refused.
    #[test]
    fn narrow_row_beside_a_wider_one() {
        let wide = primitive::RowNets { gates: vec![None, Some("A"), None], columns: vec!["VDD", "P", "Q", "VDD"] };
        let narrow = primitive::RowNets { gates: vec![None, Some("B"), None], columns: vec!["VDD", "R", "VDD", "VDD"] };
        let row = primitive::strapped_rows(true, &[(1000, 4000, &wide), (1000, 2000, &narrow)], primitive::Straps::default());
        assert_eq!(row.err().map(|e| e.to_string()).unwrap_or_default(), "the track of R misses the columns of a row 2000 nm wide beside wider rows");
        let low = primitive::Straps { order: &["VDD", "R"], ..Default::default() };
        let row = primitive::strapped_rows(true, &[(1000, 4000, &wide), (1000, 2000, &narrow)], low).unwrap();
        let strap = |net: &str| row.ports.iter().find(|(n, _)| n == net).unwrap().1;
        assert!(strap("A").y0 > 4000 && strap("B").y1 < 0);
        let top = primitive::RowNets { gates: vec![None, Some("A"), None], columns: vec!["VDD", "R", "VDD", "VDD"] };
        let row = primitive::strapped_rows(true, &[(1000, 4000, &wide), (1000, 2000, &top)], low);
        assert!(row.err().map(|e| e.to_string()).unwrap_or_default().contains("widths 4000 nm and 2000 nm need the upper gate strap"));
    }

    // Below the crossing the long column nearer the well joins OUTP's met3
    // bar, and OUTN's column ends short of the bar and passes under it.
    #[test]
    fn output_columns_cross_above_the_rows() {
        let quad = build("nq_quad").unwrap();
        let pin = |net: &str| quad.pins.iter().find(|p| p.name == net).unwrap().rect;
        let (outn, outp) = (pin("OUTN"), pin("OUTP"));
        assert_eq!(outp.x0 - outn.x0, OUT_PITCH);
        let well = quad.layout.on(DNWELL).map(|r| r.x1).max().unwrap();
        assert!(well < outn.x0);
        let bar = *quad.layout.on(MET3).find(|r| r.x0 == outn.x0 && r.x1 == outp.x1 && r.height() == COLUMN).expect("a met3 bar across both columns");
        assert!(bar.y0 >= outp.y0 && bar.y1 <= outp.y1 && bar.y1 + M3_2_SPACE <= outn.y0);
        let column = |x0: Nm| quad.layout.on(MET3).filter(|r| r.x0 == x0 && r.height() > 10_000 && r.y1 <= bar.y1).map(|r| r.y1).max();
        assert_eq!(column(outn.x0), Some(bar.y1));
        assert!(column(outp.x0).is_some_and(|top| top + M3_2_SPACE <= bar.y0));
        assert!(quad.layout.on(MET2).any(|r| r.x0 < outn.x1 && r.x1 > outn.x0 && r.y0 < bar.y0 && r.y1 > bar.y1));
    }

    // Every body strap of nq_gm runs from one ladder side to the other and
    // lands on each through four via1 cuts or more; a strap of nq_cmfb, which
    // keeps the old returns, is a single track.
    #[test]
    fn body_straps_reach_both_sides_with_four_cuts() {
        let cell = build("nq_gm").unwrap();
        let straps: Vec<Rect> = cell.layout.on(MET2).filter(|r| r.height() > primitive::TRACK && r.width() > 30_000).copied().collect();
        let Some(Generator::Stack(stack)) = nq_gm().layout else { panic!("nq_gm is a stack") };
        assert_eq!(straps.len(), stack.pfet.len() + stack.nfet.len(), "one strap for each slot");
        for strap in &straps {
            for end in [strap.x0, strap.x1] {
                let cuts = cell.layout.on(VIA1).filter(|v| v.overlaps(strap) && (v.x0 + v.x1) / 2 == end).count();
                assert!(cuts >= 4, "{cuts} cuts at {end} on the strap at {}", strap.y0);
            }
        }
        let mut layout = Layout::new("t");
        return_cuts(&mut layout, 0, 0);
        let cuts: Vec<Rect> = layout.on(VIA1).copied().collect();
        assert_eq!(cuts.len(), 4);
        assert!(cuts.windows(2).all(|w| w[1].y0 - w[0].y1 >= VIA_2_SPACE));
        let pad = layout.on(MET2).next().unwrap();
        assert!(cuts.iter().all(|c| c.y0 - pad.y0 >= M2_5_VIA_ENC_DIR && pad.y1 - c.y1 >= M2_5_VIA_ENC_DIR && pad.width() == RING_WIDTH));
        let cmfb = build("nq_cmfb").unwrap();
        assert!(cmfb.layout.on(MET2).all(|r| r.height() <= primitive::TRACK || r.width() < 30_000 || r.height() > 5_000));
    }

    fn pfet_row(w: Nm, columns: &[&str]) -> Result<primitive::Strapped, primitive::RowError> {
        let gates = vec![None, Some("G"), Some("G"), None];
        primitive::strapped_rows(true, &[(1000, w, &primitive::RowNets { gates, columns: columns.to_vec() })], primitive::Straps::default())
    }

    // A pfet row carries the p implant with psd.5a's enclosure and nothing of
    // an nfet, and its poly contacts keep licon.9 from the p diffusion.
    #[test]
    fn pfet_row_implant_and_poly_contacts() {
        let row = pfet_row(1200, &["VDD", "D", "VDD", "D", "VDD"]).unwrap();
        let psdm: Vec<&Rect> = row.layout.on(PSDM).collect();
        assert_eq!(psdm, [&row.diff.grow(NSDM_PSDM_DIFF_ENC)]);
        assert_eq!(NSDM_PSDM_DIFF_ENC, 125);
        assert!(row.layout.on(NSDM).next().is_none() && row.layout.on(HVNTM).next().is_none());
        let gap = row
            .layout
            .on(LICON)
            .filter(|c| !c.overlaps(&row.diff))
            .map(|c| (row.diff.y0 - c.y1).max(c.y0 - row.diff.y1))
            .min()
            .unwrap();
        assert!(gap >= LICON_9_PC_PDIFF && LICON_9_PC_PDIFF == 235, "poly contact {gap} nm from the p diffusion");
    }

    // Each net of the row takes a 0.4 um met2 track, m2.2 apart, and the
    // outer tracks' vias must land on the columns' met1, so two nets need a
    // 1.2 um finger and three need 1.8 um.
    #[test]
    fn pfet_row_tracks_just_past_the_width() {
        let two = ["VDD", "D", "VDD", "D", "VDD"];
        let three = ["VDD", "D", "S", "D", "VDD"];
        assert!(pfet_row(1200, &two).is_ok());
        assert_eq!(pfet_row(1195, &two).err(), Some(primitive::RowError::Tracks { nets: 2, width: 1195 }));
        assert!(pfet_row(1800, &three).is_ok());
        assert_eq!(pfet_row(1795, &three).err(), Some(primitive::RowError::Tracks { nets: 3, width: 1795 }));
    }

    fn enclosure(outer: &Rect, inner: &Rect) -> Nm {
        (inner.x0 - outer.x0).min(outer.x1 - inner.x1).min(inner.y0 - outer.y0).min(outer.y1 - inner.y1)
    }

    /// Least enclosure of each inner rectangle by the outer one that holds it,
    /// and whether every inner one is held.
    fn least_enclosure(outers: &[Rect], inners: &[Rect]) -> Option<Nm> {
        inners.iter().map(|i| outers.iter().map(|o| enclosure(o, i)).filter(|&e| e >= 0).max()).collect::<Option<Vec<Nm>>>()?.into_iter().min()
    }

    #[test]
    fn enclosure_helper_just_past() {
        let well = [Rect::new(0, 0, 10_000, 10_000)];
        assert_eq!(least_enclosure(&well, &[Rect::new(330, 330, 9_670, 9_670)]), Some(330));
        assert_eq!(least_enclosure(&well, &[Rect::new(325, 400, 9_000, 9_000), Rect::new(400, 400, 9_000, 9_000)]), Some(325));
        assert_eq!(least_enclosure(&well, &[Rect::new(400, 400, 9_000, 9_000), Rect::new(325, 400, 9_000, 9_000)]), Some(325));
        assert_eq!(least_enclosure(&well, &[Rect::new(-5, 400, 9_000, 9_000)]), None);
    }

    // Every p diffusion of nq_gm and every n-tap of its ladder lies in the
    // n-well by 0.33 um (diff/tap.17 and .19) or more, and every point of a
    // pfet row lies within 15 um of the ladder's taps (LU.3).
    #[test]
    fn pfet_rows_sit_in_their_well() {
        for (name, pieces) in [("nq_gm", 11), ("nq_cmfb", 7)] {
            pfet_rows_sit_in_the_well_of(name, pieces);
        }
    }

    fn pfet_rows_sit_in_the_well_of(name: &str, pieces: usize) {
        let cell = build(name).unwrap();
        let layout = &cell.layout;
        let wells: Vec<Rect> = layout.on(NWELL).copied().collect();
        let pdiff: Vec<Rect> = layout.on(DIFF).filter(|d| layout.on(PSDM).any(|p| p.overlaps(d))).copied().collect();
        let ntaps: Vec<Rect> = layout.on(TAP).filter(|t| layout.on(NSDM).any(|n| n.overlaps(t))).copied().collect();
        assert_eq!(pdiff.len(), pieces, "{name}");
        assert!(least_enclosure(&wells, &pdiff).unwrap() >= 330);
        assert!(least_enclosure(&wells, &ntaps).unwrap() >= 330);
        for d in &pdiff {
            let reach = |x: Nm, y: Nm| ntaps.iter().map(|t| (t.x0 - x).max(x - t.x1).max(0).max((t.y0 - y).max(y - t.y1).max(0))).min().unwrap();
            let (cx, cy) = ((d.x0 + d.x1) / 2, (d.y0 + d.y1) / 2);
            for (x, y) in [(d.x0, d.y0), (d.x1, d.y1), (cx, cy), (cx, d.y0), (cx, d.y1)] {
                assert!(reach(x, y) < 15_000, "p diffusion at {x}, {y} is {} nm from an n-tap", reach(x, y));
            }
        }
    }

    // hvi over every diffusion and tap, subcells included (diff/tap.22)
    #[test]
    fn diffusion_and_taps_lie_in_hvi() {
        for name in ["nq_quad", "nq_gm", "nq_cmfb"] {
            let flat = flatten(&build(name).unwrap()).unwrap();
            let hvi: Vec<Rect> = flat.on(HVI).copied().collect();
            let difftap: Vec<Rect> = flat.on(DIFF).chain(flat.on(TAP)).copied().collect();
            assert!(!difftap.is_empty(), "{name}");
            let least = least_enclosure(&hvi, &difftap);
            assert!(least.is_some_and(|e| e >= DIFFTAP_22_HVI_ENC), "{name}: least hvi enclosure {least:?} nm");
        }
    }

    #[test]
    fn pins_must_match_ports() {
        let mut desc = nq_quad();
        desc.ports = &["VDD", "VSS", "INP", "INN", "OUTP", "OUT", "PG", "PCAS"];
        assert!(matches!(elaborate(&desc), Err(CellError::Ports(m)) if m.contains("OUTN") && m.contains("OUT")));
        desc.ports = &["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "PG", "PCAS", "OUTN"];
        assert!(matches!(elaborate(&desc), Err(CellError::Ports(m)) if m.contains("OUTN is listed twice")));
    }

    // CMFB

    fn cmfb_with(change: impl Fn(&mut CellDesc)) -> Result<Cell, String> {
        let mut desc = nq_cmfb();
        change(&mut desc);
        elaborate(&desc).map_err(|e| e.to_string())
    }

    fn sense_report(pattern: &'static str) -> Result<check::CentroidReport, String> {
        let cell = cmfb_with(|d| d.groups.iter_mut().find(|g| g.name == "sense").unwrap().pattern = Some(pattern))?;
        let group = cell.matched.iter().find(|g| g.name == "sense").unwrap();
        check::centroid(&cell.layout, group).map_err(|e| e.to_string())
    }

    // Each row of the cross is off centre, so only the sense pair as a whole
    // and the reference pair share a centroid. Swapping the letters of one
    // row moves the sense pair half a finger pitch to one side or the other,
    // and the check must say which.
    #[test]
    fn sense_cross_centroids_equal_and_moved_unit_refused() {
        let report = sense_report("DPRD/DRND").unwrap();
        assert_eq!(report.rows, ["DPRD", "DRND"]);
        let (sense, reference) = (&report.centroids[0], &report.centroids[1]);
        assert_eq!((sense.0.as_str(), reference.0.as_str()), ("PN", "R"));
        assert!(sense.1 == reference.1 && sense.2 == reference.2, "{report}");
        for (pattern, sense_left) in [("DRPD/DRND", false), ("DPRD/DNRD", true)] {
            let message = sense_report(pattern).unwrap_err();
            assert!(message.contains("centroids differ in all rows of sense"), "{message}");
            let x = |set: &str| -> f64 {
                let at = message.find(&format!(" {set} at (")).unwrap() + set.len() + 6;
                message[at..].split(',').next().unwrap().parse().unwrap()
            };
            assert_eq!(x("PN") < x("R"), sense_left, "{message}");
        }
    }

    #[test]
    fn centroid_sets_refused_when_wrong() {
        let sets = |sets: &'static [&'static str]| {
            cmfb_with(move |d| d.groups.iter_mut().find(|g| g.name == "sense").unwrap().centroid = Centroid::Sets(sets)).err().unwrap_or_default()
        };
        assert!(sets(&["PNR"]).contains("1 centroid sets compare nothing"));
        assert!(sets(&["P", "R"]).contains("letter 'N' is in 0 centroid sets"));
        assert!(sets(&["PN", "NR"]).contains("letter 'N' is in 2 centroid sets"));
        assert!(sets(&["PN", "RQ"]).contains("centroid set letter 'Q' is no device's"));
    }

    // Both crosses of one-finger pairs draw each device as two units of half
    // the width, and every dummy takes the drain beside it.
    #[test]
    fn cmfb_netlist_splits_the_crossed_pairs() {
        let cell = build("nq_cmfb").unwrap();
        let lines = |prefix: &str| cell.instances.iter().filter(|i| i.name.starts_with(prefix)).map(|i| (i.device.w, i.device.l)).collect::<Vec<_>>();
        assert_eq!(lines("PTA"), [(3900, 12_000); 2]);
        assert_eq!(lines("PTB"), [(3900, 12_000); 2]);
        assert_eq!(lines("MCMT"), [(2000, 2000); 2]);
        assert_eq!(lines("MDMP"), [(2000, 2000); 2]);
        assert_eq!(lines("MS"), [(1260, 12_000); 2]);
        // Row dummies are MD and a number; MDMP is a device.
        let is_dummy = |i: &&Instance| i.name.strip_prefix("MD").is_some_and(|n| n.chars().all(|c| c.is_ascii_digit()));
        let dummies = |drain: &str| cell.instances.iter().filter(is_dummy).filter(|i| i.nets[0] == drain).count();
        assert_eq!((dummies("A"), dummies("B")), (4, 4));
        assert_eq!((dummies("CMT"), dummies("DUMP")), (2, 4));
        assert_eq!(cell.instances.iter().filter(is_dummy).count(), 20);
        assert!(cell.instances.iter().filter(is_dummy).all(|i| i.nets[0] != i.nets[2]));
        let caps: Vec<String> = cell.instances.iter().filter(|i| i.device.kind == Kind::CapMim).map(|i| format!("{} {}", i.name, i.nets.join(" "))).collect();
        assert_eq!(caps, ["CA A VSS", "CSP_1 OUTP B", "CSP_2 OUTP B", "CSN_1 OUTN B", "CSN_2 OUTN B"]);
    }

    #[test]
    fn cmfb_pins_and_directions() {
        let cell = build("nq_cmfb").unwrap();
        let pin = |name: &str| cell.pins.iter().find(|p| p.name == name).unwrap();
        for (name, level, direction) in [
            ("VDD", 1, Direction::Inout),
            ("VSS", 1, Direction::Inout),
            ("OUTP", 3, Direction::Input),
            ("OUTN", 3, Direction::Input),
            ("VC", 3, Direction::Input),
            ("IBIAS", 3, Direction::Input),
            ("CMT", 3, Direction::Output),
            ("TRACK", 3, Direction::Output),
        ] {
            assert_eq!((pin(name).level, pin(name).direction), (level, direction), "{name}");
        }
        let labels: Vec<&str> = cell.layout.labels.iter().filter(|l| l.layer == MET3_LABEL).map(|l| l.text.as_str()).collect();
        for net in ["A", "B", "T", "DUMP"] {
            assert!(labels.contains(&net), "inner net {net} has no label on its bus");
        }
    }

    // OUTP's and OUTN's units leave the PN/NP array at the same distances
    // from its middle, one up and one down each, and start their tracks at
    // the same two columns.
    #[test]
    fn averaging_pair_leaves_its_array_alike() {
        let desc = nq_cmfb();
        let room = Rect::new(0, 0, 60_000, 30_000);
        let block = draw_mims(&desc, &["sense_filter", "average"], room, &[], "VSS").unwrap();
        let line = snap(
            block.layout.on(MET3).filter(|r| r.height() > 10_000).map(|r| (r.y0 + r.y1) / 2).max().unwrap(),
        );
        let exits = |net: &str| {
            let mut list: Vec<(Nm, Nm)> = block.tracks.iter().filter(|t| t.0 == net).map(|t| (t.2, (t.1 - line).abs())).collect();
            list.sort();
            list
        };
        assert_eq!(exits("OUTP").len(), 2);
        assert_eq!(exits("OUTP"), exits("OUTN"));
        let above = |net: &str| block.tracks.iter().filter(|t| t.0 == net && t.1 > line).count();
        assert_eq!((above("OUTP"), above("OUTN")), (1, 1));
        let count = |net: &str| block.tracks.iter().filter(|t| t.0 == net).count();
        assert_eq!((count("A"), count("B"), count("VSS")), (2, 1, 1));
        assert!(block.tracks.iter().find(|t| t.0 == "VSS").unwrap().2 < block.tracks.iter().find(|t| t.0 == "A").unwrap().2);
    }

    fn set(desc: &mut CellDesc, name: &str, change: impl Fn(&mut Group)) {
        change(desc.groups.iter_mut().find(|g| g.name == name).unwrap());
    }

    fn stack(desc: &mut CellDesc, change: impl Fn(&mut Stack)) {
        if let Some(Generator::Stack(stack)) = &mut desc.layout {
            change(stack);
        }
    }

    // The generator refuses what it cannot draw, with the reason.
    #[test]
    fn cmfb_floorplan_faults_refused() {
        type Change = fn(&mut CellDesc);
        let cases: [(&str, Change); 7] = [
            ("2 source and drain nets need more than the 1195 nm of the row", |d| set(d, "sense", |g| g.w = "1.195")),
            ("rows side by side of widths 4000 nm and 4100 nm need the upper gate strap on the widest rows only", |d| set(d, "tail", |g| g.w = "4.1")),
            ("group pair has 1 tracks of DUMP to join", |d| stack(d, |s| s.joined = &[("pair", "DUMP")])),
            // Untied, the sense rows' tracks start at the body column, where the join runs.
            ("the join of A in group sense would cross the track of B", |d| {
                stack(d, |s| s.ties = false);
                set(d, "sense", |g| g.w = "1.8");
            }),
            ("an array has two rows at most and no ring", |d| set(d, "average", |g| g.pattern = Some("DDDD/DPND/DNPD/DDDD"))),
            ("the MIM arrays need", |d| {
                set(d, "sense_filter", |g| {
                    g.w = "30";
                    g.l = "30";
                })
            }),
            ("group vc_replica is not cap_mim_m3_1", |d| stack(d, |s| s.mims = &["vc_replica"])),
        ];
        for (expected, change) in cases {
            let message = cmfb_with(change).err().unwrap_or_default();
            assert!(message.contains(expected), "'{message}' lacks '{expected}'");
        }
        assert!(cmfb_with(|_| {}).is_ok());
        assert!(cmfb_with(|d| set(d, "sense", |g| g.w = "1.2")).is_ok());
    }

    // Two rows side by side take one track for each net across both, with
    // vias on the columns of each, and a tied body takes no track.
    #[test]
    fn rows_side_by_side_share_tracks() {
        let left = primitive::RowNets { gates: vec![None, Some("G"), None], columns: vec!["VSS", "D", "VSS", "VSS"] };
        let right = primitive::RowNets { gates: vec![Some("G"), Some("G")], columns: vec!["VSS", "D", "VSS"] };
        let tied = primitive::Straps { tied: Some("VSS"), ..Default::default() };
        let row = primitive::strapped_rows(false, &[(1000, 2000, &left), (1000, 2000, &right)], tied).unwrap();
        let nets: Vec<&str> = row.ports.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(nets, ["D", "G"]);
        assert_eq!(row.ties.len(), 5);
        let track = row.ports[0].1;
        assert_eq!(row.layout.on(VIA1).filter(|v| v.overlaps(&track)).count(), 2);
        let untied = primitive::strapped_rows(false, &[(1000, 2000, &left), (1000, 2000, &right)], primitive::Straps::default()).unwrap();
        assert_eq!(untied.ports.iter().map(|(n, _)| n.as_str()).collect::<Vec<_>>(), ["VSS", "D", "G"]);
        assert!(untied.ties.is_empty());
    }

    // SCHEMATIC-ONLY CELLS

    fn sample() -> CellDesc {
        CellDesc {
            name: "nq_sample",
            ports: &["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VC"],
            groups: vec![
                Group {
                    name: "load",
                    kind: Kind::PfetG5,
                    w: "2",
                    l: "1",
                    fingers: 4,
                    multiplier: 2,
                    pattern: None,
                    share: Share::Drain,
                    centroid: Centroid::EachRow,
                    devices: vec![
                        Member { name: "MP1", letter: None, nets: &["OUTP", "VC", "VDD", "VDD"] },
                        Member { name: "MP2", letter: None, nets: &["OUTN", "VC", "VDD", "VDD"] },
                    ],
                },
                Group {
                    name: "mirror",
                    kind: Kind::NfetG5,
                    w: "1",
                    l: "2",
                    fingers: 1,
                    multiplier: 1,
                    pattern: Some("DABD"),
                    share: Share::Drain,
                    centroid: Centroid::EachRow,
                    devices: vec![
                        Member { name: "MN1", letter: Some('A'), nets: &["VC", "VC", "VSS", "VSS"] },
                        Member { name: "MN2", letter: Some('B'), nets: &["TAIL", "VC", "VSS", "VSS"] },
                    ],
                },
                Group {
                    name: "load cap",
                    kind: Kind::CapMim,
                    w: "10",
                    l: "10",
                    fingers: 1,
                    multiplier: 3,
                    pattern: None,
                    share: Share::Drain,
                    centroid: Centroid::EachRow,
                    devices: vec![Member { name: "C1", letter: None, nets: &["OUTP", "OUTN"] }],
                },
            ],
            subcells: vec![Subcell { name: "Q1", cell: "nq_quad", nets: &["VDD", "TAIL", "INP", "INN", "OUTP", "OUTN", "PG", "PCAS"] }],
            layout: None,
        }
    }

    #[test]
    fn schematic_only_cell_netlist() {
        let cell = elaborate(&sample()).unwrap();
        assert!(!cell.drawn && cell.layout.shapes.is_empty() && cell.pins.is_empty());
        assert_eq!(cell.matched.len(), 1);
        let spice = crate::write::spice(&cell);
        let lines: Vec<&str> = spice.lines().collect();
        let expected = [
            ".subckt nq_sample VDD VSS INP INN OUTP OUTN VC",
            "XMP1_1 OUTP VC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4 ad=2.48 as=2.48 pd=10.48 ps=10.48",
            "XMP1_2 OUTP VC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4 ad=2.48 as=2.48 pd=10.48 ps=10.48",
            "XMP2_1 OUTN VC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4 ad=2.48 as=2.48 pd=10.48 ps=10.48",
            "XMP2_2 OUTN VC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4 ad=2.48 as=2.48 pd=10.48 ps=10.48",
            "XMN1 VC VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.31 as=0.31 pd=1.62 ps=1.62",
            "XMN2 TAIL VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.31 as=0.31 pd=1.62 ps=1.62",
            "XMD1 VC VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.31 as=0.31 pd=1.62 ps=1.62",
            "XMD2 TAIL VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.31 as=0.31 pd=1.62 ps=1.62",
            "XC1_1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=10 L=10",
            "XC1_2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=10 L=10",
            "XC1_3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=10 L=10",
            "XQ1 VDD TAIL INP INN OUTP OUTN PG PCAS nq_quad",
            ".ends nq_sample",
        ];
        assert_eq!(lines[3..], expected, "{spice}");
        assert!(!spice.contains("m="), "{spice}");
    }

    #[test]
    fn subcell_faults_refused() {
        let mut desc = sample();
        desc.subcells[0].nets = &["VDD", "TAIL", "INP", "INN", "OUTP", "OUTN", "PG"];
        let message = elaborate(&desc).err().expect("seven nets for eight ports must be refused").to_string();
        assert!(message.contains("XQ1") && message.contains("takes 8 nets") && message.contains("7 given"), "{message}");
        desc.subcells[0].nets = &["VDD", "TAIL", "INP", "INN", "OUTP", "OUTN", "PG", "PCAS", "VC"];
        assert!(matches!(elaborate(&desc), Err(CellError::NetCount { found: 9, .. })));
        desc.subcells[0].nets = &["VDD", "TAIL", "INP", "INN", "OUTP", "OUTN", "PG", "PCAS"];
        desc.subcells[0].cell = "nq_nokit";
        assert!(matches!(elaborate(&desc), Err(CellError::UnknownSubcell { cell, .. }) if cell == "nq_nokit"));
    }

    #[test]
    fn device_faults_refused() {
        let mut desc = sample();
        desc.groups[2].devices[0].nets = &["OUTP", "OUTN", "VSS"];
        let message = elaborate(&desc).err().unwrap().to_string();
        assert!(message.contains("XC1") && message.contains("takes 2 nets (top bottom), 3 given"), "{message}");

        let mut desc = sample();
        desc.groups[0].devices[1].nets = &["OUTN", "VC", "VDD"];
        assert!(matches!(elaborate(&desc), Err(CellError::NetCount { found: 3, .. })));

        let mut desc = sample();
        desc.groups[1].devices[1].name = "MD1";
        assert!(matches!(elaborate(&desc), Err(CellError::DuplicateName { name, .. }) if name == "XMD1"));

        let mut desc = sample();
        desc.ports = &["VDD", "VSS", "VDD"];
        assert!(matches!(elaborate(&desc), Err(CellError::Ports(m)) if m.contains("VDD is listed twice")));

        let mut desc = sample();
        desc.groups[0].devices[0].letter = Some('A');
        assert!(matches!(elaborate(&desc), Err(CellError::Pattern(m)) if m.contains("no pattern")));

        let mut desc = sample();
        desc.groups[2].pattern = Some("DAD");
        assert!(matches!(elaborate(&desc), Err(CellError::Pattern(m)) if m.contains("exactly one ring")));
    }

    // MIM ARRAY

    fn averaging(pattern: &'static str) -> CellDesc {
        CellDesc {
            name: "nq_sample",
            ports: &["VSS", "OUTP", "OUTN", "B"],
            groups: vec![Group {
                name: "average",
                kind: Kind::CapMim,
                w: "9",
                l: "9",
                fingers: 1,
                multiplier: 2,
                pattern: Some(pattern),
                share: Share::Drain,
                centroid: Centroid::EachRow,
                devices: vec![letter("CSP", 'P', &["OUTP", "B"]), letter("CSN", 'N', &["OUTN", "B"])],
            }],
            subcells: vec![],
            layout: None,
        }
    }

    #[test]
    fn mim_pattern_writes_units_and_ring_dummies() {
        let cell = elaborate(&averaging("DDDD/DPND/DNPD/DDDD")).unwrap();
        let spice = crate::write::spice(&cell);
        let lines: Vec<&str> = spice.lines().filter(|l| l.starts_with('X')).collect();
        let mut expected = vec![
            "XCSP_1 OUTP B sky130_fd_pr__cap_mim_m3_1 W=9 L=9".to_string(),
            "XCSP_2 OUTP B sky130_fd_pr__cap_mim_m3_1 W=9 L=9".to_string(),
            "XCSN_1 OUTN B sky130_fd_pr__cap_mim_m3_1 W=9 L=9".to_string(),
            "XCSN_2 OUTN B sky130_fd_pr__cap_mim_m3_1 W=9 L=9".to_string(),
        ];
        expected.extend((1..=12).map(|k| format!("XCD{k} B B sky130_fd_pr__cap_mim_m3_1 W=9 L=9")));
        assert_eq!(lines, expected, "{spice}");
        assert!(cell.matched.is_empty());

        let bare = elaborate(&averaging("PN/NP")).unwrap();
        assert_eq!(bare.instances.len(), 4);
    }

    #[test]
    fn mim_pattern_faults_refused() {
        let refused = |desc: &CellDesc, words: &str| {
            let message = elaborate(desc).err().map(|e| e.to_string()).unwrap_or_default();
            assert!(message.contains(words) && message.contains("group average"), "'{message}' lacks '{words}'");
        };
        refused(&averaging("DDDD/DPND/DPND/DDDD"), "centroids differ");
        refused(&averaging("DDDD/DPND/DNPD"), "exactly one ring");
        refused(&averaging("DDDDDD/DPNNPD/DNPPND/DDDDDD"), "letter 'P' has 4 units in the pattern and 2 devices");
        refused(&averaging("DDDD/DPQD/DQPD/DDDD"), "holds 'Q'");
        refused(&averaging("DDDD/DpnD/DnpD/DDDD"), "'p' is no capacitor");

        let mut desc = averaging("PN/NP");
        desc.groups[0].l = "9.005";
        refused(&desc, "square units");
        let mut desc = averaging("PN/NP");
        desc.groups[0].devices[1].nets = &["OUTN", "VSS"];
        refused(&desc, "CSN has its bottom plate on VSS");
        let mut desc = averaging("PN/NP");
        desc.groups[0].devices[1].letter = None;
        refused(&desc, "CSN has no letter");
        let mut desc = averaging("PN/NP");
        desc.groups[0].devices.push(letter("CSX", 'P', &["OUTN", "B"]));
        refused(&desc, "letter 'P' differ in their nets");
        let mut desc = averaging("PN/NP");
        desc.groups[0].devices.clear();
        refused(&desc, "needs devices");
        let mut desc = averaging("PN/NP");
        desc.groups[0].w = "0.995";
        desc.groups[0].l = "0.995";
        refused(&desc, "capm.1");
    }

    // Each size rule through a description, just past the limit on both sides.
    #[test]
    fn size_rules_refuse_the_build() {
        let cases: [(usize, char, &str, &str, &str); 6] = [
            (0, 'L', "0.495", "0.5", "poly.13"),
            (0, 'W', "0.415", "0.42", "pfet_g5v0d10v5 model bins"),
            (1, 'L', "0.495", "0.5", "poly.13"),
            (1, 'W', "0.415", "0.42", "nfet_g5v0d10v5 model bins"),
            (2, 'W', "0.995", "1", "capm.1"),
            (2, 'L', "1.0025", "1.005", "x.1b"),
        ];
        for (group, side, refused, passing, rule) in cases {
            let mut desc = sample();
            let set = |desc: &mut CellDesc, value| match side {
                'W' => desc.groups[group].w = value,
                _ => desc.groups[group].l = value,
            };
            set(&mut desc, refused);
            let message = elaborate(&desc).err().map(|e| e.to_string()).unwrap_or_default();
            assert!(message.contains(rule) && message.contains(refused), "'{message}' lacks {rule} or {refused}");
            set(&mut desc, passing);
            assert!(elaborate(&desc).is_ok(), "{side} = {passing} is refused");
        }
    }
}
