//! Substrate and well ties: single taps and closed guard rings.

use std::marker::PhantomData;

use crate::layout::geom::Rect;
use crate::layout::{spread, Layout};
use crate::layout::tech::*;
use crate::Error;

pub trait TapKind: Copy + std::fmt::Debug {
    /// p+ diffusion in the substrate, or n+ diffusion in an n-well.
    const P_PLUS: bool;
    const NAME: &'static str;
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PTap;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct NTap;

impl TapKind for PTap {
    const P_PLUS: bool = true;
    const NAME: &'static str = "ptap";
}

impl TapKind for NTap {
    const P_PLUS: bool = false;
    const NAME: &'static str = "ntap";
}

/// pSD reaches this far past a p+ tap (pSD.c1 asks 0.03 um).
const PSD_OVER_TAP: i64 = 100;

/// Contacts, Metal1 and implant over one rectangle of tap diffusion.
fn tap_rect<T: TapKind>(layout: &mut Layout, rect: Rect, net: &str, along_x: bool) -> Result<(), Error> {
    layout.add(ACTIV, rect, None)?;
    layout.add(METAL1, rect, Some(net))?;
    if T::P_PLUS {
        layout.add(PSD, rect.grow(PSD_OVER_TAP), None)?;
    }
    let across = if along_x { (rect.y0, rect.y1) } else { (rect.x0, rect.x1) };
    let along = if along_x { (rect.x0, rect.x1) } else { (rect.y0, rect.y1) };
    let centre = (across.0 + across.1) / 2 - CNT_A / 2;
    let centre = centre - centre.rem_euclid(GRID);
    let margin = CNT_C;
    for p in spread(along.0, along.1, CNT_A, CNT_B, margin) {
        let cut = if along_x {
            Rect::new(p, centre, p + CNT_A, centre + CNT_A)
        } else {
            Rect::new(centre, p, centre + CNT_A, p + CNT_A)
        };
        layout.add(CONT, cut, Some(net))?;
    }
    Ok(())
}

/// A single tie of the given size.
#[derive(Clone, Copy, Debug)]
pub struct Tap<T: TapKind> {
    pub width: i64,
    pub height: i64,
    kind: PhantomData<T>,
}

impl<T: TapKind> Tap<T> {
    pub fn new(width: i64, height: i64) -> Result<Self, Error> {
        let least = CNT_A + 2 * CNT_C;
        if width < least || height < least {
            return Err(Error::new(format!("a {} must be at least {least} nm on each side", T::NAME)));
        }
        Ok(Tap { width, height, kind: PhantomData })
    }

    pub fn draw(&self, layout: &mut Layout, x: i64, y: i64, net: &str) -> Result<Rect, Error> {
        let rect = Rect::new(x, y, x + self.width, y + self.height);
        tap_rect::<T>(layout, rect, net, self.width >= self.height)?;
        Ok(rect)
    }
}

/// A closed rectangular ring of tap diffusion around an inner box.
#[derive(Clone, Copy, Debug)]
pub struct GuardRing<T: TapKind> {
    pub width: i64,
    kind: PhantomData<T>,
}

impl<T: TapKind> GuardRing<T> {
    pub fn new(width: i64) -> Result<Self, Error> {
        let least = CNT_A + 2 * CNT_C;
        if width < least {
            return Err(Error::new(format!("a {} ring must be at least {least} nm wide", T::NAME)));
        }
        crate::layout::geom::require_grid(width, "ring width")?;
        Ok(GuardRing { width, kind: PhantomData })
    }

    /// Draw the ring with its hole equal to `inner`. Returns the four sides: bottom, top, left, right.
    pub fn draw(&self, layout: &mut Layout, inner: Rect, net: &str) -> Result<[Rect; 4], Error> {
        let w = self.width;
        let bottom = Rect::new(inner.x0 - w, inner.y0 - w, inner.x1 + w, inner.y0);
        let top = Rect::new(inner.x0 - w, inner.y1, inner.x1 + w, inner.y1 + w);
        let left = Rect::new(inner.x0 - w, inner.y0, inner.x0, inner.y1);
        let right = Rect::new(inner.x1, inner.y0, inner.x1 + w, inner.y1);
        tap_rect::<T>(layout, bottom, net, true)?;
        tap_rect::<T>(layout, top, net, true)?;
        tap_rect::<T>(layout, left, net, false)?;
        tap_rect::<T>(layout, right, net, false)?;
        Ok([bottom, top, left, right])
    }
}
