use std::path::PathBuf;
use std::process::ExitCode;

use spar_weave::cells::{self, OtaSizes};
use spar_weave::tech;
use spar_weave::Error;

const USAGE: &str = "usage: spar build [--kit NAME] [--out DIR] [--size KEY=UM ...] [CELL ...]";

fn build(args: &[String]) -> Result<(), Error> {
    let mut out = PathBuf::from("build");
    let mut kit = tech::KIT.to_string();
    let mut names = Vec::new();
    let mut sizes = OtaSizes::default();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = PathBuf::from(rest.next().ok_or_else(|| Error::new("--out needs a folder"))?),
            "--size" => sizes.set(rest.next().ok_or_else(|| Error::new("--size needs KEY=UM"))?)?,
            "--kit" => kit = rest.next().ok_or_else(|| Error::new("--kit needs a name"))?.clone(),
            flag if flag.starts_with('-') => return Err(Error::new(format!("unknown option {flag}\n{USAGE}"))),
            name => names.push(name.to_string()),
        }
    }
    tech::check_kit(&kit)?;
    for view in cells::build(&names, &sizes, &out)? {
        println!("{}: {}, {:.1} um2", view.name(), view.size_text(), view.area_um2());
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        _ => Err(Error::new(USAGE)),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("spar: {e}");
            ExitCode::FAILURE
        }
    }
}
