// The run pool: every job in a folder of its own, one ngspice thread each, and a line as each job ends.

use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use super::deck::{parse_log_with, Deck};
use super::spec::{fail, CharError};

/// The figures of one run, or what stopped it.
pub type JobResult = Result<BTreeMap<String, f64>, CharError>;

/// A job that drives ngspice line by line through its pipe, deciding each step from the last.
pub trait Driver: Send + Sync {
    /// The circuit that the session loads first.
    fn circuit(&self) -> &str;
    fn drive(&self, session: &mut Session) -> Result<BTreeMap<String, f64>, String>;
}

pub enum Work {
    /// a deck run in batch, whose log holds the deck's expected figures
    Batch(Deck),
    Driven(Box<dyn Driver>),
}

/// A job: one deck or one driven session in its own folder.
pub struct Job {
    pub cell: String,
    pub corner: String,
    pub part: String,
    pub folder: PathBuf,
    pub work: Work,
}

impl Job {
    fn name(&self) -> String {
        format!("{} at {}", self.cell, self.corner)
    }
}

/// Writes the folder's startup file: one thread, and no model check, which the kit's models do not need.
fn prepare(job: &Job) -> Result<(), CharError> {
    let name = job.name();
    std::fs::create_dir_all(&job.folder).map_err(|e| CharError(format!("{}: cannot make {}: {}", name, job.folder.display(), e)))?;
    std::fs::write(job.folder.join(".spiceinit"), "set num_threads=1\nset ng_nomodcheck\n").map_err(|e| CharError(format!("{}: {}", name, e)))
}

fn command(ngspice: &Path, folder: &Path) -> Command {
    let mut command = Command::new(ngspice);
    command.current_dir(folder).env("OMP_NUM_THREADS", "1").env("SPICE_USERINIT_DIR", folder);
    command
}

/// Waits for a child and returns its exit status and the CPU seconds that it used.
fn reap(child: Child) -> Result<(i32, f64), String> {
    let pid = child.id() as libc::pid_t;
    let mut status: libc::c_int = 0;
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    // wait4 rather than Child::wait, because it also gives the child's own CPU time
    let got = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
    if got != pid {
        return Err(format!("cannot wait for ngspice: {}", std::io::Error::last_os_error()));
    }
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    let cpu = seconds(usage.ru_utime) + seconds(usage.ru_stime);
    let code = if libc::WIFEXITED(status) { libc::WEXITSTATUS(status) } else { -1 };
    Ok((code, cpu))
}

/// Runs one job and returns its figures and the CPU seconds of its ngspice.
pub fn run_job(job: &Job, ngspice: &Path) -> (JobResult, f64) {
    if let Err(e) = prepare(job) {
        return (Err(e), 0.0);
    }
    match &job.work {
        Work::Batch(deck) => run_batch(job, deck, ngspice),
        Work::Driven(driver) => run_driven(job, driver.as_ref(), ngspice),
    }
}

fn run_batch(job: &Job, deck: &Deck, ngspice: &Path) -> (JobResult, f64) {
    let name = job.name();
    if let Err(e) = std::fs::write(job.folder.join("deck.sp"), &deck.text) {
        return (fail(format!("{}: {}", name, e)), 0.0);
    }
    let log = job.folder.join("run.log");
    let Ok(file) = std::fs::File::create(&log) else {
        return (fail(format!("{}: cannot write {}", name, log.display())), 0.0);
    };
    let Ok(copy) = file.try_clone() else {
        return (fail(format!("{}: cannot write {}", name, log.display())), 0.0);
    };
    let child = command(ngspice, &job.folder).arg("-b").arg("deck.sp").stdin(Stdio::null()).stdout(file).stderr(copy).spawn();
    let child = match child {
        Ok(c) => c,
        Err(e) => return (fail(format!("{}: cannot run {}: {}", name, ngspice.display(), e)), 0.0),
    };
    let (code, cpu) = match reap(child) {
        Ok(r) => r,
        Err(e) => return (fail(format!("{}: {}", name, e)), 0.0),
    };
    if code != 0 {
        return (fail(format!("{}: ngspice exited with {} (log in {})", name, code, log.display())), cpu);
    }
    (read_run(job), cpu)
}

/// Reads a finished batch job's log from its run folder.
pub fn read_run(job: &Job) -> JobResult {
    let name = job.name();
    let Work::Batch(deck) = &job.work else {
        return fail(format!("{}: a driven job has no log of figures to read", name));
    };
    let path = job.folder.join("run.log");
    let log = std::fs::read_to_string(&path).map_err(|e| CharError(format!("{}: cannot read {}: {}", name, path.display(), e)))?;
    parse_log_with(&log, &deck.expected, &deck.may_fail).map_err(|e| {
        // name the arc or state that a measurement stands for
        let said = deck.meaning.iter().find(|(key, _)| e.contains(&format!("measurement {} ", key))).map(|(_, m)| format!(", the {}", m)).unwrap_or_default();
        CharError(format!("{}: {}{} (log in {})", name, e, said, path.display()))
    })
}

/// An ngspice process in pipe mode, with its transcript kept in the run folder.
pub struct Session {
    child: Option<Child>,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    transcript: std::fs::File,
    records: std::fs::File,
    marks: usize,
}

impl Session {
    /// Starts ngspice on the folder's deck.
    pub fn start(ngspice: &Path, folder: &Path) -> Result<Session, String> {
        let transcript = std::fs::File::create(folder.join("run.log")).map_err(|e| format!("cannot write {}: {}", folder.join("run.log").display(), e))?;
        let records = std::fs::File::create(folder.join("trials.txt")).map_err(|e| format!("cannot write {}: {}", folder.join("trials.txt").display(), e))?;
        let mut child = command(ngspice, folder)
            .arg("-p")
            .arg("deck.sp")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::from(transcript.try_clone().map_err(|e| e.to_string())?))
            .spawn()
            .map_err(|e| format!("cannot run {}: {}", ngspice.display(), e))?;
        let input = child.stdin.take().ok_or("ngspice has no input pipe")?;
        let output = BufReader::new(child.stdout.take().ok_or("ngspice has no output pipe")?);
        Ok(Session { child: Some(child), input, output, transcript, records, marks: 0 })
    }

    /// Sends commands and returns what ngspice printed in answer, up to a mark echoed after them.
    pub fn send(&mut self, commands: &str) -> Result<Vec<String>, String> {
        self.marks += 1;
        let mark = format!("@@ritile {}", self.marks);
        let text = format!("{}echo {}\n", commands, mark);
        self.transcript.write_all(text.as_bytes()).map_err(|e| e.to_string())?;
        self.input.write_all(text.as_bytes()).and_then(|_| self.input.flush()).map_err(|e| format!("ngspice stopped taking commands: {}", e))?;
        let mut lines = Vec::new();
        loop {
            let mut line = String::new();
            let read = self.output.read_line(&mut line).map_err(|e| e.to_string())?;
            if read == 0 {
                return Err(format!("ngspice ended before answering: {}", lines.last().map(|l: &String| l.as_str()).unwrap_or("no output")));
            }
            self.transcript.write_all(line.as_bytes()).map_err(|e| e.to_string())?;
            let line = line.trim_end().to_string();
            if line == mark {
                return Ok(lines);
            }
            lines.push(line);
        }
    }

    /// Writes one line to the run folder's trials.txt.
    pub fn record(&mut self, line: &str) -> Result<(), String> {
        writeln!(self.records, "{}", line).map_err(|e| e.to_string())
    }

    /// Ends the session and returns the CPU seconds of its ngspice.
    pub fn finish(mut self) -> Result<f64, String> {
        let _ = self.input.write_all(b"quit\n");
        let _ = self.input.flush();
        let child = self.child.take().ok_or("the session has ended")?;
        let (code, cpu) = reap(child)?;
        if code != 0 {
            return Err(format!("ngspice exited with {}", code));
        }
        Ok(cpu)
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if let Some(mut child) = self.child.take() {
            let _ = child.kill();
            let _ = child.wait();
        }
    }
}

fn run_driven(job: &Job, driver: &dyn Driver, ngspice: &Path) -> (JobResult, f64) {
    let name = format!("{} at {}: {}", job.cell, job.corner, job.part);
    let log = job.folder.join("run.log");
    if let Err(e) = std::fs::write(job.folder.join("deck.sp"), driver.circuit()) {
        return (fail(format!("{}: {}", name, e)), 0.0);
    }
    let mut session = match Session::start(ngspice, &job.folder) {
        Ok(s) => s,
        Err(e) => return (fail(format!("{}: {}", name, e)), 0.0),
    };
    let figures = driver.drive(&mut session);
    let cpu = session.finish();
    match (figures, cpu) {
        (Ok(f), Ok(cpu)) => (Ok(f), cpu),
        (Err(e), cpu) => (fail(format!("{}: {} (log in {})", name, e, log.display())), cpu.unwrap_or(0.0)),
        (Ok(_), Err(e)) => (fail(format!("{}: {} (log in {})", name, e, log.display())), 0.0),
    }
}

/// The line printed as a job ends.
pub fn progress_line(job: &Job, done: usize, total: usize, cpu: f64) -> String {
    format!("characterise {} {} {}: {} of {} jobs, {:.1} s CPU", job.cell, job.corner, job.part, done, total, cpu)
}

/// Runs every job, as many at once as `workers`, printing a line as each ends, and returns the results in the
/// jobs' order, each with the CPU seconds of its ngspice.
pub fn run_pool(jobs: &[Job], ngspice: &Path, workers: usize) -> Vec<(JobResult, f64)> {
    run_pool_counted(jobs, ngspice, workers, 0, jobs.len())
}

/// As run_pool, for jobs that are part of a larger run: the progress lines count on from `before` jobs done
/// of `total`.
pub fn run_pool_counted(jobs: &[Job], ngspice: &Path, workers: usize, before: usize, total: usize) -> Vec<(JobResult, f64)> {
    let next = AtomicUsize::new(0);
    let done = AtomicUsize::new(before);
    let results: Mutex<Vec<Option<(JobResult, f64)>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.min(jobs.len()) {
            scope.spawn(|| loop {
                let k = next.fetch_add(1, Ordering::SeqCst);
                if k >= jobs.len() {
                    break;
                }
                let (result, cpu) = run_job(&jobs[k], ngspice);
                let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                println!("{}", progress_line(&jobs[k], count, total, cpu));
                results.lock().unwrap()[k] = Some((result, cpu));
            });
        }
    });
    let results = results.into_inner().unwrap();
    results.into_iter().map(|r| r.unwrap_or_else(|| (fail("a job did not run".into()), 0.0))).collect()
}
