//! ngspice decks: run directories with the kit .spiceinit, PWL sources, batch runs in parallel
//! (one deck per core, each ngspice single-threaded), and `.meas` results parsing.
use crate::{kit, Result};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};
use std::time::Instant;

/// Creates `dir` and puts a copy of the kit's .spiceinit into it, with `set num_threads=1` added
/// (decks run in parallel, one per core) and the option acct (the log reports the accepted time
/// points, which the gate's simulation budget counts: see [`record`]).
pub fn prepare_dir(dir: &Path) -> Result<()> {
    std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    let src = kit::spiceinit();
    let mut init = std::fs::read_to_string(&src).map_err(|e| format!("{}: {e}", src.display()))?;
    init.push_str("\n* evalflop: one thread per ngspice, decks run in parallel\nset num_threads=1\n");
    init.push_str(SPICEINIT_ACCT);
    std::fs::write(dir.join(".spiceinit"), init).map_err(|e| format!("{}: {e}", dir.display()))
}

/// A piecewise-linear source value list "t1 v1 t2 v2 ..." from (seconds, volts) points.
pub fn pwl(points: &[(f64, f64)]) -> String {
    let mut s = String::from("PWL(");
    for (i, (t, v)) in points.iter().enumerate() {
        if i > 0 {
            s.push(' ');
        }
        s.push_str(&format!("{:.4e} {:.4}", t, v));
    }
    s.push(')');
    s
}

/// Points of a digital waveform: `initial` level until the first event; each event (time, level)
/// is a linear ramp of `ramp` seconds starting at `time`. Levels are 0/1, scaled by `vdd`.
pub fn digital_points(initial: u8, events: &[(f64, u8)], ramp: f64, vdd: f64) -> Vec<(f64, f64)> {
    let lv = |b: u8| if b == 0 { 0.0 } else { vdd };
    let mut pts = vec![(0.0, lv(initial))];
    let mut cur = initial;
    for &(t, b) in events {
        if b == cur {
            continue;
        }
        pts.push((t, lv(cur)));
        pts.push((t + ramp, lv(b)));
        cur = b;
    }
    pts
}

/// One batch run: the deck file inside its directory, a run folder of this deck alone (see
/// [`own_folder`]; [`run_parallel`] refuses two jobs of one batch in the same folder).
#[derive(Clone, Debug)]
pub struct Job {
    pub dir: PathBuf,
    pub deck: String,
}

/// Writes `text` as `deck` into a run folder of its own, `<dir>/<deck name without extension>`
/// (emptied first, then prepared by [`prepare_dir`]: the kit .spiceinit and one thread), with a copy
/// of each file of `dir` named in `shared` that the deck includes (dut.spice, pexp.spice), and
/// returns its job. Why: ngspice reads and writes in its working directory (the .spiceinit, the
/// included files, the deck's log, any file the deck writes), so decks sharing a folder could read
/// what another left there or is writing at the same time. The deck text is the one it would have
/// had beside the shared files, so are its results.
pub fn own_folder(dir: &Path, deck: &str, text: &str, shared: &[&str]) -> Result<Job> {
    let stem = Path::new(deck).file_stem().and_then(|s| s.to_str()).filter(|s| !s.is_empty()).ok_or_else(|| format!("deck name {deck:?}"))?;
    let run = dir.join(stem);
    if run.exists() {
        std::fs::remove_dir_all(&run).map_err(|e| format!("{}: {e}", run.display()))?;
    }
    prepare_dir(&run)?;
    for f in shared {
        std::fs::copy(dir.join(f), run.join(f)).map_err(|e| format!("{}: {e}", dir.join(f).display()))?;
    }
    std::fs::write(run.join(deck), text).map_err(|e| format!("{}: {e}", run.display()))?;
    Ok(Job { dir: run, deck: deck.to_string() })
}

/// The .spiceinit lines that make ngspice print its accepted time points ("Accepted timepoints = N")
/// at the end of a deck without a .control section (flow/simcount.py has the same line).
pub const SPICEINIT_ACCT: &str = "* the accepted time points in every log (the gate's simulation budget)\noption acct\n";

/// The accepted transient time points a log reports (0 for an operating point or a DC sweep).
pub fn accepted_points(log: &str) -> u64 {
    log.lines()
        .filter_map(|l| l.trim().strip_prefix("Accepted timepoints"))
        .filter_map(|r| r.trim().strip_prefix('=')?.trim().parse::<u64>().ok())
        .sum()
}

/// Appends "deck<TAB>accepted time points" to the file `$EVF_SIMLOG` names, if set: the simulation
/// count of a gate stage (flow/stagetime.sh sets it per stage; spec/evalflop.toml holds the budget).
pub fn record(deck: &Path, log: &str) {
    if let Ok(f) = std::env::var("EVF_SIMLOG") {
        use std::io::Write as _;
        if let Ok(mut fh) = std::fs::OpenOptions::new().create(true).append(true).open(f) {
            let _ = writeln!(fh, "{}\t{}", deck.display(), accepted_points(log));
        }
    }
}

#[derive(Clone, Debug)]
pub struct RunOut {
    /// ngspice's standard output and error (the log; `.meas` results are in it).
    pub log: String,
    /// Wall time of the ngspice process in seconds.
    pub seconds: f64,
    /// CPU time (user + system) of the ngspice process in seconds (NaN if not reported).
    pub cpu: f64,
    pub ok: bool,
}

/// Runs `ngspice -b deck` inside the deck's directory (so the .spiceinit there is read), through
/// `sh` whose `times` reports the CPU time of ngspice at the end of the log; the log is also
/// written to `<deck>.log`.
pub fn run_batch(job: &Job) -> Result<RunOut> {
    let t0 = Instant::now();
    let out = Command::new("sh")
        .arg("-c")
        .arg("ngspice -b \"$0\"; r=$?; times >&2; exit $r")
        .arg(&job.deck)
        .current_dir(&job.dir)
        .env("PDK", "ihp-sg13g2")
        .env("PDK_ROOT", kit::pdk_root())
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("ngspice: {e}"))?;
    let seconds = t0.elapsed().as_secs_f64();
    let mut log = String::from_utf8_lossy(&out.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&out.stderr));
    let _ = std::fs::write(job.dir.join(format!("{}.log", job.deck)), &log);
    record(&job.dir.join(&job.deck), &log);
    let cpu = cpu_of(&log);
    // per-run times for the speed accounting (EVF_RUNLOG=FILE: appends "dir<TAB>deck<TAB>wall s<TAB>CPU s")
    if let Ok(f) = std::env::var("EVF_RUNLOG") {
        use std::io::Write as _;
        if let Ok(mut fh) = std::fs::OpenOptions::new().create(true).append(true).open(f) {
            let _ = writeln!(fh, "{}\t{}\t{:.3}\t{:.3}", job.dir.display(), job.deck, seconds, cpu);
        }
    }
    Ok(RunOut { ok: out.status.success(), log, seconds, cpu })
}

/// CPU seconds (user + system) of the ngspice child from the `times` line at the end of the log.
pub fn cpu_of(log: &str) -> f64 {
    let sec = |t: &str| -> Option<f64> {
        let (m, s) = t.trim_end_matches('s').split_once('m')?;
        Some(m.parse::<f64>().ok()? * 60.0 + s.parse::<f64>().ok()?)
    };
    for l in log.lines().rev() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() == 2 {
            if let (Some(a), Some(b)) = (sec(w[0]), sec(w[1])) {
                return a + b;
            }
        }
    }
    f64::NAN
}

/// Runs all jobs, `threads` at a time (0 = one per core), results in job order. Jobs that share a
/// run folder with another job of the batch are not run (an error each): one folder a deck (see
/// [`own_folder`]).
pub fn run_parallel(jobs: &[Job], threads: usize) -> Vec<Result<RunOut>> {
    let n = if threads == 0 {
        std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
    } else {
        threads
    };
    let mut per_dir: HashMap<&Path, usize> = HashMap::new();
    for j in jobs {
        *per_dir.entry(j.dir.as_path()).or_default() += 1;
    }
    let shared: Vec<bool> = jobs.iter().map(|j| per_dir[j.dir.as_path()] > 1).collect();
    let next = Arc::new(Mutex::new(0usize));
    let results: Arc<Mutex<Vec<Option<Result<RunOut>>>>> = Arc::new(Mutex::new(
        jobs.iter()
            .zip(&shared)
            .map(|(j, &sh)| sh.then(|| Err(format!("{}/{}: not run, another deck of the batch has the same run folder", j.dir.display(), j.deck))))
            .collect(),
    ));
    // the jobs that run, by index
    let todo: Arc<Vec<usize>> = Arc::new((0..jobs.len()).filter(|&i| !shared[i]).collect());
    let jobs = Arc::new(jobs.to_vec());
    let mut hs = Vec::new();
    for _ in 0..n.min(todo.len().max(1)) {
        let (next, results, todo, jobs) = (next.clone(), results.clone(), todo.clone(), jobs.clone());
        hs.push(std::thread::spawn(move || loop {
            let i = {
                let mut g = next.lock().unwrap();
                let i = *g;
                *g += 1;
                i
            };
            if i >= todo.len() {
                break;
            }
            let r = run_batch(&jobs[todo[i]]);
            results.lock().unwrap()[todo[i]] = Some(r);
        }));
    }
    for h in hs {
        let _ = h.join();
    }
    let v = std::mem::take(&mut *results.lock().unwrap());
    v.into_iter().map(|r| r.unwrap_or_else(|| Err("job not run".into()))).collect()
}

/// `.meas` results printed by ngspice in batch mode: lines "name = value ...".
/// Measurements that failed are absent.
pub fn parse_meas(log: &str) -> HashMap<String, f64> {
    let mut m = HashMap::new();
    for l in log.lines() {
        let mut it = l.split_whitespace();
        let (Some(name), Some(eq), Some(val)) = (it.next(), it.next(), it.next()) else { continue };
        if eq != "=" {
            continue;
        }
        if let Ok(v) = val.parse::<f64>() {
            m.insert(name.to_ascii_lowercase(), v);
        }
    }
    m
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn meas_and_pwl() {
        let m = parse_meas("s0                  =  1.199e+00\nqmin = -2.0e-03 from= 1e-9 to= 2e-9\nfoo bar\n");
        assert_eq!(m["s0"], 1.199);
        assert_eq!(m["qmin"], -2.0e-3);
        let p = digital_points(0, &[(1e-9, 1), (2e-9, 1), (3e-9, 0)], 1e-11, 1.2);
        assert_eq!(p.len(), 5);
        assert!(pwl(&p).starts_with("PWL(0.0000e0 0.0000 1.0000e-9 0.0000"));
        assert_eq!(cpu_of("x = 1\n0m0.01s 0m0.00s\n1m2.50s 0m0.25s\n"), 62.75);
        assert_eq!(accepted_points("Transient timepoints = 12\nAccepted timepoints = 10\nRejected timepoints = 2\n"), 10);
        assert_eq!(accepted_points("s0 = 1.0\n"), 0);
        // the acct lines are not measurements
        assert!(!parse_meas("Accepted timepoints = 10\n").contains_key("accepted"));
    }
    #[test]
    fn decks_sharing_a_run_folder_are_not_run() {
        let j = |d: &str, deck: &str| Job { dir: PathBuf::from(d), deck: deck.into() };
        let rs = run_parallel(&[j("/nonexistent/a", "x.sp"), j("/nonexistent/a", "y.sp")], 2);
        assert_eq!(rs.len(), 2);
        for r in rs {
            assert!(r.unwrap_err().contains("same run folder"));
        }
    }
}
