use crate::cell::Cell;
use crate::geom::Nm;
use crate::route::{Direction, Use};
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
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

const LEF_LAYERS: [(crate::geom::Layer, &str); 4] =
    [(crate::tech::LI, "li1"), (crate::tech::MET1, "met1"), (crate::tech::MET2, "met2"), (crate::tech::MET3, "met3")];

pub fn lef(cell: &Cell) -> String {
    let bbox = cell.layout.bbox().expect("empty cell");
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
        let mut rects: Vec<_> = cell
            .layout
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
