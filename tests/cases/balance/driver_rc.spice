* vga_driver: hand-written R+C netlist in the extractor's format, for the balance tests
.subckt vga_driver inp inn outp outn vctrl iref vdd vss
X0 vdd__label6xt0 o1p__label2xt1 vss__label7xt0 rppd l=4.93u w=2.6u b=0 postsim=1
X1 vdd__label6xt1 o1n__label3xt1 vss__label7xt1 rppd l=4.93u w=2.6u b=0 postsim=1
X2 vdd outp__label4xt0 vss rppd l=4.93u w=2.6u b=0 postsim=1
X3 vdd outn__label5xt0 vss rppd l=4.93u w=2.6u b=0 postsim=1
X4 vss vss vss vss npn13g2 nx=2
Rw0 o1p o1p__label2xn0 1.5
Rw1 o1p__label2xn0 o1p__label2xt0 40
Rw2 o1p__label2xn0 o1p__label2xt1 58.5
Rw3 o1n o1n__label3xn0 1.5
Rw4 o1n__label3xn0 o1n__label3xt0 40
Rw5 o1n__label3xn0 o1n__label3xt1 55.4
Rw6 outp outp__label4xt0 12.5
Rw7 outn outn__label5xt0 12.5
Rw8 vss vss__label7xt0 0.545146
Rw9 vss__label7xt0 vss__label7xt1 1.79345e+12
Rw10 vdd vdd__label6xt0 2.1
Rw11 vdd vdd__label6xt1 2.1
Cw0 net_4_1_0 vss 1.2e-15
Cw1 net_n3_1_0 vss 1.2e-15
Cw2 o1n o1p 2e-15
Cw3 o1n outn 1.5e-15
Cw4 o1n vss 1.2e-14
Cw5 o1n__label3xn0 o1p__label2xn0 1e-15
Cw6 o1n__label3xn0 vss 1e-14
Cw7 o1n__label3xt0 net_n3_1_0 5e-16
Cw8 o1n__label3xt0 vss 5.3e-15
Cw9 o1n__label3xt1 vdd 2e-15
Cw10 o1p o1p__label2xn0 7e-16
Cw11 o1p outp 1.5e-15
Cw12 o1p vss 1.2e-14
Cw13 o1p__label2xn0 vss 1e-14
Cw14 o1p__label2xt0 net_4_1_0 5e-16
Cw15 o1p__label2xt0 vss__label7xt0 6e-15
Cw16 o1p__label2xt1 vdd 2e-15
Cw17 outn iref 5.8e-16
Cw18 outn outp 2e-15
Cw19 outn vdd 2e-15
Cw20 outn vss 2.9e-14
Cw21 outn__label5xt0 outp__label4xt0 4.2e-16
Cw22 outn__label5xt0 vss 4.5e-15
Cw23 outp vctrl 5e-16
Cw24 outp vdd 2e-15
Cw25 outp vss 2.8e-14
Cw26 outp__label4xt0 vss 4.42e-15
Cw27 vdd vss 1.5969e-14
Rfloat0 net_4_1_0 0 1e15
Rfloat1 net_n3_1_0 0 1e15
.ends vga_driver
