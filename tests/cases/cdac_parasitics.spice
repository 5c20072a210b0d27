* cdac, a small stand-in for Magic's extraction with known capacitances
.subckt cdac top_p top_n mid_p mid_n bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 term_p term_n vss
X0 top_p bot_p7 cap_cmim l=5u w=5u
X1 top_p bot_p7 cap_cmim l=5u w=5u
X2 top_p bot_p6 cap_cmim l=5u w=5u
X3 top_p term_p cap_cmim l=5u w=5u
X4 top_p mid_p cap_cmim l=5u w=5u
X5 mid_p bot_p3 cap_cmim l=5u w=5u
X6 top_n bot_n7 cap_cmim l=5u w=5u
X7 top_n bot_n7 cap_cmim l=5u w=5u
X8 top_n bot_n6 cap_cmim l=5u w=5u
X9 top_n term_n cap_cmim l=5u w=5u
X10 top_n mid_n cap_cmim l=5u w=5u
X11 mid_n bot_n3 cap_cmim l=5u w=5u
X12 vss vss cap_cmim l=5u w=5u
Cw0 bot_p7 top_p 1.0e-15
Cw1 top_p bot_p6 5.0e-16
Cw2 term_p top_p 5.0e-16
Cw3 bot_p3 top_p 6.0e-17
Cw4 bot_p5 top_n 9.0e-17
Cw5 bot_n7 top_n 1.0e-15
Cw6 bot_n6 top_n 5.8e-16
Cw7 term_n top_n 5.0e-16
Cw8 bot_n1 top_p 3.0e-17
Cw9 mid_p top_p 1.2e-15
Cw10 mid_p vss 4.0e-14
Cw11 mid_p untied_substrate 5.0e-15
Cw12 mid_n top_n 2.5e-15
Cw13 vss mid_n 3.0e-14
Cw14 mid_n bot_n3 2.0e-15
Cw15 top_p vss 6.0e-14
Cw16 bot_p3 bot_n3 1.0e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cdac
