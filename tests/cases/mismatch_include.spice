* the cells of a bench
.include "mismatch_cells.spice"
