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
    pub fn from_name(name: &str) -> Result<Kind, DeviceError> {
        match name {
            "nfet_g5v0d10v5" => Ok(Kind::NfetG5),
            "pfet_g5v0d10v5" => Ok(Kind::PfetG5),
            "cap_mim_m3_1" => Ok(Kind::CapMim),
            _ => Err(DeviceError::UnknownKind(name.to_string())),
        }
    }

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
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum DeviceError {
    UnknownKind(String),
    BadNumber(String),
    OffGrid { what: &'static str, value: String },
    ShortGate { value: String },
    NarrowFinger { value: String },
    NoFingers,
    NoMultiplier,
}

impl fmt::Display for DeviceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            DeviceError::UnknownKind(k) => write!(f, "unknown device kind '{k}'"),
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
            DeviceError::NoFingers => write!(f, "a device needs one finger or more"),
            DeviceError::NoMultiplier => write!(f, "a device needs a multiplier of one or more"),
        }
    }
}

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

/// One device: W is the width of one finger.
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
        }
        if fingers == 0 {
            return Err(DeviceError::NoFingers);
        }
        if multiplier == 0 {
            return Err(DeviceError::NoMultiplier);
        }
        Ok(Device { kind, w: w.nm(), l: l.nm(), fingers, multiplier })
    }

    /// Instance parameters for the kit's subcircuit, in um.
    pub fn spice_params(&self) -> String {
        let total = Length::from_nm(self.w * self.fingers as Nm);
        format!("L={} W={} nf={}", Length::from_nm(self.l).text(), total.text(), self.fingers)
    }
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
        assert!(nfet("0.29", "1").is_ok());
    }

    #[test]
    fn unknown_kind_and_garbled_numbers() {
        assert_eq!(Kind::from_name("nfet_nokit"), Err(DeviceError::UnknownKind("nfet_nokit".into())));
        assert_eq!(Kind::from_name("pfet_g5v0d10v5"), Ok(Kind::PfetG5));
        for text in ["", ".", "1e3", "-1", "1.2.3", "0.1234567", "5,8"] {
            assert!(matches!(nfet(text, "1"), Err(DeviceError::BadNumber(_))), "{text}");
        }
    }

    #[test]
    fn spice_width_counts_fingers() {
        let quad = Device::new(Kind::NfetG5, "2.9", "5.8", 2, 1).unwrap();
        assert_eq!(quad.spice_params(), "L=5.8 W=5.8 nf=2");
        let halved = Device::new(Kind::NfetG5, "2.9", "5.8", 1, 1).unwrap();
        assert_eq!(halved.spice_params(), "L=5.8 W=2.9 nf=1");
    }
}
