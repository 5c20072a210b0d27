* acabridge converter core: the switched CDAC, the comparator and its clock buffer
.subckt adc_core vinp vinn vrefp vrefn clk comp
+ p_on_n_p7 p_on_n_p6 p_on_n_p5 p_on_n_p4 p_on_n_p3 p_on_n_p2 p_on_n_p1 p_on_n_p0
+ n_on_p7 n_on_p6 n_on_p5 n_on_p4 n_on_p3 n_on_p2 n_on_p1 n_on_p0
+ p_on_n_n7 p_on_n_n6 p_on_n_n5 p_on_n_n4 p_on_n_n3 p_on_n_n2 p_on_n_n1 p_on_n_n0
+ n_on_n7 n_on_n6 n_on_n5 n_on_n4 n_on_n3 n_on_n2 n_on_n1 n_on_n0
+ term_p_on_n_p term_n_on_p term_p_on_n_n term_n_on_n track track_n top_reset_n bias_on compare_on
+ vdd vdd_tg vss

* switched capacitor array
xarray vinp vinn vrefp vrefn top_p top_n mid_p mid_n
+ p_on_n_p7 p_on_n_p6 p_on_n_p5 p_on_n_p4 p_on_n_p3 p_on_n_p2 p_on_n_p1 p_on_n_p0
+ n_on_p7 n_on_p6 n_on_p5 n_on_p4 n_on_p3 n_on_p2 n_on_p1 n_on_p0
+ p_on_n_n7 p_on_n_n6 p_on_n_n5 p_on_n_n4 p_on_n_n3 p_on_n_n2 p_on_n_n1 p_on_n_n0
+ n_on_n7 n_on_n6 n_on_n5 n_on_n4 n_on_n3 n_on_n2 n_on_n1 n_on_n0
+ term_p_on_n_p term_n_on_p term_p_on_n_n term_n_on_n track track_n top_reset_n
+ vdd vdd_tg vss dac_core

* comparator, clocked by the gated and buffered bit clock
* comp = 1 keeps the trial bit, which is when the P top plate sits below the N top plate.
xgate clk compare_on clk_gated vdd vss clock_gate
xbuf_clk clk_gated clk_cmp vdd vss buffer
* small, since it drives only the preamp's enable inverter, and the bias has 35 ns to settle
xbuf_bias bias_on bias_on_buffered vdd vss buffer wn=0.3u wp=0.6u
xcmp top_n top_p clk_cmp bias_on_buffered comp comp_n vdd vss comparator

* estimated wire load of the logic input
cwire_comp comp vss 5f
.ends adc_core
