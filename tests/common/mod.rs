//! Helpers of the command tests: a scratch folder, logs written whole, and the spar binary.

#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub fn folder(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// `title`, a blank line and `lines` written as `name` in `dir`, returned as its path.
pub fn write_log(dir: &Path, name: &str, title: &str, lines: &[String]) -> String {
    let mut text = format!("{title}\n\n");
    for line in lines {
        text.push_str(line);
        text.push('\n');
    }
    // tests that share a log write it in parallel, so each writes a copy of its own and renames
    // it into place, which a reader sees whole
    let path = dir.join(name);
    let own = dir.join(format!("{name}.{:?}", std::thread::current().id()));
    std::fs::write(&own, text).unwrap();
    std::fs::rename(&own, &path).unwrap();
    path.to_str().unwrap().to_string()
}

pub fn spar(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_spar")).args(args).output().expect("spar starts")
}
