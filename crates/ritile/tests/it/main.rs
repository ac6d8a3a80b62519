// Every integration test in one binary, which links once.

mod common;
mod antenna;
mod bench;
mod block;
mod c2_loop;
mod cdl;
mod characterise;
mod constraint;
mod deff1_sizing;
mod deff1_verilog;
mod deff_edges;
mod edgecheck;
mod independence;
mod kit_compare;
mod mag;
mod model;
mod models;
mod shapes;
mod solver;
mod views;
