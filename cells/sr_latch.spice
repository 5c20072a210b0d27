* sr_latch: NMOS-set latch behind set and reset inverters
.subckt sr_latch s r q q_n vdd vss

* set and reset inverters
* the weak PMOS puts the threshold below vdd/2, where the losing StrongARM output bottoms out
xpsinv sets s vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnsinv sets s vss vss sg13_lv_nmos w=1u l=0.13u
xprinv resets r vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnrinv resets r vss vss sg13_lv_nmos w=1u l=0.13u

* set and reset pull-downs
* a set still wins at ss with the latch PMOS five times wider
xnset q_n sets vss vss sg13_lv_nmos w=2u l=0.13u
xnreset q resets vss vss sg13_lv_nmos w=2u l=0.13u

* cross-coupled inverters
* the PMOS is kept weak to lose against a pull-down, and still drives comp into 5 fF in about 0.1 ns
xpq q q_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnq q q_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xpqn q_n q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnqn q_n q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends sr_latch
