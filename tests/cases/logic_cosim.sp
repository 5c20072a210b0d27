SAR logic alone through d_cosim and Verilator

.param vdd=1.2
.options noinit

* clock, falling edges at 10.05 ns + k x 10 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50

* reset for the first three cycles; the start-up count then runs to the falling edge at 730.05 ns
vrst rst_source 0 pwl(0 0 32n 0 32.1n {vdd})
rrst rst_source rst_n 50

* start held high through the count and two conversions, dropped in the third, which ends in
* standby at 1030.05 ns, and raised for one rising edge (1065.05 ns), which samples at 1100.05 ns
vstart start_source 0 pwl(0 {vdd} 982n {vdd} 982.1n 0 1062n 0 1062.1n {vdd} 1072n {vdd} 1072.1n 0)
rstart start_source start 50

* comparator, 1 ns after each rising edge
* The four conversions decide 10110010, 01001101, 11111110 and 10100101 at their falling edges F3 to
* F0. At every other edge comp toggles, and the logic must ignore it.
vcomp comp_source 0 pwl(0 0
+ 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0 46n 0 46.1n {vdd}
+ 56n {vdd} 56.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0 86n 0 86.1n {vdd} 96n {vdd} 96.1n 0 106n 0
+ 106.1n {vdd} 116n {vdd} 116.1n 0 126n 0 126.1n {vdd} 136n {vdd} 136.1n 0 146n 0 146.1n {vdd}
+ 156n {vdd} 156.1n 0 166n 0 166.1n {vdd} 176n {vdd} 176.1n 0 186n 0 186.1n {vdd} 196n {vdd}
+ 196.1n 0 206n 0 206.1n {vdd} 216n {vdd} 216.1n 0 226n 0 226.1n {vdd} 236n {vdd} 236.1n 0 246n 0
+ 246.1n {vdd} 256n {vdd} 256.1n 0 266n 0 266.1n {vdd} 276n {vdd} 276.1n 0 286n 0 286.1n {vdd}
+ 296n {vdd} 296.1n 0 306n 0 306.1n {vdd} 316n {vdd} 316.1n 0 326n 0 326.1n {vdd} 336n {vdd}
+ 336.1n 0 346n 0 346.1n {vdd} 356n {vdd} 356.1n 0 366n 0 366.1n {vdd} 376n {vdd} 376.1n 0 386n 0
+ 386.1n {vdd} 396n {vdd} 396.1n 0 406n 0 406.1n {vdd} 416n {vdd} 416.1n 0 426n 0 426.1n {vdd}
+ 436n {vdd} 436.1n 0 446n 0 446.1n {vdd} 456n {vdd} 456.1n 0 466n 0 466.1n {vdd} 476n {vdd}
+ 476.1n 0 486n 0 486.1n {vdd} 496n {vdd} 496.1n 0 506n 0 506.1n {vdd} 516n {vdd} 516.1n 0 526n 0
+ 526.1n {vdd} 536n {vdd} 536.1n 0 546n 0 546.1n {vdd} 556n {vdd} 556.1n 0 566n 0 566.1n {vdd}
+ 576n {vdd} 576.1n 0 586n 0 586.1n {vdd} 596n {vdd} 596.1n 0 606n 0 606.1n {vdd} 616n {vdd}
+ 616.1n 0 626n 0 626.1n {vdd} 636n {vdd} 636.1n 0 646n 0 646.1n {vdd} 656n {vdd} 656.1n 0 666n 0
+ 666.1n {vdd} 676n {vdd} 676.1n 0 686n 0 686.1n {vdd} 696n {vdd} 696.1n 0 706n 0 706.1n {vdd}
+ 716n {vdd} 716.1n 0 726n 0 726.1n {vdd} 736n {vdd} 736.1n 0 746n 0 746.1n {vdd} 766n {vdd}
+ 766.1n 0 776n 0 776.1n {vdd} 796n {vdd} 796.1n 0 816n 0 816.1n {vdd} 826n {vdd} 826.1n 0 836n 0
+ 836.1n {vdd} 846n {vdd} 846.1n 0 866n 0 866.1n {vdd} 876n {vdd} 876.1n 0 896n 0 896.1n {vdd}
+ 916n {vdd} 916.1n 0 926n 0 926.1n {vdd} 936n {vdd} 936.1n 0 946n 0 946.1n {vdd} 1026n {vdd}
+ 1026.1n 0 1036n 0 1036.1n {vdd} 1046n {vdd} 1046.1n 0 1056n 0 1056.1n {vdd} 1066n {vdd}
+ 1066.1n 0 1076n 0 1076.1n {vdd} 1086n {vdd} 1086.1n 0 1096n 0 1096.1n {vdd} 1106n {vdd}
+ 1106.1n 0 1116n 0 1116.1n {vdd} 1126n {vdd} 1126.1n 0 1136n 0 1136.1n {vdd} 1146n {vdd}
+ 1146.1n 0 1166n 0 1166.1n {vdd} 1176n {vdd} 1176.1n 0 1186n 0 1186.1n {vdd} 1196n {vdd}
+ 1196.1n 0 1206n 0 1206.1n {vdd} 1216n {vdd} 1216.1n 0 1226n 0 1226.1n {vdd} 1236n {vdd}
+ 1236.1n 0 1246n 0 1246.1n {vdd}
+ )
rcomp comp_source comp 50

ain [start rst_n clk comp] [d_start d_rst_n d_clk d_comp] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* $ROOT is replaced by the absolute path of the project before the run.
asar [d_start d_rst_n d_clk d_comp]
+ [d_bias_on d_compare_on d_busy
+ d_p_on_n_p7 d_p_on_n_p6 d_p_on_n_p5 d_p_on_n_p4 d_p_on_n_p3 d_p_on_n_p2 d_p_on_n_p1 d_p_on_n_p0
+ d_n_on_p7 d_n_on_p6 d_n_on_p5 d_n_on_p4 d_n_on_p3 d_n_on_p2 d_n_on_p1 d_n_on_p0
+ d_p_on_n_n7 d_p_on_n_n6 d_p_on_n_n5 d_p_on_n_n4 d_p_on_n_n3 d_p_on_n_n2 d_p_on_n_n1 d_p_on_n_n0
+ d_n_on_n7 d_n_on_n6 d_n_on_n5 d_n_on_n4 d_n_on_n3 d_n_on_n2 d_n_on_n1 d_n_on_n0
+ d_term_p_on_n_p d_term_n_on_p d_term_p_on_n_n d_term_n_on_n d_track d_track_n d_top_reset_n d_valid
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0] sar_logic
.model sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=100p)

* edges as slow as the routed logic's slowest output transition
aout
+ [d_bias_on d_compare_on d_busy
+ d_p_on_n_p7 d_p_on_n_p6 d_p_on_n_p5 d_p_on_n_p4 d_p_on_n_p3 d_p_on_n_p2 d_p_on_n_p1 d_p_on_n_p0
+ d_n_on_p7 d_n_on_p6 d_n_on_p5 d_n_on_p4 d_n_on_p3 d_n_on_p2 d_n_on_p1 d_n_on_p0
+ d_p_on_n_n7 d_p_on_n_n6 d_p_on_n_n5 d_p_on_n_n4 d_p_on_n_n3 d_p_on_n_n2 d_p_on_n_n1 d_p_on_n_n0
+ d_n_on_n7 d_n_on_n6 d_n_on_n5 d_n_on_n4 d_n_on_n3 d_n_on_n2 d_n_on_n1 d_n_on_n0
+ d_term_p_on_n_p d_term_n_on_p d_term_p_on_n_n d_term_n_on_n d_track d_track_n d_top_reset_n d_valid
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+ [bias_on compare_on busy
+ p_on_n_p7 p_on_n_p6 p_on_n_p5 p_on_n_p4 p_on_n_p3 p_on_n_p2 p_on_n_p1 p_on_n_p0
+ n_on_p7 n_on_p6 n_on_p5 n_on_p4 n_on_p3 n_on_p2 n_on_p1 n_on_p0
+ p_on_n_n7 p_on_n_n6 p_on_n_n5 p_on_n_n4 p_on_n_n3 p_on_n_n2 p_on_n_n1 p_on_n_n0
+ n_on_n7 n_on_n6 n_on_n5 n_on_n4 n_on_n3 n_on_n2 n_on_n1 n_on_n0
+ term_p_on_n_p term_n_on_p term_p_on_n_n term_n_on_n track track_n top_reset_n valid
+ data7 data6 data5 data4 data3 data2 data1 data0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

.control
tran 1n 1250n
set wr_singlescale
set wr_vecnames
wrdata logic_cosim.txt clk rst_n start comp bias_on compare_on busy
+ p_on_n_p7 p_on_n_p6 p_on_n_p5 p_on_n_p4 p_on_n_p3 p_on_n_p2 p_on_n_p1 p_on_n_p0
+ n_on_p7 n_on_p6 n_on_p5 n_on_p4 n_on_p3 n_on_p2 n_on_p1 n_on_p0
+ p_on_n_n7 p_on_n_n6 p_on_n_n5 p_on_n_n4 p_on_n_n3 p_on_n_n2 p_on_n_n1 p_on_n_n0
+ n_on_n7 n_on_n6 n_on_n5 n_on_n4 n_on_n3 n_on_n2 n_on_n1 n_on_n0
+ term_p_on_n_p term_n_on_p term_p_on_n_n term_n_on_n track track_n top_reset_n valid
+ data7 data6 data5 data4 data3 data2 data1 data0
.endc

.end
