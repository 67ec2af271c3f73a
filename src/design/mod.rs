//! The OTA's sizing, its sized devices and their checks, characterisation and the offset budget.

pub mod characterise;
pub mod offset;
pub mod ota;
pub mod sizing;
pub mod fuse;
pub mod trim;
