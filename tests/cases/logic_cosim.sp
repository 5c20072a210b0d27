SAR logic alone through d_cosim and Verilator

.param vdd=1.2
.options noinit

* clock, falling edges at 10.05 ns + k x 10 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50

* reset for the first three cycles, then again in the middle of conversion 7
vrst rst_source 0 pwl(0 0 32n 0 32.1n {vdd} 683n {vdd} 683.1n 0 707n 0 707.1n {vdd})
rrst rst_source rst_n 50

* comparator, 1 ns after each rising edge
* At edges that the logic must ignore (tracking and reset) comp toggles.
vcomp comp_source 0 pwl(0 0
* reset
+ 6n 0 6.1n {vdd}  16n {vdd} 16.1n 0  26n 0 26.1n {vdd}
* conversion 1, 10110010
+ 36n {vdd} 36.1n 0  46n 0 46.1n {vdd}  66n {vdd} 66.1n 0
+ 76n 0 76.1n {vdd}  96n {vdd} 96.1n 0  116n 0 116.1n {vdd}
+ 126n {vdd} 126.1n 0
* conversion 2, 01001101
+ 136n 0 136.1n {vdd}  146n {vdd} 146.1n 0  166n 0 166.1n {vdd}
+ 176n {vdd} 176.1n 0  196n 0 196.1n {vdd}  216n {vdd} 216.1n 0
+ 226n 0 226.1n {vdd}
* conversion 3, 11111111
+ 236n {vdd} 236.1n 0  246n 0 246.1n {vdd}
* conversion 4, 00000000
+ 336n {vdd} 336.1n 0  346n 0 346.1n {vdd}  356n {vdd} 356.1n 0
* conversion 5, 10000000
+ 436n 0 436.1n {vdd}  446n {vdd} 446.1n 0  456n 0 456.1n {vdd}
+ 466n {vdd} 466.1n 0
* conversion 6, 01111111
+ 536n 0 536.1n {vdd}  546n {vdd} 546.1n 0  566n 0 566.1n {vdd}
* conversion 7, 00110011
+ 636n {vdd} 636.1n 0  646n 0 646.1n {vdd}  656n {vdd} 656.1n 0
+ 676n 0 676.1n {vdd}  686n {vdd} 686.1n 0  696n 0 696.1n {vdd}
+ 706n {vdd} 706.1n 0  716n 0 716.1n {vdd}
* conversion 8, 01011010
+ 726n {vdd} 726.1n 0  736n 0 736.1n {vdd}  746n {vdd} 746.1n 0
+ 756n 0 756.1n {vdd}  776n {vdd} 776.1n 0  786n 0 786.1n {vdd}
+ 796n {vdd} 796.1n 0
* conversion 9, 10100101
+ 806n 0 806.1n {vdd}  816n {vdd} 816.1n 0  826n 0 826.1n {vdd}
+ 836n {vdd} 836.1n 0  846n 0 846.1n {vdd}  856n {vdd} 856.1n 0
+ 876n 0 876.1n {vdd}  886n {vdd} 886.1n 0  896n 0 896.1n {vdd}
+ )
rcomp comp_source comp 50

ain [rst_n clk comp] [d_rst_n d_clk d_comp] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* $ROOT is replaced by the absolute path of the project before the run.
asar [d_rst_n d_clk d_comp]
+ [d_p_on_n_p7 d_p_on_n_p6 d_p_on_n_p5 d_p_on_n_p4 d_p_on_n_p3 d_p_on_n_p2 d_p_on_n_p1 d_p_on_n_p0
+ d_n_on_p7 d_n_on_p6 d_n_on_p5 d_n_on_p4 d_n_on_p3 d_n_on_p2 d_n_on_p1 d_n_on_p0
+ d_p_on_n_n7 d_p_on_n_n6 d_p_on_n_n5 d_p_on_n_n4 d_p_on_n_n3 d_p_on_n_n2 d_p_on_n_n1 d_p_on_n_n0
+ d_n_on_n7 d_n_on_n6 d_n_on_n5 d_n_on_n4 d_n_on_n3 d_n_on_n2 d_n_on_n1 d_n_on_n0
+ d_term_p_on_n_p d_term_n_on_p d_term_p_on_n_n d_term_n_on_n d_track d_track_n d_top_reset_n d_valid
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0] sar_logic
.model sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=100p)

aout
+ [d_p_on_n_p7 d_p_on_n_p6 d_p_on_n_p5 d_p_on_n_p4 d_p_on_n_p3 d_p_on_n_p2 d_p_on_n_p1 d_p_on_n_p0
+ d_n_on_p7 d_n_on_p6 d_n_on_p5 d_n_on_p4 d_n_on_p3 d_n_on_p2 d_n_on_p1 d_n_on_p0
+ d_p_on_n_n7 d_p_on_n_n6 d_p_on_n_n5 d_p_on_n_n4 d_p_on_n_n3 d_p_on_n_n2 d_p_on_n_n1 d_p_on_n_n0
+ d_n_on_n7 d_n_on_n6 d_n_on_n5 d_n_on_n4 d_n_on_n3 d_n_on_n2 d_n_on_n1 d_n_on_n0
+ d_term_p_on_n_p d_term_n_on_p d_term_p_on_n_n d_term_n_on_n d_track d_track_n d_top_reset_n d_valid
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+ [p_on_n_p7 p_on_n_p6 p_on_n_p5 p_on_n_p4 p_on_n_p3 p_on_n_p2 p_on_n_p1 p_on_n_p0
+ n_on_p7 n_on_p6 n_on_p5 n_on_p4 n_on_p3 n_on_p2 n_on_p1 n_on_p0
+ p_on_n_n7 p_on_n_n6 p_on_n_n5 p_on_n_n4 p_on_n_n3 p_on_n_n2 p_on_n_n1 p_on_n_n0
+ n_on_n7 n_on_n6 n_on_n5 n_on_n4 n_on_n3 n_on_n2 n_on_n1 n_on_n0
+ term_p_on_n_p term_n_on_p term_p_on_n_n term_n_on_n track track_n top_reset_n valid
+ data7 data6 data5 data4 data3 data2 data1 data0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.control
tran 1n 915n
set wr_singlescale
set wr_vecnames
wrdata logic_cosim.txt clk rst_n comp
+ p_on_n_p7 p_on_n_p6 p_on_n_p5 p_on_n_p4 p_on_n_p3 p_on_n_p2 p_on_n_p1 p_on_n_p0
+ n_on_p7 n_on_p6 n_on_p5 n_on_p4 n_on_p3 n_on_p2 n_on_p1 n_on_p0
+ p_on_n_n7 p_on_n_n6 p_on_n_n5 p_on_n_n4 p_on_n_n3 p_on_n_n2 p_on_n_n1 p_on_n_n0
+ n_on_n7 n_on_n6 n_on_n5 n_on_n4 n_on_n3 n_on_n2 n_on_n1 n_on_n0
+ term_p_on_n_p term_n_on_p term_p_on_n_n term_n_on_n track track_n top_reset_n valid
+ data7 data6 data5 data4 data3 data2 data1 data0
.endc

.end
