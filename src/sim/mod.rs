//! ngspice runs and the second methods.

pub mod crosscheck;
pub mod ngspice;
pub mod swing;
pub mod trim;
pub mod trimmed;
