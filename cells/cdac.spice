* differential 4+4 split-array CDAC with unit bridge
.subckt cdac top_p top_n mid_p mid_n
+ bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0
+ term_p term_n vss
* Every unit is its own 5 um x 5 um cap_cmim instance, so that each one draws its own mismatch.
* PLUS (MIM top plate) is on the array node, MINUS on the driven node.
* LVS compares the drawn array with this file, so it holds the units alone. The wiring and the
* bridge compensation comb exist only in the layout, and the benches get them from its extraction.

* P side, MSB half
xup7_0 top_p bot_p7 cap_cmim w=5u l=5u
xup7_1 top_p bot_p7 cap_cmim w=5u l=5u
xup7_2 top_p bot_p7 cap_cmim w=5u l=5u
xup7_3 top_p bot_p7 cap_cmim w=5u l=5u
xup7_4 top_p bot_p7 cap_cmim w=5u l=5u
xup7_5 top_p bot_p7 cap_cmim w=5u l=5u
xup7_6 top_p bot_p7 cap_cmim w=5u l=5u
xup7_7 top_p bot_p7 cap_cmim w=5u l=5u
xup6_0 top_p bot_p6 cap_cmim w=5u l=5u
xup6_1 top_p bot_p6 cap_cmim w=5u l=5u
xup6_2 top_p bot_p6 cap_cmim w=5u l=5u
xup6_3 top_p bot_p6 cap_cmim w=5u l=5u
xup5_0 top_p bot_p5 cap_cmim w=5u l=5u
xup5_1 top_p bot_p5 cap_cmim w=5u l=5u
xup4_0 top_p bot_p4 cap_cmim w=5u l=5u
xupt top_p term_p cap_cmim w=5u l=5u

* bridge, turned: its MIM top plate is on the top node and its Metal5 plate on the mid node
xupb top_p mid_p cap_cmim w=5u l=5u

* LSB half
xup3_0 mid_p bot_p3 cap_cmim w=5u l=5u
xup3_1 mid_p bot_p3 cap_cmim w=5u l=5u
xup3_2 mid_p bot_p3 cap_cmim w=5u l=5u
xup3_3 mid_p bot_p3 cap_cmim w=5u l=5u
xup3_4 mid_p bot_p3 cap_cmim w=5u l=5u
xup3_5 mid_p bot_p3 cap_cmim w=5u l=5u
xup3_6 mid_p bot_p3 cap_cmim w=5u l=5u
xup3_7 mid_p bot_p3 cap_cmim w=5u l=5u
xup2_0 mid_p bot_p2 cap_cmim w=5u l=5u
xup2_1 mid_p bot_p2 cap_cmim w=5u l=5u
xup2_2 mid_p bot_p2 cap_cmim w=5u l=5u
xup2_3 mid_p bot_p2 cap_cmim w=5u l=5u
xup1_0 mid_p bot_p1 cap_cmim w=5u l=5u
xup1_1 mid_p bot_p1 cap_cmim w=5u l=5u
xup0_0 mid_p bot_p0 cap_cmim w=5u l=5u

* N side, MSB half
xun7_0 top_n bot_n7 cap_cmim w=5u l=5u
xun7_1 top_n bot_n7 cap_cmim w=5u l=5u
xun7_2 top_n bot_n7 cap_cmim w=5u l=5u
xun7_3 top_n bot_n7 cap_cmim w=5u l=5u
xun7_4 top_n bot_n7 cap_cmim w=5u l=5u
xun7_5 top_n bot_n7 cap_cmim w=5u l=5u
xun7_6 top_n bot_n7 cap_cmim w=5u l=5u
xun7_7 top_n bot_n7 cap_cmim w=5u l=5u
xun6_0 top_n bot_n6 cap_cmim w=5u l=5u
xun6_1 top_n bot_n6 cap_cmim w=5u l=5u
xun6_2 top_n bot_n6 cap_cmim w=5u l=5u
xun6_3 top_n bot_n6 cap_cmim w=5u l=5u
xun5_0 top_n bot_n5 cap_cmim w=5u l=5u
xun5_1 top_n bot_n5 cap_cmim w=5u l=5u
xun4_0 top_n bot_n4 cap_cmim w=5u l=5u
xunt top_n term_n cap_cmim w=5u l=5u

* bridge, turned: its MIM top plate is on the top node and its Metal5 plate on the mid node
xunb top_n mid_n cap_cmim w=5u l=5u

* LSB half
xun3_0 mid_n bot_n3 cap_cmim w=5u l=5u
xun3_1 mid_n bot_n3 cap_cmim w=5u l=5u
xun3_2 mid_n bot_n3 cap_cmim w=5u l=5u
xun3_3 mid_n bot_n3 cap_cmim w=5u l=5u
xun3_4 mid_n bot_n3 cap_cmim w=5u l=5u
xun3_5 mid_n bot_n3 cap_cmim w=5u l=5u
xun3_6 mid_n bot_n3 cap_cmim w=5u l=5u
xun3_7 mid_n bot_n3 cap_cmim w=5u l=5u
xun2_0 mid_n bot_n2 cap_cmim w=5u l=5u
xun2_1 mid_n bot_n2 cap_cmim w=5u l=5u
xun2_2 mid_n bot_n2 cap_cmim w=5u l=5u
xun2_3 mid_n bot_n2 cap_cmim w=5u l=5u
xun1_0 mid_n bot_n1 cap_cmim w=5u l=5u
xun1_1 mid_n bot_n1 cap_cmim w=5u l=5u
xun0_0 mid_n bot_n0 cap_cmim w=5u l=5u

* dummy ring around the 8 x 8 common-centroid core
xdummy0 vss vss cap_cmim w=5u l=5u
xdummy1 vss vss cap_cmim w=5u l=5u
xdummy2 vss vss cap_cmim w=5u l=5u
xdummy3 vss vss cap_cmim w=5u l=5u
xdummy4 vss vss cap_cmim w=5u l=5u
xdummy5 vss vss cap_cmim w=5u l=5u
xdummy6 vss vss cap_cmim w=5u l=5u
xdummy7 vss vss cap_cmim w=5u l=5u
xdummy8 vss vss cap_cmim w=5u l=5u
xdummy9 vss vss cap_cmim w=5u l=5u
xdummy10 vss vss cap_cmim w=5u l=5u
xdummy11 vss vss cap_cmim w=5u l=5u
xdummy12 vss vss cap_cmim w=5u l=5u
xdummy13 vss vss cap_cmim w=5u l=5u
xdummy14 vss vss cap_cmim w=5u l=5u
xdummy15 vss vss cap_cmim w=5u l=5u
xdummy16 vss vss cap_cmim w=5u l=5u
xdummy17 vss vss cap_cmim w=5u l=5u
xdummy18 vss vss cap_cmim w=5u l=5u
xdummy19 vss vss cap_cmim w=5u l=5u
xdummy20 vss vss cap_cmim w=5u l=5u
xdummy21 vss vss cap_cmim w=5u l=5u
xdummy22 vss vss cap_cmim w=5u l=5u
xdummy23 vss vss cap_cmim w=5u l=5u
xdummy24 vss vss cap_cmim w=5u l=5u
xdummy25 vss vss cap_cmim w=5u l=5u
xdummy26 vss vss cap_cmim w=5u l=5u
xdummy27 vss vss cap_cmim w=5u l=5u
xdummy28 vss vss cap_cmim w=5u l=5u
xdummy29 vss vss cap_cmim w=5u l=5u
xdummy30 vss vss cap_cmim w=5u l=5u
xdummy31 vss vss cap_cmim w=5u l=5u
xdummy32 vss vss cap_cmim w=5u l=5u
xdummy33 vss vss cap_cmim w=5u l=5u
xdummy34 vss vss cap_cmim w=5u l=5u
xdummy35 vss vss cap_cmim w=5u l=5u
.ends cdac
