.subckt something a b c d e f g h
X0 a b c h npn13g2 nx=1
.ends
