//! The rppd resistor: one unit, and arrays of equal units.
