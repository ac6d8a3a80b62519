pub mod layout;
pub mod cdl;
pub mod solver;
pub mod gds;
pub mod lef;
pub mod model;
pub mod shapes;
pub mod tech;
