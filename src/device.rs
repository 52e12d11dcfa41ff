use crate::geom::Nm;
use crate::tech;
use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    NfetG5,
    PfetG5,
    CapMim,
}

impl Kind {
    pub fn name(&self) -> &'static str {
        match self {
            Kind::NfetG5 => "nfet_g5v0d10v5",
            Kind::PfetG5 => "pfet_g5v0d10v5",
            Kind::CapMim => "cap_mim_m3_1",
        }
    }

    pub fn model(&self) -> String {
        format!("sky130_fd_pr__{}", self.name())
    }

    pub fn is_mos(&self) -> bool {
        matches!(self, Kind::NfetG5 | Kind::PfetG5)
    }

    /// Terminals in the order of the kit's subcircuit.
    pub fn terminals(&self) -> &'static [&'static str] {
        match self {
            Kind::NfetG5 | Kind::PfetG5 => &["drain", "gate", "source", "body"],
            Kind::CapMim => &["top", "bottom"],
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum DeviceError {
    BadNumber(String),
    OffGrid { what: &'static str, value: String },
    ShortGate { value: String },
    NarrowFinger { value: String },
    Unbinned { kind: Kind, value: String },
    NarrowMim { what: &'static str, value: String },
    MimFingers,
    NoFingers,
    NoMultiplier,
}

impl fmt::Display for DeviceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            DeviceError::BadNumber(s) => write!(f, "'{s}' is not a length in um"),
            DeviceError::OffGrid { what, value } => {
                write!(f, "{what} = {value} um is not a multiple of 5 nm (rule x.1b, manufacturing grid)")
            }
            DeviceError::ShortGate { value } => {
                write!(f, "L = {value} um is below 0.5 um on a 5 V device (rule poly.13)")
            }
            DeviceError::NarrowFinger { value } => {
                write!(f, "W = {value} um is below 0.29 um on a 5 V device (rule diff/tap.14)")
            }
            DeviceError::Unbinned { kind, value } => write!(
                f,
                "W = {value} um is below {} um, the narrowest finger that the kit's {} model bins cover",
                Length::from_nm(G5_BIN_W_MIN).text(),
                kind.model()
            ),
            DeviceError::NarrowMim { what, value } => write!(
                f,
                "{what} = {value} um is below the {} um minimum side of a MIM unit (rule capm.1)",
                Length::from_nm(tech::CAPM_1_WIDTH).text()
            ),
            DeviceError::MimFingers => write!(f, "a cap_mim_m3_1 unit has no fingers; repeat it with the multiplier"),
            DeviceError::NoFingers => write!(f, "a device needs one finger or more"),
            DeviceError::NoMultiplier => write!(f, "a device needs a multiplier of one or more"),
        }
    }
}

const G5_BIN_W_MIN: Nm = 420; // narrowest bin of the kit's nfet_g5v0d10v5 and pfet_g5v0d10v5 models

/// A length written in um, exact to the picometre.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Length {
    pm: i64,
}

impl Length {
    pub fn um(text: &str) -> Result<Length, DeviceError> {
        let bad = || DeviceError::BadNumber(text.to_string());
        let (whole, frac) = text.split_once('.').unwrap_or((text, ""));
        if whole.is_empty() && frac.is_empty()
            || !whole.chars().all(|c| c.is_ascii_digit())
            || !frac.chars().all(|c| c.is_ascii_digit())
            || frac.len() > 6
        {
            return Err(bad());
        }
        let whole: i64 = if whole.is_empty() { 0 } else { whole.parse().map_err(|_| bad())? };
        let frac_pm: i64 = format!("{frac:0<6}").parse().map_err(|_| bad())?;
        Ok(Length { pm: whole * 1_000_000 + frac_pm })
    }

    pub fn from_nm(nm: Nm) -> Length {
        Length { pm: nm * 1000 }
    }

    fn on_grid(&self) -> bool {
        self.pm % (tech::GRID * 1000) == 0
    }

    pub fn nm(&self) -> Nm {
        self.pm / 1000
    }

    pub fn text(&self) -> String {
        let s = format!("{}.{:06}", self.pm / 1_000_000, self.pm % 1_000_000);
        s.trim_end_matches('0').trim_end_matches('.').to_string()
    }
}

/// One device: W is the width of one finger, or the side of one MIM unit.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub kind: Kind,
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub multiplier: u32,
}

impl Device {
    pub fn new(kind: Kind, w: &str, l: &str, fingers: u32, multiplier: u32) -> Result<Device, DeviceError> {
        let w = Length::um(w)?;
        let l = Length::um(l)?;
        if !w.on_grid() {
            return Err(DeviceError::OffGrid { what: "W", value: w.text() });
        }
        if !l.on_grid() {
            return Err(DeviceError::OffGrid { what: "L", value: l.text() });
        }
        if kind.is_mos() {
            if l.nm() < tech::POLY_13_MV_L_MIN {
                return Err(DeviceError::ShortGate { value: l.text() });
            }
            if w.nm() < tech::DIFFTAP_14_MV_DIFF_W {
                return Err(DeviceError::NarrowFinger { value: w.text() });
            }
            if w.nm() < G5_BIN_W_MIN {
                return Err(DeviceError::Unbinned { kind, value: w.text() });
            }
        }
        if kind == Kind::CapMim {
            for (what, side) in [("W", w), ("L", l)] {
                if side.nm() < tech::CAPM_1_WIDTH {
                    return Err(DeviceError::NarrowMim { what, value: side.text() });
                }
            }
            if fingers != 1 {
                return Err(DeviceError::MimFingers);
            }
        }
        if fingers == 0 {
            return Err(DeviceError::NoFingers);
        }
        if multiplier == 0 {
            return Err(DeviceError::NoMultiplier);
        }
        Ok(Device { kind, w: w.nm(), l: l.nm(), fingers, multiplier })
    }

    /// Instance parameters for the kit's subcircuit, in um. A MIM line
    /// carries one unit.
    pub fn spice_params(&self) -> String {
        let l = Length::from_nm(self.l).text();
        if self.kind == Kind::CapMim {
            return format!("W={} L={l}", Length::from_nm(self.w).text());
        }
        let total = Length::from_nm(self.w * self.fingers as Nm);
        // Each side of a finger owns half of the contact column beside it, as
        // in Magic's extraction. Row ends are counted as half columns too.
        let half = crate::primitive::SD as f64 / 2e3;
        let area = total.nm() as f64 / 1e3 * half;
        let perimeter = self.fingers as f64 * (self.w as f64 / 1e3 + 2.0 * half);
        format!(
            "L={l} W={} nf={} ad={} as={} pd={} ps={}",
            total.text(),
            self.fingers,
            decimal(area),
            decimal(area),
            decimal(perimeter),
            decimal(perimeter)
        )
    }
}

/// A value in um or um^2 to 1e-4, without trailing zeros.
fn decimal(value: f64) -> String {
    let text = format!("{value:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nfet(w: &str, l: &str) -> Result<Device, DeviceError> {
        Device::new(Kind::NfetG5, w, l, 2, 1)
    }

    #[test]
    fn gate_length_limit() {
        assert_eq!(nfet("1", "0.495"), Err(DeviceError::ShortGate { value: "0.495".into() }));
        assert_eq!(nfet("1", "0.500").unwrap().l, 500);
        let message = nfet("1", "0.495").unwrap_err().to_string();
        assert!(message.contains("poly.13") && message.contains("0.495"), "{message}");
    }

    #[test]
    fn finger_width_grid() {
        assert_eq!(nfet("1.0025", "1"), Err(DeviceError::OffGrid { what: "W", value: "1.0025".into() }));
        assert_eq!(nfet("1.000", "1").unwrap().w, 1000);
        assert_eq!(nfet("1.005", "1").unwrap().w, 1005);
        let message = nfet("1.0025", "1").unwrap_err().to_string();
        assert!(message.contains("x.1b") && message.contains("1.0025"), "{message}");
    }

    #[test]
    fn off_grid_length_and_narrow_finger() {
        assert!(matches!(nfet("1", "0.5025"), Err(DeviceError::OffGrid { what: "L", .. })));
        assert!(matches!(nfet("0.285", "1"), Err(DeviceError::NarrowFinger { .. })));
        assert!(matches!(nfet("0.29", "1"), Err(DeviceError::Unbinned { kind: Kind::NfetG5, .. })));
        assert_eq!(nfet("0.415", "1"), Err(DeviceError::Unbinned { kind: Kind::NfetG5, value: "0.415".into() }));
        assert_eq!(nfet("0.42", "1").unwrap().w, 420);
    }

    #[test]
    fn garbled_numbers() {
        for text in ["", ".", "1e3", "-1", "1.2.3", "0.1234567", "5,8"] {
            assert!(matches!(nfet(text, "1"), Err(DeviceError::BadNumber(_))), "{text}");
        }
    }

    #[test]
    fn spice_width_counts_fingers() {
        let quad = Device::new(Kind::NfetG5, "2.9", "5.8", 2, 1).unwrap();
        assert_eq!(quad.spice_params(), "L=5.8 W=5.8 nf=2 ad=1.798 as=1.798 pd=7.04 ps=7.04");
        let halved = Device::new(Kind::NfetG5, "2.9", "5.8", 1, 1).unwrap();
        assert_eq!(halved.spice_params(), "L=5.8 W=2.9 nf=1 ad=0.899 as=0.899 pd=3.52 ps=3.52");
    }

    // Magic gives a 4 um finger beside a shared column ad=1.24 and pd=4.62
    // in the extracted nq_gm, and a column at an open row end twice that.
    #[test]
    fn junction_matches_a_shared_column() {
        let finger = Device::new(Kind::NfetG5, "4", "6", 1, 1).unwrap();
        assert!(finger.spice_params().ends_with("ad=1.24 as=1.24 pd=4.62 ps=4.62"));
        let pair = Device::new(Kind::PfetG5, "10", "0.5", 4, 1).unwrap();
        assert!(pair.spice_params().ends_with("ad=12.4 as=12.4 pd=42.48 ps=42.48"), "{}", pair.spice_params());
    }

    // PFET

    fn pfet(w: &str, l: &str) -> Result<Device, DeviceError> {
        Device::new(Kind::PfetG5, w, l, 2, 1)
    }

    #[test]
    fn pfet_gate_length_limit() {
        assert_eq!(pfet("1", "0.495"), Err(DeviceError::ShortGate { value: "0.495".into() }));
        assert_eq!(pfet("1", "0.5").unwrap().l, 500);
        let message = pfet("1", "0.495").unwrap_err().to_string();
        assert!(message.contains("poly.13") && message.contains("0.495"), "{message}");
    }

    // The narrowest bin of both kit models (0.42 um) lies above diff/tap.14
    // (0.29 um), so the bin is the limit that binds.
    #[test]
    fn pfet_finger_width_limits() {
        assert!(matches!(pfet("0.285", "1"), Err(DeviceError::NarrowFinger { .. })));
        assert!(matches!(pfet("0.29", "1"), Err(DeviceError::Unbinned { .. })));
        assert_eq!(pfet("0.415", "1"), Err(DeviceError::Unbinned { kind: Kind::PfetG5, value: "0.415".into() }));
        assert_eq!(pfet("0.42", "1").unwrap().w, 420);
        let message = pfet("0.415", "1").unwrap_err().to_string();
        assert!(message.contains("0.42 um") && message.contains("0.415") && message.contains("pfet_g5v0d10v5"), "{message}");
        let message = pfet("0.285", "1").unwrap_err().to_string();
        assert!(message.contains("diff/tap.14") && message.contains("0.285"), "{message}");
    }

    #[test]
    fn pfet_grid() {
        assert_eq!(pfet("1.0025", "1"), Err(DeviceError::OffGrid { what: "W", value: "1.0025".into() }));
        assert_eq!(pfet("1", "0.5025"), Err(DeviceError::OffGrid { what: "L", value: "0.5025".into() }));
        assert_eq!(pfet("1.005", "0.505").unwrap().w, 1005);
    }

    // MIM

    fn mim(w: &str, l: &str) -> Result<Device, DeviceError> {
        Device::new(Kind::CapMim, w, l, 1, 1)
    }

    #[test]
    fn mim_side_limit() {
        assert_eq!(mim("0.995", "2"), Err(DeviceError::NarrowMim { what: "W", value: "0.995".into() }));
        assert_eq!(mim("2", "0.995"), Err(DeviceError::NarrowMim { what: "L", value: "0.995".into() }));
        assert_eq!(mim("1", "1").unwrap().w, 1000);
        let message = mim("0.995", "2").unwrap_err().to_string();
        assert!(message.contains("capm.1") && message.contains("0.995"), "{message}");
    }

    #[test]
    fn mim_grid() {
        assert_eq!(mim("1.0025", "2"), Err(DeviceError::OffGrid { what: "W", value: "1.0025".into() }));
        assert_eq!(mim("2", "1.0025"), Err(DeviceError::OffGrid { what: "L", value: "1.0025".into() }));
        assert_eq!(mim("1.005", "1.005").unwrap().l, 1005);
        let message = mim("1.0025", "2").unwrap_err().to_string();
        assert!(message.contains("x.1b") && message.contains("1.0025"), "{message}");
    }

    #[test]
    fn mim_unit_line() {
        assert_eq!(mim("10", "12.5").unwrap().spice_params(), "W=10 L=12.5");
        assert_eq!(Device::new(Kind::CapMim, "10", "10", 2, 1), Err(DeviceError::MimFingers));
        assert_eq!(Device::new(Kind::CapMim, "10", "10", 1, 4).unwrap().multiplier, 4);
    }
}
