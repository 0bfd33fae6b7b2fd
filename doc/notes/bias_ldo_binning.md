# pfet_01v8_lvt binning on total width

A 1200 um pass device at L = 0.8 um stopped ngspice with "could not find a valid modelname".
The lvt PMOS bins are selected on the total W, and the widest bin ends at 1010 um whatever nf
is.

We split the pass into repeated instances of 600 um (60 fingers of 10 um), and do the same
for every wide device.
