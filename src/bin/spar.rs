use std::path::{Path, PathBuf};
use std::process::ExitCode;

use spar_weave::cells::{self, OtaSizes};
use spar_weave::design::fuse::{self, FuseBit};
use spar_weave::design::{characterise, offset, trim};
use spar_weave::layout::geom::um;
use spar_weave::sim::{ngspice, swing};
use spar_weave::design::ota::{self, Targets};
use spar_weave::layout::tech;
use spar_weave::Error;

const USAGE: &str = "usage: spar build [--kit NAME] [--out DIR] [--kprime FILE] [--target KEY=VALUE ...] [--size KEY=UM ...] [CELL ...]
       spar check CELL.gds CELL.toml
       spar characterise [--out FILE] [--runs DIR]
       spar size [--kprime FILE] [--runs DIR] [--target KEY=VALUE ...]
       spar swing LOG --min-db GAIN
       spar trim LOG
       spar trimmed LOG";

fn value<'a>(rest: &mut impl Iterator<Item = &'a String>, flag: &str) -> Result<&'a String, Error> {
    rest.next().ok_or_else(|| Error::new(format!("{flag} needs a value\n{USAGE}")))
}

fn build(args: &[String]) -> Result<(), Error> {
    let mut out = PathBuf::from("build");
    let mut kprime = PathBuf::from("views/kprime.toml");
    let mut kit = tech::KIT.to_string();
    let mut names = Vec::new();
    let mut overrides = Vec::new();
    let mut targets = Targets::default();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = PathBuf::from(value(&mut rest, arg)?),
            "--kprime" => kprime = PathBuf::from(value(&mut rest, arg)?),
            "--size" => overrides.push(value(&mut rest, arg)?.clone()),
            "--target" => targets.set(value(&mut rest, arg)?)?,
            "--kit" => kit = value(&mut rest, arg)?.clone(),
            flag if flag.starts_with('-') => return Err(Error::new(format!("unknown option {flag}\n{USAGE}"))),
            name => names.push(name.to_string()),
        }
    }
    tech::check_kit(&kit)?;

    // size, with the trim LSB from the offset slope of the sized schematic, and draw; then hold
    // every current source out of its knee before any view is written
    let process = characterise::load_process(&kprime)?;
    let draw = |design: &ota::Design| {
        let mut sizes = OtaSizes::from_design(design);
        for assignment in &overrides {
            sizes.set(assignment)?;
        }
        cells::render(&names, &sizes, Some(design))
    };
    // a refused size or name must leave no file behind, so draw once before the slope runs
    let provisional = ota::size(&targets, &process)?;
    draw(&provisional)?;
    cells::writable(&out, &cells::FOLDERS)?;
    let slope = trim::slope(&provisional, &out.join("sizing"))?;
    targets.trim_lsb = trim::lsb_for(slope)?;
    let design = ota::size(&targets, &process)?;
    println!(
        "ota_trim_dac: offset slope {:.3} mV/uA at ff_cold, LSB {:.2} uA, full scale {:.2} mV there",
        slope * 1e-3,
        design.trim.lsb * 1e6,
        7.0 * design.trim.lsb * slope * 1e3
    );
    let (views, files) = draw(&design)?;

    let rows = ota::check_operating_point(&design, &out.join("sizing"))?;
    let tightest = rows.iter().min_by(|a, b| a.spare().total_cmp(&b.spare())).expect("rows exist");
    println!(
        "ota: operating point holds at {} points; tightest {} at {} ({}), {:.0} mV spare",
        rows.len(),
        tightest.device,
        tightest.corner,
        tightest.bias.name(),
        tightest.spare() * 1e3
    );
    let reads = OtaSizes::from_design(&design).fuse.check_read_path(&out.join("sizing"))?;
    let least = reads
        .iter()
        .flat_map(|r| r.sources.iter().map(move |s| (r, s.margin())))
        .min_by(|a, b| a.1.total_cmp(&b.1))
        .expect("reads exist");
    println!(
        "fuse_bit: read path holds at {} points; least source headroom {:.0} mV at {} with the fuse {}",
        reads.len(),
        least.1 * 1e3,
        least.0.corner,
        least.0.state
    );

    cells::write(&files, &out)?;
    for view in views {
        println!("{}: {}, {:.1} um2", view.name(), view.size_text(), view.area_um2());
    }
    Ok(())
}

fn size(args: &[String]) -> Result<(), Error> {
    let mut kprime = PathBuf::from("views/kprime.toml");
    let mut runs = PathBuf::from("build/size");
    let mut targets = Targets::default();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--kprime" => kprime = PathBuf::from(value(&mut rest, arg)?),
            "--runs" => runs = PathBuf::from(value(&mut rest, arg)?),
            "--target" => targets.set(value(&mut rest, arg)?)?,
            other => return Err(Error::new(format!("unknown argument {other}\n{USAGE}"))),
        }
    }
    let design = ota::size(&targets, &characterise::load_process(&kprime)?)?;
    let s = &design.sized;
    println!("currents (uA): I3 {:.2}  I4 = I5 {:.2}  I6 = I7 {:.2}  I12 {:.2}", s.i3 * 1e6, s.i4 * 1e6, s.i6 * 1e6, s.i12 * 1e6);
    for n in 1..=14 {
        println!("S{n} = {:.2}", s.s[n]);
    }
    println!("S1 from the gain-bandwidth alone = {:.2}; least S4 for the input range = {:.2}", s.s1_bandwidth, s.s4_common_mode);
    println!("R1 = {:.0} ohm, R2 = {:.0} ohm (procedure); drawn {:.0} ohm and {:.0} ohm", s.r1, s.r2, design.resistance("R1"), design.resistance("R2"));
    println!("power = {:.3} mW at {} V; gain estimate {:.0} ({:.1} dB)", s.power * 1e3, ngspice::SS_HOT.vdd, s.gain, 20.0 * s.gain.log10());
    for device in &design.devices {
        println!("{:<4} {}", device.name, device.nets.join(" "));
    }
    fuse_figures(&OtaSizes::from_design(&design).fuse, &runs)
}

/// The fuse bit's sizing figures: the reference, the comparator's offset, the margin from the hand
/// formula and the read path's operating point.
fn fuse_figures(bit: &FuseBit, runs: &Path) -> Result<(), Error> {
    println!();
    println!(
        "fuse_bit: read current {:.1} uA ({} x IBIAS), reference {} rppd units of {} x {} um, {:.0} ohm at tt (the mean of {:.0} and {:.0} ohm)",
        bit.read_current() * 1e6,
        fuse::SOURCE_UNITS / fuse::DIODE_UNITS,
        fuse::REFERENCE_UNITS,
        um(fuse::REFERENCE_W),
        um(bit.reference_l),
        bit.reference_typical(),
        fuse::R_FUSE_INTACT,
        fuse::R_FUSE_BLOWN
    );
    let (nmos, pmos) = offset::kit_mismatch()?;
    let offsets = bit.offsets(runs, &nmos, &pmos)?;
    println!(
        "comparator: input pair {} x {} um / {} um each, tail {} x {} um / {} um; offset sigma from the threshold mismatch",
        bit.input.fingers(),
        um(bit.input.w_finger()),
        um(bit.input.l()),
        bit.tail.fingers(),
        um(bit.tail.w_finger()),
        um(bit.tail.l())
    );
    println!("corner   pair  cross-coupled  gain  sigma (mV, gain from the operating point)");
    for o in &offsets {
        println!("{:<8} {:>5.2} {:>13.2} {:>5.1} {:>6.2}", o.corner, o.pair * 1e3, o.latch * 1e3, o.gain, o.sigma() * 1e3);
    }
    println!("corner   reference  intact side  blown side  3 sigma offset  margin (mV, hand formula)");
    for hand in bit.hand_margins(&fuse::kit_rppd_sheets()?, &offsets)? {
        println!(
            "{:<8} {:>7.0} ohm {:>11.1} {:>11.1} {:>15.1} {:>8.1}",
            hand.corner,
            hand.reference,
            hand.intact * 1e3,
            hand.blown * 1e3,
            hand.offset * 1e3,
            hand.margin() * 1e3
        );
    }
    println!("corner   fuse     V(F)-V(REF)  select drop  source headroom over saturation (mV, operating point)");
    for read in bit.check_read_path(runs)? {
        println!(
            "{:<8} {:<7} {:>11.1} {:>12.1} {:>12.0} {:>6.0}",
            read.corner,
            read.state,
            read.dv * 1e3,
            read.selects[0].vds.max(read.selects[1].vds) * 1e3,
            read.sources[0].margin() * 1e3,
            read.sources[1].margin() * 1e3
        );
    }
    Ok(())
}

fn characterise(args: &[String]) -> Result<(), Error> {
    let mut out = PathBuf::from("build/kprime.toml");
    let mut runs = PathBuf::from("build/characterise");
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = PathBuf::from(value(&mut rest, arg)?),
            "--runs" => runs = PathBuf::from(value(&mut rest, arg)?),
            other => return Err(Error::new(format!("unknown argument {other}\n{USAGE}"))),
        }
    }
    let result = characterise::characterise(&Targets::default(), &runs)?;
    if let Some(dir) = out.parent() {
        std::fs::create_dir_all(dir)?;
    }
    std::fs::write(&out, result.to_toml())?;
    println!(
        "characterise: {} passes, gm1 {:.1} uS predicted against {:.1} uS simulated, S1 {:.2}, W1 L1 {:.1} um2",
        result.passes,
        result.gm1_predicted * 1e6,
        result.gm1_simulated * 1e6,
        result.s1,
        result.input_area_um2
    );
    Ok(())
}

/// Prints the decisions; a miss is an error after the report is out.
fn check(args: &[String]) -> Result<(), Error> {
    let [gds, manifest] = args else {
        return Err(Error::new(format!("check needs a GDS and a manifest\n{USAGE}")));
    };
    let report = spar_weave::check::check(gds.as_ref(), manifest.as_ref()).map_err(|e| Error::new(format!("check: {e}")))?;
    for line in &report.lines {
        println!("{line}");
    }
    if report.passed() {
        Ok(())
    } else {
        Err(Error::new(format!("check: {} missed {}", report.cell, report.misses.join(", "))))
    }
}

/// The swing bench's figures from its log, for signoff's post step.
fn swing(args: &[String]) -> Result<(), Error> {
    let mut log = None;
    let mut min_db = None;
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--min-db" => {
                let text = value(&mut rest, arg)?;
                min_db = Some(text.parse::<f64>().map_err(|_| Error::new(format!("--min-db: '{text}' is not a number")))?);
            }
            flag if flag.starts_with('-') => return Err(Error::new(format!("unknown option {flag}\n{USAGE}"))),
            path if log.is_none() => log = Some(PathBuf::from(path)),
            extra => return Err(Error::new(format!("one log only, not also {extra}\n{USAGE}"))),
        }
    }
    let log = log.ok_or_else(|| Error::new(format!("swing needs the bench's log\n{USAGE}")))?;
    let min_db = min_db.ok_or_else(|| Error::new(format!("swing needs --min-db\n{USAGE}")))?;
    let text = std::fs::read_to_string(&log).map_err(|e| Error::new(format!("{}: {e}", log.display())))?;
    let points = swing::read_points(&text).map_err(|e| Error::new(format!("{}: {e}", log.display())))?;
    let ends = swing::ends(&points, min_db)?;
    println!("out_low_v = {}", ends.low.out);
    println!("gain_low_db = {}", ends.low.gain_db);
    println!("out_high_v = {}", ends.high.out);
    println!("gain_high_db = {}", ends.high.gain_db);
    Ok(())
}

/// The trim bench's figures from its log, for signoff's post step.
fn trim(args: &[String]) -> Result<(), Error> {
    use spar_weave::sim::trim::{read_codes, Figures};

    let log = match args {
        [flag, ..] if flag.starts_with('-') => return Err(Error::new(format!("unknown option {flag}\n{USAGE}"))),
        [log] => PathBuf::from(log),
        [] => return Err(Error::new(format!("trim needs the bench's log\n{USAGE}"))),
        [_, extra, ..] => return Err(Error::new(format!("one log only, not also {extra}\n{USAGE}"))),
    };
    let text = std::fs::read_to_string(&log).map_err(|e| Error::new(format!("{}: {e}", log.display())))?;
    let vos = read_codes(&text).map_err(|e| Error::new(format!("{}: {e}", log.display())))?;
    let figures = Figures::of(&vos).map_err(|e| Error::new(format!("{}: {e}", log.display())))?;

    println!("code  vos (mV)  step (mV)");
    for (code, v) in vos.iter().enumerate() {
        match figures.step_to(code) {
            Some(step) => println!("{code:>4}  {v:>8.4}  {step:>9.4}"),
            None => println!("{code:>4}  {v:>8.4}"),
        }
    }
    println!("sign_count = {}", figures.sign_count);
    println!("zero_mv = {}", figures.zero_mv);
    println!("full_scale_mv = {}", figures.full_scale_up_mv);
    println!("full_scale_mv = {}", figures.full_scale_down_mv);
    for ratio in figures.step_ratios {
        println!("step_ratio = {ratio}");
    }
    Ok(())
}

/// The trimmed bench's figure from its log, for signoff's post step.
fn trimmed(args: &[String]) -> Result<(), Error> {
    use spar_weave::sim::trimmed::{read_codes, Figures};

    let log = match args {
        [flag, ..] if flag.starts_with('-') => return Err(Error::new(format!("unknown option {flag}\n{USAGE}"))),
        [log] => PathBuf::from(log),
        [] => return Err(Error::new(format!("trimmed needs the bench's log\n{USAGE}"))),
        [_, extra, ..] => return Err(Error::new(format!("one log only, not also {extra}\n{USAGE}"))),
    };
    let text = std::fs::read_to_string(&log).map_err(|e| Error::new(format!("{}: {e}", log.display())))?;
    let readings = read_codes(&text).map_err(|e| Error::new(format!("{}: {e}", log.display())))?;
    let figures = Figures::of(&readings).map_err(|e| Error::new(format!("{}: {e}", log.display())))?;

    println!("code  bank (mV)  reference (mV)  bank shift  reference shift     error");
    let zero = readings[0].expect("code 0 is read");
    println!("{:>4}  {:>9.4}  {:>14.4}", 0, zero.bank_mv, zero.reference_mv);
    for shift in &figures.shifts {
        let reading = readings[shift.code].expect("every shifted code is read");
        let mark = if shift.code == figures.worst_code { "  largest" } else { "" };
        println!(
            "{:>4}  {:>9.4}  {:>14.4}  {:>10.4}  {:>15.4}  {:>8.4}{mark}",
            shift.code, reading.bank_mv, reading.reference_mv, shift.bank_mv, shift.reference_mv, shift.error_mv
        );
    }
    println!("shift_error_mv = {}", figures.shift_error_mv);
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("characterise") => characterise(&args[1..]),
        Some("check") => check(&args[1..]),
        Some("size") => size(&args[1..]),
        Some("swing") => swing(&args[1..]),
        Some("trim") => trim(&args[1..]),
        Some("trimmed") => trimmed(&args[1..]),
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
