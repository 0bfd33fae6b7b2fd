# sq_vco bands with B5 low hardly tuned

Once VBN and VBP were decoupled, the bands with B5 low tuned only 3.4 to 3.8% over VCTRL 0.45
to 1.25 V (2.1% below VMID, 1.2% above), while those with B5 high tuned over 50%. The starver
diodes were 1:18 to the starvers, so with B5 low the starvers hardly limited the edges and the
frequency moved with about the 0.13 power of the ring current. With B5 high the diode was 5.6
times wider and the starvers sat near threshold, where the current, and so the frequency, falls
steeply with VCTRL.

We made both diodes four times wider (1:4.5) and cut B5's extra diode to 3.5 times the base
one, so both halves run in moderate inversion. Band 0 now tunes 11.2% and band 31
17.8%. The cost is speed: the fastest band fell from 1.68 to 1.17 GHz at tt_27C_1v80.

With B5 high the ring still stalls at VCTRL 0.45 V (bands 32, 48 and 63), because the controlled
current is near zero there and the fixed part alone leaves VBN at 0.43 V. A larger fixed share
is the next step.
