# Long records lost their time order

## Failure

`make pattern` at N0 = 10.001 stopped with "pattern.dat: time does not increase" after 13
minutes of simulation. Two rows of the record carried the same time, 1.6115383959e-05 s.

## Cause

Where FB's edge falls within a few picoseconds of REF's, ngspice takes steps of under a
femtosecond between the two sources' breakpoints. At numdgt=10, wrdata writes eleven significant
digits, so at 16 us two such points print as one time. read_wrdata rejects a record whose time
does not rise, which is right. The cold-start deck wrote only nine digits and ran the same risk.

## Fix

Both decks set numdgt=15 before wrdata. The pattern and cold-start runs were then made again in
full.
