# The resized ring bends hot

## Symptom

Drawn at its schematic's sizes, sq_vco reaches only 0.833 GHz in band 0 at VCTRL 1.25 V at
ss_125C_1v71 and -40 C, so vco_range is missed by 19.9%. Every resized ring that reaches
1.06 GHz there loses gain toward the top of each band when hot. With starvers 1.78 times as
wide, MN at 18 um and the bank twice as large, the spur bench at tt_27C_1v80 and 125 C gave a
crossover of 0.840 to 1.576 MHz, the least 5.3% above band 23's VMID frequency, so
loop_crossover_low was missed. With starvers twice as wide the gain 5.3% above a band's VMID
frequency is 0.70 to 0.77 of its VMID gain at 125 C, against 0.85 for the drawing at the
schematic's sizes (doc/attempts.md, attempt 5).

## Cause

The ring's frequency stops following its current as the current rises. The lvt PMOS switch MP
is at its least length of 0.35 um and carries most of a node's load, so a ring that runs
faster on more current runs nearer its switches' own speed, and hot that limit is lower. The
bend does not come from the regulator. A higher VREF left it as it was, and lifting sq_ldo's
current limit (MN2 at 24/2 um) cured only the cold end, where the chain's supply current had
stalled near 1.87 mA. Less degeneration in the converter made it worse. The same rings also ran 5 to 8%
faster hot than cold, which missed temperature_hold. Moving MPF's PTAT share to RF (4 um)
took about 2.3% of that drift out.

## Fix

Not in yet. A standard-Vt MP at 24/0.15 um keeps the hot curve straighter (1.18 and 0.83 of
the VMID gain at 1.09 GHz), but it is so weak cold that the bands run 45 to 50% faster hot.
Rings screened on the extraction (doc/attempts.md, attempt 6) show that the NMOS switches,
which are lvt at 0.15 um with small gates, cure the bend at less cost than the PMOS. With them
2.5 times as wide, MQ at half its width, starvers 1.4 times and VREF 50 mV higher, the gain
5.3% above a band's VMID frequency at 125 C is 0.86 to 0.87 of its VMID gain and band 0
reaches 1.107 GHz at ss_125C_1v71 and -40 C. With the converter's mirror 1.5 times as wide and
MPF removed, the converter's rise with temperature then sets the drift, which an n+ diffusion
resistor for RC (res_generic_nd) holds to +0.4 to +8.4% over the bank. That ring is not drawn yet, so signoff/sinquad.toml still simulates the
schematic with its wire-load estimates.
