// Stand-in bench that finishes cleanly without a result line
module logic_bench;
  initial begin
    $display("conversions = 3");
    $finish;
  end
endmodule
