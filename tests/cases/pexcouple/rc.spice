* written for tests/test_pexcouple.py: the shape of Magic's extresist output (8.3.629) for three nets.
* A became a resistor network (A, A.n0): its 2 fF of coupling to B was moved onto its capacitance to ground and
* the A-B card dropped; its 0.5 fF to D was kept and also added to ground (counted twice); so A's ground reads
* 1 fF (its own) + 2 + 0.5 = 3.5 fF. B and D have no network.
.subckt blk A B D VSS
R0 A A.n0 12.5
C0 A.n0 VSS 2.8f
C4 A VSS 0.7f
C1 A D 0.5f
C2 B VSS 4f
C3 D VSS 1f
.ends
