//! The rppd resistor: one unit, and arrays of equal units.
//!
//! A unit is drawn in its own frame as a vertical strip of GatPoly, x from 0 to w and y from
//! -HEAD to l + HEAD. The body (y from 0 to l) lies under SalBlock and PolyRes, and each head
//! holds one row of Cont under a Metal1 pad. The first head is the one below the body.

use crate::layout::geom::{um, Rect};
use crate::views::intent::{self, Wiring};
use crate::layout::{spread, Block, Layout};
use crate::layout::tap::{GuardRing, PTap, TapKind};
use crate::layout::tech::*;
use crate::Error;

pub const MODEL: &str = "rppd";

/// GatPoly past the body at each end: Rppd.c, one Cont, then Cnt.d.
pub const HEAD: i64 = RPPD_C + CNT_A + CNT_D;

/// pSD and EXTBlock reach this far past every GatPoly of an array, 20 nm over Rppd.b and Rppd.d,
/// so that the SalBlock of the outer units (Sal.c) stays inside both.
pub const IMPLANT_OVER_POLY: i64 = SAL_C;

/// GatPoly to GatPoly between neighbouring units. It leaves 0.6 um between their SalBlocks
/// (Sal.b asks 0.42 um) and 1 um between their head pads (M1.e asks 0.22 um).
pub const UNIT_GAP: i64 = 1000;

/// From the implant edge of an array to the inside of its ring's diffusion. The ring's own pSD
/// reaches 0.1 um past its diffusion, so 0.5 um is left to the array's EXTBlock (EXTB.c) and pSD (pSD.b).
pub const RING_CLEARANCE: i64 = 600;
pub const RING_WIDTH: i64 = 600;
/// pSD of a p+ ring past its diffusion, as the ring draws it.
const RING_PSD: i64 = 100;

// margins
const _: () = assert!(IMPLANT_OVER_POLY >= RPPD_B && IMPLANT_OVER_POLY >= RPPD_D);
const _: () = assert!(UNIT_GAP - 2 * SAL_C >= SAL_B && UNIT_GAP - SAL_C >= SAL_D && UNIT_GAP >= M1_E);
const _: () = assert!(RING_CLEARANCE - RING_PSD >= EXTB_C && RING_CLEARANCE - RING_PSD >= PSD_B);

/// One rppd unit: body width and length in nm, the length being the SalBlock extent along the current.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rppd {
    w: i64,
    l: i64,
}

impl Rppd {
    pub fn new(w: i64, l: i64) -> Result<Self, Error> {
        for (what, value) in [("width", w), ("length", l)] {
            if value % GRID != 0 {
                return Err(Error::new(format!("rppd: {what} {} um is off the {GRID} nm grid", um(value))));
            }
        }
        if w < RPPD_A {
            return Err(Error::new(format!("rppd: width {} um is below {} um (Rppd.a)", um(w), um(RPPD_A))));
        }
        if l < RPPD_E {
            return Err(Error::new(format!("rppd: SalBlock length {} um is below {} um (Rppd.e)", um(l), um(RPPD_E))));
        }
        Ok(Rppd { w, l })
    }

    pub fn w(&self) -> i64 {
        self.w
    }

    pub fn l(&self) -> i64 {
        self.l
    }

    /// SPICE instance line: the two heads, then the body (substrate).
    pub fn spice(&self, name: &str, a: &str, b: &str, body: &str) -> String {
        format!("X{name} {a} {b} {body} {MODEL} w={}u l={}u", um(self.w), um(self.l))
    }

    /// Draw the unit with its lower left body corner at (x, 0). Returns the Metal1 pads of the
    /// first (lower) and second (upper) head.
    fn draw(&self, layout: &mut Layout, x: i64, nets: [&str; 2]) -> Result<[Rect; 2], Error> {
        let (w, l) = (self.w, self.l);
        layout.add(GATPOLY, Rect::new(x, -HEAD, x + w, l + HEAD), None)?;
        layout.add(SALBLOCK, Rect::new(x - SAL_C, 0, x + w + SAL_C, l), None)?;
        layout.add(POLYRES, Rect::new(x, 0, x + w, l), None)?;

        let cuts = spread(x, x + w, CNT_A, CNT_B, CNT_D);
        if cuts.is_empty() {
            return Err(Error::new(format!("{}: an rppd head {} um wide holds no contact", layout.name, um(w))));
        }
        let rows = [-RPPD_C - CNT_A, l + RPPD_C];
        let mut pads = [Rect::new(0, 0, 0, 0); 2];
        for (head, y) in rows.into_iter().enumerate() {
            for cx in &cuts {
                layout.add(CONT, Rect::new(*cx, y, cx + CNT_A, y + CNT_A), Some(nets[head]))?;
            }
            let pad = Rect::new(x, y - CNT_D, x + w, y + CNT_A + CNT_D);
            layout.add(METAL1, pad, Some(nets[head]))?;
            pads[head] = pad;
        }
        Ok(pads)
    }
}

/// Equal rppd units in one row, joined in series or in parallel, with dummy units at both ends.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RppdArray {
    unit: Rppd,
    units: u32,
    wiring: Wiring,
    end_dummies: u32,
}

impl RppdArray {
    pub fn new(unit: Rppd, units: u32, wiring: Wiring, end_dummies: u32) -> Result<Self, Error> {
        let size = format!("{} x {} um", um(unit.w), um(unit.l));
        if units == 0 {
            return Err(Error::new(format!("rppd array of {size} units: the unit count is 0")));
        }
        if end_dummies == 0 {
            return Err(Error::new(format!(
                "rppd array of {size} units: end dummies 0, and every array ends in dummy units"
            )));
        }
        Ok(RppdArray { unit, units, wiring, end_dummies })
    }

    pub fn unit(&self) -> Rppd {
        self.unit
    }

    pub fn units(&self) -> u32 {
        self.units
    }

    pub fn wiring(&self) -> Wiring {
        self.wiring
    }

    pub fn end_dummies(&self) -> u32 {
        self.end_dummies
    }

    /// Centre to centre distance of neighbouring units.
    pub fn pitch(&self) -> i64 {
        self.unit.w + UNIT_GAP
    }

    /// Nets of the first and second head of unit `k` (from 0). Series joins are named
    /// `{device}_{j}` after the unit j below them, as the schematic names them.
    fn head_nets(&self, device: &str, ends: [&str; 2], k: u32) -> [String; 2] {
        if self.wiring == Wiring::Parallel {
            return [ends[0].to_string(), ends[1].to_string()];
        }
        let joint = |j: u32| match j {
            0 => ends[0].to_string(),
            j if j == self.units => ends[1].to_string(),
            j => format!("{device}_{j}"),
        };
        // from the current's view the unit runs from joint k to joint k + 1, entering at its
        // first head when k is even
        if k % 2 == 0 {
            [joint(k), joint(k + 1)]
        } else {
            [joint(k + 1), joint(k)]
        }
    }

    /// The units, then the dummies left and right, in the schematic's form.
    pub fn spice(&self, device: &str, ends: [&str; 2], rail: &str) -> Vec<String> {
        let mut lines = Vec::new();
        for k in 0..self.units {
            let (a, b) = match self.wiring {
                Wiring::Series => {
                    let from = if k == 0 { ends[0].to_string() } else { format!("{device}_{k}") };
                    let to = if k + 1 == self.units { ends[1].to_string() } else { format!("{device}_{}", k + 1) };
                    (from, to)
                }
                Wiring::Parallel => (ends[0].to_string(), ends[1].to_string()),
            };
            lines.push(self.unit.spice(&format!("{device}_{}", k + 1), &a, &b, rail));
        }
        for side in ["L", "R"] {
            for k in 1..=self.end_dummies {
                lines.push(self.unit.spice(&format!("{device}_D{side}{k}"), rail, rail, rail));
            }
        }
        lines
    }

    /// The array in a closed p+ ring on `rail`, its dummies tied to the ring. An end on the rail
    /// (a reference to ground) is tied to the ring through the dummy heads on its side: the first
    /// end to the left, the second to the right.
    pub fn block(&self, name: &str, device: &str, ends: [&str; 2], rail: &str) -> Result<Block, Error> {
        if ends[0] == ends[1] {
            return Err(Error::new(format!("{name}: both ends of the array are on {}", ends[0])));
        }
        let mut layout = Layout::new(name);
        let pitch = self.pitch();
        let dummies = self.end_dummies as i64;
        let slots = self.units as i64 + 2 * dummies;

        // units
        let mut first_pads = Vec::new();
        let mut second_pads = Vec::new();
        for k in 0..self.units {
            let x = (dummies + k as i64) * pitch;
            let nets = self.head_nets(device, ends, k);
            let [first, second] = self.unit.draw(&mut layout, x, [&nets[0], &nets[1]])?;
            first_pads.push(first);
            second_pads.push(second);
        }

        // dummies, left then right
        let mut dummy_pads = Vec::new();
        for slot in (0..dummies).chain(slots - dummies..slots) {
            dummy_pads.push(self.unit.draw(&mut layout, slot * pitch, [rail, rail])?);
        }

        // joins
        let mut terminals = Vec::new();
        match self.wiring {
            Wiring::Series => {
                for k in 0..self.units as usize - 1 {
                    let pads = if k % 2 == 0 { &second_pads } else { &first_pads };
                    layout.add(METAL1, pads[k].union(&pads[k + 1]), Some(&format!("{device}_{}", k + 1)))?;
                }
                let last = self.units as usize - 1;
                let free = if last % 2 == 0 { second_pads[last] } else { first_pads[last] };
                terminals.push((ends[0].to_string(), METAL1, first_pads[0]));
                terminals.push((ends[1].to_string(), METAL1, free));
            }
            Wiring::Parallel => {
                for (end, pads) in ends.iter().zip([&first_pads, &second_pads]) {
                    let bar = pads[0].union(&pads[pads.len() - 1]);
                    if pads.len() > 1 {
                        layout.add(METAL1, bar, Some(end))?;
                    }
                    terminals.push((end.to_string(), METAL1, bar));
                }
            }
        }

        // implants over the whole row
        let poly = crate::layout::geom::bounds(layout.on(GATPOLY).map(|s| &s.rect))
            .ok_or_else(|| Error::new(format!("{name}: no unit drawn")))?;
        let implant = poly.grow(IMPLANT_OVER_POLY);
        layout.add(PSD, implant, None)?;
        layout.add(EXTBLOCK, implant, None)?;

        // ring, and the dummies run out to it
        let hole = implant.grow(RING_CLEARANCE);
        let sides = GuardRing::<PTap>::new(RING_WIDTH)?.draw(&mut layout, hole, rail)?;
        let [_, _, left, right] = sides;
        let inner = dummies as usize;
        for head in 0..2 {
            let left_run = Rect::new(left.x0, dummy_pads[0][head].y0, dummy_pads[inner - 1][head].x1, dummy_pads[0][head].y1);
            let right_run = Rect::new(dummy_pads[inner][head].x0, dummy_pads[inner][head].y0, right.x1, dummy_pads[inner][head].y1);
            layout.add(METAL1, left_run, Some(rail))?;
            layout.add(METAL1, right_run, Some(rail))?;
        }

        // an end on the rail out to the ring
        for (k, (end, _, pad)) in terminals.iter().enumerate() {
            if end == rail {
                let run = if k == 0 { Rect::new(left.x0, pad.y0, pad.x1, pad.y1) } else { Rect::new(pad.x0, pad.y0, right.x1, pad.y1) };
                layout.add(METAL1, run, Some(rail))?;
            }
        }
        for side in sides {
            terminals.push((rail.to_string(), METAL1, side));
        }

        let array = intent::Array {
            name: name.to_string(),
            model: MODEL.to_string(),
            device: device.to_string(),
            ends: ends.iter().map(|e| e.to_string()).collect(),
            wiring: self.wiring,
            w_nm: self.unit.w,
            l_nm: self.unit.l,
            units: self.units,
            rail: rail.to_string(),
            end_dummies: self.end_dummies,
        };
        let ring = intent::Ring {
            name: format!("{name}_ring"),
            tap: PTap::NAME.to_string(),
            net: rail.to_string(),
            encloses: vec![name.to_string()],
        };
        Ok(Block {
            layout,
            terminals,
            spice: self.spice(device, ends, rail),
            groups: Vec::new(),
            arrays: vec![array],
            rings: vec![ring],
        })
    }
}
