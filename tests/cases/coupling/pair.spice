* pair_cell: hand-written extracted netlist for the coupling tests
.subckt pair_cell c1 c2 b1 b2 e1 e2 vss vdd
X1 c1 b1 e1 vss npn13g2 nx=1
X2 c2 b2 e2 vss npn13g2 nx=1
Cw0 c1 c2 2e-15
Cw1 c1 vss 10e-15
Cw2 c2 vss 11e-15
Cw3 c1 b1 1e-15
Cw4 c1 vdd 0.5e-15
Cw5 b1 b2 3e-15
Cw6 b1 vss 4e-15
Cw7 b2 vss 4e-15
Cw8 e1 e2 6e-15
Cw9 e1 vss 1e-15
Cw10 e2 vss 1e-15
Cw11 c2 c1 1e-15
Cw12 vss vdd 9e-15
.ends pair_cell
