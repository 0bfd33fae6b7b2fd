# Spur bench lost its band at ff_n40C_1v89 after the B5 change

With the rebalanced sq_vco (B5 a capacitor bit) the spur bench stopped at ff_n40C_1v89 and
-40 C with "no band settles as the nearest to the target" (`signoff sim signoff/sinquad.toml
spur --corner ff_n40C_1v89`, schematic). The loop bench's search at that corner kept band 40:
band 32 ran at 1.012 GHz and band 48 at 0.874 GHz at VMID, against a 0.937 GHz target.

The spur bench measured bands 0, 16 and 32 first and took the nearest of them when the target
lay beyond the slowest one. Each of its four later rounds then moved one or two codes on, so it
never reached band 40. The bank used to put the target in the fast half at every corner, which
hid this.

The first round now measures bands 0, 16, 32 and 48, so the target is bracketed in either
half. tests/test_spur.py has a bank whose target sits at band 40.
