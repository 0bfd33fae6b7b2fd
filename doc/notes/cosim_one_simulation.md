# One Icarus simulation per ngspice process

We first wrote the loop's divider by 8 + p as a second Verilog module in its own d_cosim
instance. With both models on Icarus (`simulation="ivlng"`), ngspice printed "This VVP
simulation has already run and can not be reused" and crashed, because libvvp holds one
simulation per process. With the divider built by Verilator (vlnggen) beside the Icarus MASH,
ngspice warned "Duplicate value 1 in cm_irreversible()" and crashed in either instance order.
Each model ran alone.

Fix: the MASH stays the only Icarus model in the deck, and the divider is made of XSPICE
gates (a 4-bit down counter that reloads 8 + p at a count of 1, with FB retimed from the
reload state). The transistor loop uses sq_fbdiv, so it is not affected.
