use crate::cell::Cell;
use crate::geom::{Layout, Nm};
use crate::route::{Direction, Use};
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};
use std::collections::BTreeSet;

pub const WRITTEN_BY: &str = "Written by nqgen from its cell description; do not edit.";

pub fn spice(cell: &Cell) -> String {
    let mut text = format!("* {}\n* {WRITTEN_BY}\n\n.subckt {} {}\n", cell.name, cell.name, cell.ports.join(" "));
    for inst in &cell.instances {
        text += &format!(
            "X{} {} {} {}\n",
            inst.name,
            inst.nets.join(" "),
            inst.device.kind.model(),
            inst.device.spice_params()
        );
    }
    for sub in &cell.subcells {
        text += &format!("X{} {} {}\n", sub.name, sub.nets.join(" "), sub.cell);
    }
    text += &format!(".ends {}\n", cell.name);
    text
}

fn fixed_dates() -> GdsDateTimes {
    let start = chrono::NaiveDate::from_ymd_opt(2026, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: start, accessed: start }
}

pub fn gds(cell: &Cell) -> GdsLibrary {
    let mut top = GdsStruct::new(cell.layout.name.as_str());
    top.dates = fixed_dates();
    let point = |x: Nm, y: Nm| GdsPoint::new(x as i32, y as i32);
    for shape in &cell.layout.shapes {
        let r = shape.rect;
        top.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: shape.layer.layer,
            datatype: shape.layer.datatype,
            xy: vec![point(r.x0, r.y0), point(r.x1, r.y0), point(r.x1, r.y1), point(r.x0, r.y1), point(r.x0, r.y0)],
            ..Default::default()
        }));
    }
    for label in &cell.layout.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.layer,
            texttype: label.layer.datatype,
            xy: point(label.x, label.y),
            ..Default::default()
        }));
    }
    for place in &cell.placed {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: place.cell.clone(),
            xy: point(place.x, place.y),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new(cell.name.as_str());
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(top);
    lib
}

fn um(nm: Nm) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &crate::geom::Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

const LEF_LAYERS: [(crate::geom::Layer, &str); 5] = [
    (crate::tech::LI, "li1"),
    (crate::tech::MET1, "met1"),
    (crate::tech::MET2, "met2"),
    (crate::tech::MET3, "met3"),
    (crate::tech::MET4, "met4"),
];

/// `flat` is the cell's layout with every placed subcell, so that the
/// subcells' metal is under an obstruction too.
pub fn lef(cell: &Cell, flat: &Layout) -> String {
    let bbox = flat.bbox().expect("empty cell");
    let mut mac = LefMacro::new(cell.name.as_str());
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.origin = Some(LefPoint::new(um(0), um(0)));
    mac.size = Some((um(bbox.width()), um(bbox.height())));
    for pin in &cell.pins {
        let layer_name = ["", "met1", "met2", "met3"][pin.level as usize];
        mac.pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort {
                class: None,
                layers: vec![LefLayerGeometries {
                    layer_name: layer_name.into(),
                    geometries: vec![rect(&pin.rect)],
                    ..Default::default()
                }],
            }],
            direction: Some(match pin.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.usage {
                Use::Signal => LefPinUse::Signal,
                Use::Power => LefPinUse::Power,
                Use::Ground => LefPinUse::Ground,
            }),
            ..Default::default()
        });
    }

    // Every metal shape that is not itself a pin shape is an obstruction.
    let pin_shapes: BTreeSet<(i16, Nm, Nm, Nm, Nm)> = cell
        .pins
        .iter()
        .map(|p| (crate::route::metal(p.level).layer, p.rect.x0, p.rect.y0, p.rect.x1, p.rect.y1))
        .collect();
    for (layer, name) in LEF_LAYERS {
        let mut rects: Vec<_> = flat
            .on(layer)
            .filter(|r| !pin_shapes.contains(&(layer.layer, r.x0, r.y0, r.x1, r.y1)))
            .map(|r| (r.x0, r.y0, r.x1, r.y1))
            .collect::<BTreeSet<_>>()
            .into_iter()
            .collect();
        rects.sort();
        if rects.is_empty() {
            continue;
        }
        mac.obs.push(LefLayerGeometries {
            layer_name: name.into(),
            geometries: rects.iter().map(|&(a, b, c, d)| rect(&crate::geom::Rect::new(a, b, c, d))).collect(),
            ..Default::default()
        });
    }

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(mac);
    let body = lib.to_string().expect("LEF writer failed");

    // lef21 ends the MACRO line with a semicolon, which the LEF syntax does not
    // allow and which makes OpenROAD discard the file, so it is dropped here.
    let body: String = body
        .lines()
        .map(|line| match line.trim().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(';')) {
            Some(name) => format!("MACRO {}\n", name.trim()),
            None => format!("{line}\n"),
        })
        .collect();
    format!("# {WRITTEN_BY}\n{body}")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{self, Placed};

    fn lef_rect(r: &crate::geom::Rect) -> String {
        format!("RECT {} {} {} {} ;", um(r.x0), um(r.y0), um(r.x1), um(r.y1))
    }

    #[test]
    fn lef_covers_the_metal_of_placed_subcells() {
        let quad = cell::build("nq_quad").unwrap();
        let mut parent = cell::build("nq_quad").unwrap();
        parent.name = "nq_parent".into();
        parent.placed.push(Placed { cell: "nq_quad".into(), x: 100_000, y: 0 });
        let flat = cell::flatten(&parent).unwrap();
        let text = lef(&parent, &flat);

        let far = quad.layout.bbox().unwrap().shift(100_000, 0);
        assert!(text.contains(&format!("SIZE {} BY {} ;", um(far.x1), um(far.y1))), "{text}");
        for (layer, _) in LEF_LAYERS {
            for r in quad.layout.on(layer) {
                assert!(text.contains(&lef_rect(&r.shift(100_000, 0))), "{layer} {r:?} of the placed quad");
            }
        }
    }

    #[test]
    fn gds_places_every_subcell_by_reference() {
        let mut parent = cell::build("nq_quad").unwrap();
        parent.placed.push(Placed { cell: "nq_child".into(), x: 1_000, y: -2_000 });
        parent.placed.push(Placed { cell: "nq_other".into(), x: 0, y: 5 });
        let lib = gds(&parent);
        let references: Vec<_> = lib.structs[0]
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsStructRef(s) => Some((s.name.as_str(), s.xy.x, s.xy.y, s.strans.is_none())),
                _ => None,
            })
            .collect();
        assert_eq!(references, [("nq_child", 1_000, -2_000, true), ("nq_other", 0, 5, true)]);
    }
}
