# The sq_qdiv GDS named its top cell after the output path

The first drawing script saved the cell with `save build/layout/sq_qdiv` and then wrote the
GDS. Magic took the whole path as the cell's name, so the GDS held one top cell called
`build/layout/sq_qdiv`, and reading it back for DRC found no cell sq_qdiv at all. An empty
cell passes DRC, so the first check reported no errors.

The script now changes into build/layout before `save sq_qdiv` and `gds write sq_qdiv.gds`, and
the GDS holds a single cell named sq_qdiv.
