# The search's VMID trial bent the model's curve

In CI of 79b6687 (schematic) agree_settling, met at every corner before, was missed at
ss_125C_1v71 (the model settled within 5% in 1.626 us against 0.773 us on transistors) and at
ff_n40C_1v89 (0.778 against 0.539 us).

## Cause

The loop bench builds the model's curve of the band in use from three bracket points around
the lock point and, when it lies more than 1 mV from all of them, the search's trial of that
band at VMID. The trial comes from another run. At ss the trial (0.8147 V, 936.16 MHz) lay 6 mV
below the bracket's centre point (0.8206 V, 935.97 MHz) and read 0.2 MHz higher, so the curve
through both went flat there: the model's gain at the lock point was 83 MHz/V against a chord of
138 MHz/V over the bracket. At ff the trial lay 9 mV from the centre and halved the gain there
(188 against 383 MHz/V). At tt it lay 23 mV away and the curve was sound. A loop with half its
oscillator gain settles slowly, which is the tail that was blamed on the regulator term.

## Fix

The VMID trial extends the curve only when it lies at least half a bracket span (40 mV) from
every bracket point (benches/transistor_loop.py, measure_presets). Re-comparing the CI records
with the trial taken out, before the ring's control lag was in the model (see "sq_vco follows
VCTRL 10 to 16 ns late"), the settling difference fell to 0.3% at tt, 6.8% at ss and 0.8% at ff.
