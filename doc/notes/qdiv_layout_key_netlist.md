# Benches still ran the schematic sq_qdiv after its layout key

signoff/sinquad.toml gives every leaf cell its netlist through [library] (netlist =
"build/{cell}.spice"). Once sq_qdiv got its own [[cell]] entry with the layout, the first loop
run at tt_27C_1v80 still included build/sq_qdiv.spice, the schematic, in its cells.spice: the
library's netlist key reached the new entry too, and it takes the place of the layout in the
benches. The run was stopped once the cells file showed it.

The [[cell]] entry now sets netlist = "" to take the library's default away, and the run's
cells.spice holds "sq_qdiv, extracted by Magic". A bench run's cells.spice is the place to look
whenever a cell's view changes.
