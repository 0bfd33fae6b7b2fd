# sq_pfd redrawn with its own transistors

sq_pfd is now 30 MOSFETs and two poly resistors. Each side is a dynamic flip-flop with D tied
high. Its ARM node charges while the clock is low, SETB falls on the rising clock edge, and
RESET pulls ARM low, which pulls SETB back up. One OAI gate makes RESET from both SETB nodes and
EN, so EN low holds both flip-flops in reset. UPB is driven through a copy inverter and its own
driver. UP is driven by an identical driver behind a 10 um res_high_po_0p35 (about 11 kOhm),
whose delay stands in for the copy inverter.

## Why it was redrawn

The transistor loop took about 14 ms per time step, twice what CI can afford. The first cut of
sq_pfd held about 90 of the loop's 520 MOSFETs in two dfrtp_1 flip-flops, a delay buffer and
eight more kit cells. The new cell keeps the same ports, polarity and EN behaviour.

## Failures on the way

- **Skew that moved with the load.** The first draw drove UP straight from SETB through a
  half-strength inverter, to match the two inverters in the UPB path by strength alone. The skew
  was 0 ps into 8 fF but -29 ps and +33 ps into 15 fF, and +17 ps into the pump. Because the
  match relied on a weak driver against a strong one, it scaled with the load. Both drivers are
  now equal, and the resistor in front of the UP driver takes the place of the copy inverter's
  delay without adding a MOSFET.
- **Gain bump with a 300 ps reset.** The slope of pump charge against phase error was 109 uA
  within 20 ps of zero and 97 uA at 2 ns, and the charge left the best straight line by up to
  0.80 fC. The later flip-flop's SETB was still about 50 mV above ground when the reset came, so
  it rose first and ended its pulse early. The leading pulse was 9 ps too long at 0.2 ns of
  phase error. The set stage was widened to 1.68 um and the series PMOS of the reset gate was
  cut to minimum width, which lengthens the pulse to 420 ps. The width error fell below 1 ps at
  0.2 ns, and the departure to 0.27 fC.

## Results

Schematic, benches/dev/pfd_cp_pfd.spice with sq_cp as the load (lag 0), and
benches/dev/pfd_cp_gain.spice at tt_27C_1v80. The pump netlist had inverters at its four
switch inputs.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| reset pulse (UP and DN both high) | 417 ps | 553 ps | 315 ps |
| UPB against UP, rising UP / falling UP | +1.2 / -1.9 ps | +9.4 / +8.0 ps | +2.3 / -5.3 ps |
| DNB against DN, rising DN / falling DN | +1.1 / -2.0 ps | +9.3 / +7.9 ps | +2.3 / -5.3 ps |
| REF to UP | 121 ps | 149 ps | 99 ps |
| supply power at 100 MHz | 31 uW | 29 uW | 33 uW |

| gain at tt_27C_1v80, -2 to +2 ns | value |
|---|---|
| slope | 97.0 uA (fC per ns) |
| worst departure from a straight line | 0.27 fC, at +2 ns |
| slope within 20 ps of zero | 99.7 to 100.0 uA |
| monotonic | yes |
| pump current with EN low | 0.19 pA |

The first cut gave 97.3 uA and 0.42 fC against the same pump.

We also checked these cases:

- With FB stopped and REF running, UP stays above 1.70 V for 1 us at ss_125C_1v71.
- With REF stopped low and FB running, UP stays below 1 mV for 1 us at ss_125C_1v71.
- At +7 ns and -7 ns of phase error, where the reset arrives while the leading clock is already
  low, the pulse widths differ by 7.00 ns.

## Open points

- SETB floats while its clock is low, and ARM floats while its clock is high. There is no keeper.
  Leakage was harmless over 1 us at ss_125C_1v71, but a clock stopped for much longer has not
  been simulated.
- Into 15 fF of plain capacitance instead of the pump, the skew is -4.8 / -7.7 ps at tt,
  +5.8 / -2.3 ps at ss_125C_1v71 and -4.4 / -7.9 ps at ff_n40C_1v89.
- The gain was run at tt_27C_1v80 only.
