use std::fmt;

pub type Nm = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(layer: i16, datatype: i16) -> Self {
        Layer { layer, datatype }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}/{}", self.layer, self.datatype)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn grow(&self, d: Nm) -> Rect {
        Rect { x0: self.x0 - d, y0: self.y0 - d, x1: self.x1 + d, y1: self.y1 + d }
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    /// Overlap with positive area.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// Overlap or a shared edge, which joins two conductors.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
            && (self.x0 < other.x1 && other.x0 < self.x1 || self.y0 < other.y1 && other.y0 < self.y1)
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn contains_point(&self, x: Nm, y: Nm) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn center2(&self) -> (Nm, Nm) {
        (self.x0 + self.x1, self.y0 + self.y1)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: Nm,
    pub y: Nm,
}

/// One cell's geometry, flat, as drawn or as read back from GDS.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn new(name: &str) -> Self {
        Layout { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn label(&mut self, layer: Layer, text: &str, x: Nm, y: Nm) {
        self.labels.push(Label { layer, text: text.to_string(), x, y });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn append(&mut self, other: &Layout, dx: Nm, dy: Nm) {
        for s in &other.shapes {
            self.add(s.layer, s.rect.shift(dx, dy));
        }
        for l in &other.labels {
            self.label(l.layer, &l.text, l.x + dx, l.y + dy);
        }
    }
}
