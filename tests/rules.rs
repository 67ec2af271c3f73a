use std::path::PathBuf;
use std::process::Command;

use spar_weave::layout::tech::*;

/// Rule, value printed in SG13G2 Layout Rules (Rev. 0.4) in um, and the constant the library uses.
const PRINTED: &[(&str, &str, i64)] = &[
    ("Act.a", "0.15", ACT_A),
    ("Act.b", "0.21", ACT_B),
    ("Act.c", "0.23", ACT_C),
    ("TGO.a", "0.27", TGO_A),
    ("TGO.c", "0.34", TGO_C),
    ("TGO.f", "0.86", TGO_F),
    ("Gat.a3", "0.45", GAT_A3),
    ("Gat.a4", "0.40", GAT_A4),
    ("Gat.b", "0.18", GAT_B),
    ("Gat.b1", "0.25", GAT_B1),
    ("Gat.c", "0.18", GAT_C),
    ("Gat.d", "0.07", GAT_D),
    ("pSD.b", "0.31", PSD_B),
    ("pSD.c", "0.18", PSD_C),
    ("pSD.c1", "0.03", PSD_C1),
    ("pSD.d", "0.18", PSD_D),
    ("pSD.i1", "0.40", PSD_I1),
    ("pSD.j1", "0.40", PSD_J1),
    ("NW.a", "0.62", NW_A),
    ("NW.c1", "0.62", NW_C1),
    ("NW.d1", "0.62", NW_D1),
    ("NW.e1", "0.62", NW_E1),
    ("Cnt.a", "0.16", CNT_A),
    ("Cnt.b", "0.18", CNT_B),
    ("Cnt.c", "0.07", CNT_C),
    ("Cnt.d", "0.07", CNT_D),
    ("Cnt.e", "0.14", CNT_E),
    ("Cnt.f", "0.11", CNT_F),
    ("Cnt.g2", "0.09", CNT_G2),
    ("M1.a", "0.16", M1_A),
    ("M1.b", "0.18", M1_B),
    ("M1.c1", "0.05", M1_C1),
    ("M1.e", "0.22", M1_E),
    ("Mn.a", "0.20", MN_A),
    ("Mn.b", "0.21", MN_B),
    ("Mn.c1", "0.05", MN_C1),
    ("Mn.e", "0.24", MN_E),
    ("V1.a", "0.19", V1_A),
    ("V1.b", "0.22", V1_B),
    ("V1.c", "0.01", V1_C),
    ("V1.c1", "0.05", V1_C1),
    ("Vn.a", "0.19", VN_A),
    ("Vn.b", "0.22", VN_B),
    ("Vn.c1", "0.05", VN_C1),
    ("EXTB.c", "0.31", EXTB_C),
    ("Sal.b", "0.42", SAL_B),
    ("Sal.c", "0.20", SAL_C),
    ("Sal.d", "0.20", SAL_D),
    ("Rppd.a", "0.50", RPPD_A),
    ("Rppd.b", "0.18", RPPD_B),
    ("Rppd.c", "0.20", RPPD_C),
    ("Rppd.d", "0.18", RPPD_D),
    ("Rppd.e", "0.50", RPPD_E),
    ("LU.a", "20.00", LU_A),
    ("LU.b", "20.00", LU_B),
];

fn nm(printed: &str) -> i64 {
    spar_weave::layout::geom::parse_um(printed).unwrap()
}

#[test]
fn constants_equal_the_printed_rules() {
    for (rule, printed, constant) in PRINTED {
        assert_eq!(nm(printed), *constant, "{rule}: the document prints {printed} um");
    }
}

#[test]
fn layers_follow_the_kit_layer_table() {
    let expected = [
        (ACTIV, 1, 0),
        (GATPOLY, 5, 0),
        (CONT, 6, 0),
        (NSD, 7, 0),
        (METAL1, 8, 0),
        (METAL1_PIN, 8, 2),
        (METAL1_TEXT, 8, 25),
        (METAL2, 10, 0),
        (METAL2_PIN, 10, 2),
        (METAL2_TEXT, 10, 25),
        (PSD, 14, 0),
        (VIA1, 19, 0),
        (SALBLOCK, 28, 0),
        (NWELL, 31, 0),
        (THICKGATEOX, 44, 0),
        (EXTBLOCK, 111, 0),
        (METAL3, 30, 0),
        (METAL3_PIN, 30, 2),
        (METAL3_TEXT, 30, 25),
        (METAL4, 50, 0),
        (METAL4_PIN, 50, 2),
        (METAL4_TEXT, 50, 25),
        (METAL5, 67, 0),
        (VIA2, 29, 0),
        (VIA3, 49, 0),
        (VIA4, 66, 0),
        (POLYRES, 128, 0),
        (PR_BOUNDARY, 189, 4),
        (PR_BOUNDARY_DRAWING, 189, 0),
    ];
    for (layer, number, datatype) in expected {
        assert_eq!((layer.number, layer.datatype), (number, datatype), "{}", layer.name);
    }
    assert_eq!(METALS.map(|l| l.number), [8, 10, 30, 50, 67]);
    assert_eq!(VIAS.map(|l| l.number), [19, 29, 49, 66]);
    assert_eq!((PIN_DATATYPE, TEXT_DATATYPE, FILLER_DATATYPE, NOFILL_DATATYPE), (2, 25, 22, 23));
}

/// Every layer of the map against the kit's KLayout layer properties, read as a second
/// source: `Metal3` is `Metal3.drawing` there, `Metal1.pin` keeps its name. A missing file fails.
#[test]
fn layers_match_the_kit_layer_properties() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
    let lyp = PathBuf::from(root).join("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp");
    let text = std::fs::read_to_string(&lyp).unwrap_or_else(|e| panic!("{}: {e}", lyp.display()));
    let all = [
        ACTIV, GATPOLY, CONT, NSD, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT, METAL4,
        METAL4_PIN, METAL4_TEXT, METAL5, PSD, VIA1, VIA2, VIA3, VIA4, SALBLOCK, NWELL, THICKGATEOX, EXTBLOCK, POLYRES, PR_BOUNDARY_DRAWING,
    ];
    for layer in all {
        let name = if layer.name.contains('.') { layer.name.to_string() } else { format!("{}.drawing", layer.name) };
        let source = lyp_source(&text, &name).unwrap_or_else(|| panic!("{name} is not in {}", lyp.display()));
        assert_eq!(source, format!("{}/{}", layer.number, layer.datatype), "{name}");
    }
    assert_eq!(lyp_source(&text, "prBoundary.boundary").as_deref(), Some("189/4"));
}

/// The `source` that follows a layer's `name` in a KLayout layer properties file.
fn lyp_source(text: &str, name: &str) -> Option<String> {
    let at = text.find(&format!("<name>{name}</name>"))?;
    let rest = &text[at..];
    let open = rest.find("<source>")? + "<source>".len();
    let close = rest[open..].find("</source>")?;
    let source = rest[open..open + close].trim();
    let source = source.split('@').next().unwrap_or(source).trim();
    Some(source.to_string())
}

#[test]
fn layer_properties_reader_takes_the_named_entry_only() {
    let text = "<name>Metal3.pin</name>\n<source>30/2@1</source>\n<name>Metal3.drawing</name> <source>30/0</source>";
    assert_eq!(lyp_source(text, "Metal3.drawing").as_deref(), Some("30/0"));
    assert_eq!(lyp_source(text, "Metal3.pin").as_deref(), Some("30/2"));
    assert_eq!(lyp_source(text, "Metal4.drawing"), None);
    assert_eq!(lyp_source("<name>Metal4.drawing</name>", "Metal4.drawing"), None);
}

/// The table above against the kit's own copy of the document. A missing document or
/// pdftotext fails the test.
#[test]
fn table_matches_the_kit_document() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
    let pdf = PathBuf::from(root).join("ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf");
    assert!(pdf.exists(), "{} is missing", pdf.display());
    let run = Command::new("pdftotext").args(["-layout"]).arg(&pdf).arg("-").output().expect("pdftotext must be installed");
    assert!(run.status.success(), "pdftotext failed on {}", pdf.display());
    let text = String::from_utf8_lossy(&run.stdout);
    for (rule, printed, _) in PRINTED {
        let value = printed_value(&text, rule).unwrap_or_else(|| panic!("{rule} is not in the document"));
        assert_eq!(value, *printed, "{rule}");
    }
}

/// Value of the first table row of a rule: the last word of the line that starts with its name.
fn printed_value(text: &str, rule: &str) -> Option<String> {
    text.lines()
        .map(str::trim_start)
        .find(|line| line.split_whitespace().next() == Some(rule))
        .and_then(|line| line.split_whitespace().last())
        .map(str::to_string)
}

/// The reader above finds a wrong value and a missing rule.
#[test]
fn document_reader_catches_a_wrong_or_missing_row() {
    let text = " Act.b            Min. Activ space or notch            0.22\n Cnt.a  Min. and max. Cont width 0.16\n";
    assert_ne!(printed_value(text, "Act.b").as_deref(), Some("0.21"));
    assert_eq!(printed_value(text, "Cnt.a").as_deref(), Some("0.16"));
    assert_eq!(printed_value(text, "Gat.a3"), None);
    assert_eq!(printed_value(text, "Act"), None);
}
