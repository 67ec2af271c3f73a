//! The views of a cell: SPICE, GDS, LEF and the intent manifest, all from one drawing.

mod gds;
pub mod intent;
mod lef;
mod spice;

use crate::layout::geom::um;
use crate::views::intent::Manifest;
use crate::layout::Layout;
use crate::layout::matched::DrawnGroup;
use crate::Error;

#[derive(Clone, Debug)]
pub struct CellView {
    pub layout: Layout,
    /// Port order of the .subckt line.
    pub ports: Vec<String>,
    pub devices: Vec<String>,
    pub manifest: Manifest,
    pub description: String,
    /// Texts of the subcircuits that `devices` instantiate, written ahead of the cell's own.
    pub subcircuits: Vec<String>,
}

/// A view file: folder under the build, file name and contents.
pub type ViewFile = (&'static str, String, Vec<u8>);

impl CellView {
    pub fn new(drawn: DrawnGroup, ports: &[&str], manifest: Manifest, description: &str) -> Result<Self, Error> {
        Self::assemble(drawn.layout, drawn.spice, ports, manifest, description)
    }

    /// A cell from its drawing with ports labelled, its netlist lines and its manifest.
    pub fn assemble(
        mut layout: Layout,
        devices: Vec<String>,
        ports: &[&str],
        manifest: Manifest,
        description: &str,
    ) -> Result<Self, Error> {
        layout.normalise();
        let ports: Vec<String> = ports.iter().map(|s| s.to_string()).collect();
        let labelled: Vec<&String> = layout.ports.iter().map(|p| &p.name).collect();
        for p in &ports {
            if !labelled.contains(&p) {
                return Err(Error::new(format!("{}: port {p} is not labelled in the layout", layout.name)));
            }
        }
        for p in &labelled {
            if !ports.contains(p) {
                return Err(Error::new(format!("{}: label {p} is not a port of the netlist", layout.name)));
            }
        }
        Ok(CellView { layout, ports, devices, manifest, description: description.to_string(), subcircuits: Vec::new() })
    }

    pub fn name(&self) -> &str {
        &self.layout.name
    }


    /// Every view as (folder, file name, contents), made in memory.
    pub fn files(&self) -> Result<Vec<ViewFile>, Error> {
        let mut gds = Vec::new();
        self.gds().write(&mut gds).map_err(|e| Error::new(format!("{}: GDS not written: {e:?}", self.name())))?;
        let name = self.name();
        Ok(vec![
            ("spice", format!("{name}.spice"), self.spice().into_bytes()),
            ("lef", format!("{name}.lef"), self.lef()?.into_bytes()),
            ("intent", format!("{name}.toml"), self.manifest.to_toml()?.into_bytes()),
            ("gds", format!("{name}.gds"), gds),
        ])
    }

    /// Area of the drawing in um^2.
    pub fn area_um2(&self) -> f64 {
        self.layout.bbox().area() as f64 * 1e-6
    }

    pub fn size_text(&self) -> String {
        let b = self.layout.bbox();
        format!("{} um x {} um", um(b.width()), um(b.height()))
    }
}
