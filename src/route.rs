use crate::geom::{Layout, Nm, Rect};
use crate::tech::{self, *};

/// Cuts of one size and spacing, centred in `area`, on the grid; gives their extent.
pub fn cuts(layout: &mut Layout, layer: crate::geom::Layer, area: Rect, size: Nm, space: Nm) -> Option<Rect> {
    let count = |len: Nm| if len < size { 0 } else { (len + space) / (size + space) };
    let (nx, ny) = (count(area.width()), count(area.height()));
    let start = |lo: Nm, len: Nm, n: Nm| lo + tech::snap((len - (n * size + (n - 1) * space)) / 2);
    let (x0, y0) = (start(area.x0, area.width(), nx), start(area.y0, area.height(), ny));
    if nx == 0 || ny == 0 {
        return None;
    }
    for i in 0..nx {
        for j in 0..ny {
            let x = x0 + i * (size + space);
            let y = y0 + j * (size + space);
            layout.add(layer, Rect::new(x, y, x + size, y + size));
        }
    }
    let pitch = size + space;
    Some(Rect::new(x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size))
}

pub fn square(cx: Nm, cy: Nm, side: Nm) -> Rect {
    let half = side / 2;
    Rect::new(cx - half, cy - half, cx - half + side, cy - half + side)
}

/// Metal layers by number, 1 = met1.
pub fn metal(level: u8) -> crate::geom::Layer {
    match level {
        1 => MET1,
        2 => MET2,
        3 => MET3,
        _ => panic!("no metal {level} in the generators"),
    }
}

pub const VIA_PAD: [Nm; 4] = [0, 320, 380, 500]; // pad side on met1, met2, met3

/// Vias from metal `from` up to metal `to`, stacked at one point, with pads.
pub fn via_stack(layout: &mut Layout, cx: Nm, cy: Nm, from: u8, to: u8) {
    for level in from..to {
        let (cut, side) = match level {
            1 => (VIA1, VIA_1A_SIZE),
            2 => (VIA2, VIA2_1A_SIZE),
            _ => panic!("no via above metal {level} in the generators"),
        };
        layout.add(cut, square(cx, cy, side));
        layout.add(metal(level), square(cx, cy, VIA_PAD[level as usize]));
        layout.add(metal(level + 1), square(cx, cy, VIA_PAD[level as usize + 1]));
    }
}

/// A row (`along_x`) or column of `count` cuts on every level from metal
/// `from` up to `to`, centred at one point, with pads that enclose them by
/// the larger enclosure on every side.
pub fn via_array(layout: &mut Layout, cx: Nm, cy: Nm, from: u8, to: u8, count: Nm, along_x: bool) {
    for level in from..to {
        let (cut, side, space) = match level {
            1 => (VIA1, VIA_1A_SIZE, VIA_2_SPACE),
            2 => (VIA2, VIA2_1A_SIZE, VIA2_2_SPACE),
            _ => panic!("no via above metal {level} in the generators"),
        };
        let span = count * side + (count - 1) * space;
        let start = tech::snap(-span / 2);
        for k in 0..count {
            let offset = start + k * (side + space) + side / 2;
            let (x, y) = if along_x { (cx + offset, cy) } else { (cx, cy + offset) };
            layout.add(cut, square(x, y, side));
        }
        let (long, short) = (span + 2 * ARRAY_ENC, side + 2 * ARRAY_ENC);
        let (w, h) = if along_x { (long, short) } else { (short, long) };
        let x0 = cx + if along_x { start - ARRAY_ENC } else { -w / 2 };
        let y0 = cy + if along_x { -h / 2 } else { start - ARRAY_ENC };
        let pad = Rect::new(tech::snap(x0), tech::snap(y0), tech::snap(x0) + w, tech::snap(y0) + h);
        layout.add(metal(level), pad);
        layout.add(metal(level + 1), pad);
    }
}

/// Pad past a cut of an array on every side, via.5a, m2.5 and via2.5.
pub const ARRAY_ENC: Nm = 85;

pub fn label_layer(level: u8) -> (crate::geom::Layer, crate::geom::Layer) {
    match level {
        1 => (MET1_LABEL, MET1_PIN),
        2 => (MET2_LABEL, MET2_PIN),
        3 => (MET3_LABEL, MET3_PIN),
        _ => panic!("no pins on metal {level}"),
    }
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

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub level: u8,
    pub rect: Rect,
    pub direction: Direction,
    pub usage: Use,
}

/// Pin shape and text label at the centre of a metal rectangle.
pub fn pin(layout: &mut Layout, pins: &mut Vec<Pin>, name: &str, level: u8, rect: Rect, direction: Direction, usage: Use) {
    let (text, shape) = label_layer(level);
    layout.add(shape, rect);
    let (cx2, cy2) = rect.center2();
    layout.label(text, name, tech::snap(cx2 / 2), tech::snap(cy2 / 2));
    pins.push(Pin { name: name.to_string(), level, rect, direction, usage });
}
