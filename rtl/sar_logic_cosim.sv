// d_cosim wrapper of sar_logic, in = {start, rst_n, clk, comp}
module sar_logic_cosim (
    input  logic [3:0]  in,

    // The 51 outputs leave in two parts of 26 and 25 bits. The d_cosim Verilator shim
    // reads output bit i as (1 << i) on an int, which goes wrong from bit 31 up
    // on a port wider than 32 bits. Verilator orders ports by storage width and
    // keeps declaration order within one width, so the deck still lists one run
    // of 51 nodes from bias_on down to data[0].
    output logic [25:0] out_upper,
    output logic [24:0] out_lower
);

  logic [50:0] out;

  assign out_upper = out[50:25];
  assign out_lower = out[24:0];

  sar_logic sar (
      .clk          (in[1]),
      .rst_n        (in[2]),
      .start        (in[3]),
      .comp         (in[0]),
      .bias_on      (out[50]),
      .compare_on   (out[49]),
      .busy         (out[48]),
      .p_on_n_p     (out[47:40]),
      .n_on_p       (out[39:32]),
      .p_on_n_n     (out[31:24]),
      .n_on_n       (out[23:16]),
      .term_p_on_n_p(out[15]),
      .term_n_on_p  (out[14]),
      .term_p_on_n_n(out[13]),
      .term_n_on_n  (out[12]),
      .track        (out[11]),
      .track_n      (out[10]),
      .top_reset_n  (out[9]),
      .valid        (out[8]),
      .data         (out[7:0])
  );

endmodule
