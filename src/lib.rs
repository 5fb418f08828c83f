pub mod amp;
pub mod geom;
pub mod gds;
pub mod layout;
pub mod netlist;
pub mod tech;
