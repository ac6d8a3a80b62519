// The run pool: every job in a folder of its own, one ngspice thread each.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};

use super::deck::{parse_log_with, Deck};
use super::spec::{fail, CharError};

/// A job: one deck in its own folder.
#[derive(Clone, Debug)]
pub struct Job {
    pub cell: String,
    pub corner: String,
    pub folder: PathBuf,
    pub deck: Deck,
}

/// Runs ngspice on one job's deck; the log is kept beside it.
pub fn run_job(job: &Job, ngspice: &Path) -> Result<BTreeMap<String, f64>, CharError> {
    let name = format!("{} at {}", job.cell, job.corner);
    std::fs::create_dir_all(&job.folder).map_err(|e| CharError(format!("{}: cannot make {}: {}", name, job.folder.display(), e)))?;
    let deck = job.folder.join("deck.sp");
    std::fs::write(&deck, &job.deck.text).map_err(|e| CharError(format!("{}: {}", name, e)))?;
    let output = Command::new(ngspice)
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&job.folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| CharError(format!("{}: cannot run {}: {}", name, ngspice.display(), e)))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(job.folder.join("run.log"), &log).map_err(|e| CharError(format!("{}: {}", name, e)))?;
    if !output.status.success() {
        return fail(format!("{}: ngspice exited with {} (log in {})", name, output.status, job.folder.join("run.log").display()));
    }
    read_run(job)
}

/// Reads a finished job's log from its run folder.
pub fn read_run(job: &Job) -> Result<BTreeMap<String, f64>, CharError> {
    let name = format!("{} at {}", job.cell, job.corner);
    let path = job.folder.join("run.log");
    let log = std::fs::read_to_string(&path).map_err(|e| CharError(format!("{}: cannot read {}: {}", name, path.display(), e)))?;
    parse_log_with(&log, &job.deck.expected, &job.deck.may_fail).map_err(|e| {
        // name the arc or state that a measurement stands for
        let said = job.deck.meaning.iter().find(|(key, _)| e.contains(&format!("measurement {} ", key))).map(|(_, m)| format!(", the {}", m)).unwrap_or_default();
        CharError(format!("{}: {}{} (log in {})", name, e, said, path.display()))
    })
}

/// The figures of one run, or what stopped it.
pub type JobResult = Result<BTreeMap<String, f64>, CharError>;

/// Runs every job, as many at once as `workers`, and returns the results in the jobs' order, each with the
/// seconds that its run took.
pub fn run_pool(jobs: &[Job], ngspice: &Path, workers: usize) -> Vec<(JobResult, f64)> {
    let next = Arc::new(Mutex::new(0usize));
    type Slot = Option<(JobResult, f64)>;
    let results: Arc<Mutex<Vec<Slot>>> = Arc::new(Mutex::new(vec![None; jobs.len()]));
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            let next = Arc::clone(&next);
            let results = Arc::clone(&results);
            scope.spawn(move || loop {
                let k = {
                    let mut n = next.lock().unwrap();
                    let k = *n;
                    *n += 1;
                    k
                };
                if k >= jobs.len() {
                    break;
                }
                let start = std::time::Instant::now();
                let r = run_job(&jobs[k], ngspice);
                results.lock().unwrap()[k] = Some((r, start.elapsed().as_secs_f64()));
            });
        }
    });
    let results = Arc::try_unwrap(results).unwrap().into_inner().unwrap();
    results.into_iter().map(|r| r.unwrap_or_else(|| (fail("a job did not run".into()), 0.0))).collect()
}

