.subckt top a b y1 y2 p1 p1b p2 p2b vdd vss
Xchin a b y1 y2 p1 p1b p2 p2b vdd vss chopper wn=14u wp=24u
+ ngn=4 ngp=6
Xchfb a b y1 y2 p1 p1b p2 p2b vdd vss chopper wn=1u wp=2u ngn=1 ngp=1
Xplain a b y1 y2 p1 p1b p2 p2b vdd vss chopper
Xtwice a b vss rppd w=0.5u l=50u
Xtwice b a vss rppd w=0.5u l=50u
.ends top
