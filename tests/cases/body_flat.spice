* Flat extraction of one rhigh feed, its body a node of its own that only capacitors touch
.subckt feed bias island vss
X0 island bias vss rhigh l=10u w=0.5u
C0 a_n6810_2600# island 0.08f
C1 a_n6810_2600# vss 1.2f
C2 island vss 2.0f
.ends
