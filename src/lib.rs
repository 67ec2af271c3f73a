//! Typed layout primitives for the IHP SG13G2 3.3 V devices.

pub mod cells;
pub mod characterise;
pub mod check;
pub mod crosscheck;
pub mod geom;
pub mod intent;
pub mod layout;
pub mod matched;
pub mod mos;
pub mod ngspice;
pub mod offset;
pub mod ota;
pub mod route;
pub mod row;
pub mod rppd;
pub mod sizing;
pub mod tap;
pub mod tech;
pub mod ties;
pub mod top;
pub mod view;

use std::fmt;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Error(pub String);

impl Error {
    pub fn new(message: impl Into<String>) -> Self {
        Error(message.into())
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(e: std::io::Error) -> Self {
        Error(e.to_string())
    }
}
