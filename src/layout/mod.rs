pub mod test_cells;
