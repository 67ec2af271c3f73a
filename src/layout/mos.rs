//! The 3.3 V MOS devices of the kit.

use std::fmt;
use std::marker::PhantomData;

use crate::layout::geom::{require_grid, um};
use crate::layout::tech;
use crate::Error;

/// What a device flavour brings to the drawing and the netlist.
pub trait MosKind: Copy + fmt::Debug {
    const MODEL: &'static str;
    const P_TYPE: bool;
    const L_MIN: i64;
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct HvNmos;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct HvPmos;

impl MosKind for HvNmos {
    const MODEL: &'static str = "sg13_hv_nmos";
    const P_TYPE: bool = false;
    const L_MIN: i64 = tech::HV_NMOS_L_MIN;
}

impl MosKind for HvPmos {
    const MODEL: &'static str = "sg13_hv_pmos";
    const P_TYPE: bool = true;
    const L_MIN: i64 = tech::HV_PMOS_L_MIN;
}

/// One multi-finger transistor: width per finger, length and finger count, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos<K: MosKind> {
    w_finger: i64,
    l: i64,
    fingers: u32,
    kind: PhantomData<K>,
}

impl<K: MosKind> Mos<K> {
    pub fn new(w_finger: i64, l: i64, fingers: u32) -> Result<Self, Error> {
        require_grid(w_finger, "finger width")?;
        require_grid(l, "gate length")?;
        if !(tech::HV_W_MIN..=tech::HV_W_MAX).contains(&w_finger) {
            return Err(Error::new(format!(
                "{}: finger width {} um is outside the model range {} to {} um",
                K::MODEL,
                um(w_finger),
                um(tech::HV_W_MIN),
                um(tech::HV_W_MAX)
            )));
        }
        if !(K::L_MIN..=tech::HV_L_MAX).contains(&l) {
            return Err(Error::new(format!(
                "{}: length {} um is outside the model range {} to {} um",
                K::MODEL,
                um(l),
                um(K::L_MIN),
                um(tech::HV_L_MAX)
            )));
        }
        if fingers == 0 {
            return Err(Error::new(format!("{}: a device needs at least one finger", K::MODEL)));
        }
        Ok(Mos { w_finger, l, fingers, kind: PhantomData })
    }

    /// A device of total width `w` in the fewest fingers of at most `max_finger` whose count is a
    /// multiple of `multiple` and whose width lies on the grid.
    pub fn split(w: i64, l: i64, max_finger: i64, multiple: u32) -> Result<Self, Error> {
        require_grid(w, "total width")?;
        if w <= 0 || max_finger <= 0 || multiple == 0 {
            return Err(Error::new(format!("{}: cannot split a width of {} um", K::MODEL, um(w))));
        }
        let least = ((w + max_finger - 1) / max_finger) as u32;
        let mut fingers = least.div_ceil(multiple) * multiple;
        while w % fingers as i64 != 0 || (w / fingers as i64) % tech::GRID != 0 {
            fingers += multiple;
            if w / (fingers as i64) < tech::HV_W_MIN {
                return Err(Error::new(format!(
                    "{}: {} um splits into no multiple of {multiple} fingers on the {} nm grid",
                    K::MODEL,
                    um(w),
                    tech::GRID
                )));
            }
        }
        Self::new(w / fingers as i64, l, fingers)
    }

    pub fn w_finger(&self) -> i64 {
        self.w_finger
    }

    pub fn l(&self) -> i64 {
        self.l
    }

    pub fn fingers(&self) -> u32 {
        self.fingers
    }

    pub fn w_total(&self) -> i64 {
        self.w_finger * self.fingers as i64
    }

    /// SPICE instance line: drain, gate, source, body.
    pub fn spice(&self, name: &str, d: &str, g: &str, s: &str, b: &str) -> String {
        format!(
            "X{name} {d} {g} {s} {b} {} w={}u l={}u ng={}",
            K::MODEL,
            um(self.w_total()),
            um(self.l),
            self.fingers
        )
    }

    /// The same device with another finger count (dummies are single fingers of the group's size).
    pub fn with_fingers(&self, fingers: u32) -> Result<Self, Error> {
        Self::new(self.w_finger, self.l, fingers)
    }
}
