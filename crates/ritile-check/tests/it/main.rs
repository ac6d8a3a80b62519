// Every integration test in one binary, which links once.

mod common;
mod check;
mod cuts;
mod taps;
