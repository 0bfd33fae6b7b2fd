# Logic, regulator and pump above their plan shares

The power bench at tt_27C_1v80 gives 11.31 mW in lock against the specification's 25 mW and the
plan's 9.7 mW (`signoff sim` of the power bench, schematic with the extracted sq_qdiv, the
stock flow's routed sq_logic with its parasitics). Three blocks take more than twice their plan
share and three take less than half of it.

| block | measured | plan |
|---|---|---|
| sq_bias | 0.168 mW | 0.3 mW |
| sq_ldo | 0.622 mW | 0.3 mW |
| sq_vco (VREG times its current) | 1.139 mW | 2.5 mW |
| sq_ckbuf | 0.798 mW | 1.5 mW |
| sq_qdiv with the serializer load | 0.739 mW | 1.0 mW |
| sq_fbdiv | 0.183 mW | 1.2 mW |
| sq_pfd | 0.035 mW | 0.2 mW |
| sq_cp | 0.493 mW | 0.2 mW |
| sq_logic | 7.138 mW | 2.5 mW |

## Causes

- sq_ldo draws 0.978 mA from VDD and passes 0.894 mA to the ring at 1.274 V. Its own share is
  the pass device's drop (0.47 mW) plus 84 uA of quiescent current (0.15 mW). The plan's 0.3 mW
  leaves no room for the drop, but the ring with its regulator takes 1.76 mW against the 2.8 mW
  planned for both.
- sq_cp keeps its 100 uA reference branch and both 100 uA outputs running, the idle output
  dumped, so 274 uA flow at every phase error (note "Pump redrawn around one 100 uA
  reference").
- sq_fbdiv is three dynamic 2/3 cells, and only the first runs at the oscillator's rate, so it
  takes a sixth of the plan's three 0.4 mW cells.
- sq_logic has 670 flip-flops, 553 of them on REF or FB at 100 MHz. OpenSTA gives about 4.3 uW a
  flip-flop at 100 MHz, 2.78 mW in all, and 2.89 mW to the clock trees (87 clkbuf_16 among
  their buffers). The REF domain takes 1.49 mW in 349 flip-flops and 1.40 mW in its tree, the
  FB domain 1.10 and 0.90 mW, and PCLK at 40 MHz 0.19 and 0.21 mW. The rest, 1.47 mW, is
  combinational, including the buffers that the flow's repair inserted.

## Fix

None was made, because the total meets the specification's limit with 13.7 mW to spare. Gating
PCLK while the bus is idle would save about 0.4 mW, and a clock tree of smaller buffers would
cut the largest single item.
