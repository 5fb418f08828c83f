pub mod amp;
pub mod geom;
pub mod gds;
pub mod gmid;
pub mod layout;
pub mod netlist;
pub mod ngspice;
pub mod tech;
