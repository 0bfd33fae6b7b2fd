# sq_vco starver bias pumped by the ring

The first tuning curves had a 20% jump in band 32 between VCTRL 0.65 and 0.75 V. OSC was not
periodic there: its cycles ran 1251, 808, 745, 726 and 1389 ps and repeated every 4.9 ns, and
CK lost one edge in five. VBN sat at 0.53 V in the operating point but averaged 0.72 V while
the ring ran. The three NMOS starvers put about 30 fF of gate-drain overlap on VBN, and the
diode that holds it carries only about 100 uA, so the ring's edges pumped the node and the
bias and the ring settled into a slow limit cycle.

We added 0.8 pF of cap_mim_m3_1 from VBN to VSS and from VBP to VREG. The curves are now
smooth, CK keeps every edge, and the bands with B5 high run about 10% faster, which the B5
diode ratio was reset for.
