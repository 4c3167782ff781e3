* written for tests/test_pexcouple.py: the same three nets extracted without resistance (every coupling kept).
.subckt blk A B D VSS
C0 A B 2f
C1 A D 0.5f
C2 A VSS 1f
C3 B VSS 4f
C4 D VSS 1f
.ends
