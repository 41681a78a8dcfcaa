* block, R+C case of the net capacitance check
.subckt block bl bd vdd vss
Rw0 bl bl__label1xn0 2.5
Rw1 bd bd__label2xn0 1.5
Rw2 bl__label1xn0 bl__a_n1200_500n1 1.0
Cw0 bl vss 1e-15
Cw1 bl__label1xn0 vss 5e-16
Cw2 bl bd 2.5e-16
Cw3 bl__label1xn0 bd__label2xn0 1.25e-16
Cw4 bl vdd 6.25e-17
Cw5 bl__a_n1200_500n1 sub 3.125e-17
Cw6 bl bl__label1xn0 9e-15
Cw7 bl__a_n1200_500n1 bl 7e-15
Cw8 bd vss 4e-15
Cw9 bd__label2xn0 sub 2e-15
.ends block
