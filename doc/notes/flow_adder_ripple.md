# Short adders mapped as maj3 ripples

The first pipelined modulator cut each 24-bit accumulator into three 8-bit segments, and the
triangle cut its offset and word into four 7-bit segments. The flow then left sq_mash11 2.07 ns
short at ss_100C_1v60 (mash.carry1_middle) and sq_tri 1.13 ns short (triangle.carry), while
sq_bandsearch, the step multiplier and every other path met.

## Cause

The flow's ABC pass maps at tt_025C_1v80 with a delay target it meets easily, and a short adder
comes out as a plain ripple of maj3_4 cells. At ss_100C_1v60 each of them takes 0.69 ns, so an
8-bit segment with its carry in needed 5.4 ns from the register's output where the FB cycle
leaves about 3.4 ns. The 28-bit subtraction of the old triangle had been mapped with lookahead
at about 0.24 ns a bit, which is why the segment widths first chosen looked safe. The flow
config keeps ABC's mapping, so the adders had to get shorter.

## Fix

Every segment in the FB domain is 4 bits: six in each accumulator of sq_mash11 (latency seven
FB cycles) and seven in sq_tri's offset and word. Four maj3 cells and the register's clock to
output take about 3.6 ns.
