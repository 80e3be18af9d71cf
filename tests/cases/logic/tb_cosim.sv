// ----------------------------------------------------------------------------
// tb_cosim.sv  Vector order of the d_cosim wrapper
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_cosim;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [13:0] comp = '0;
  logic [69:0] trim;
  logic        cal;
  logic        done;
  logic [5:0]  code;
  logic [25:0] out_high;
  logic [25:0] out_middle;
  logic [25:0] out_low;

  lizfa_logic reference (.*);

  lizfa_cosim wrapper (
    .in_vec     ({clk, rst_n, comp}),
    .out_high   (out_high),
    .out_middle (out_middle),
    .out_low    (out_low)
  );

  always #5 clk = ~clk;

  integer seed = 5;
  integer edges = 0;

  initial begin
    #32 rst_n = 1'b1;
    repeat (120) begin
      @(posedge clk);
      edges++;
      #1 comp = $random(seed);
    end
    $display("end %0d", edges);
    $finish(0);
  end

  always @(negedge clk)
    if (rst_n)
      $display("edge %0d wrapper %h reference %h", edges,
               {out_high, out_middle, out_low}, {trim, cal, done, code});

endmodule
