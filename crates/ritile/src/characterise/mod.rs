// Characterisation of the extracted cells with ngspice.
//
// Each cell kind builds its decks from the corner and the settings, the pool runs them in folders of their own
// with one ngspice thread each, and the figures that come back are checked and turned into tables for the
// Liberty, Verilog and datasheet writers.

pub mod combinational;
pub mod constraint;
pub mod deck;
pub mod figures;
pub mod flipflop;
pub mod pool;
pub mod run;
pub mod spec;
pub mod statics;
pub mod tristate;

pub use deck::{parse_log, parse_log_with, Deck};
pub use figures::{check_settled, greatest_capacitance, lookup, ArcTables, Characterised, ConstraintTables, PinPower, Table};
pub use pool::{progress_line, read_run, run_job, run_pool, Job, JobResult, Work};
pub use spec::{arcs, cell_spec, check_index, read_corners, read_settings, transitions, ArcSpec, CellSpec, CharError, Corner, Effect, FlipFlop, Role, Settings, Transition, SUPPLIES};
