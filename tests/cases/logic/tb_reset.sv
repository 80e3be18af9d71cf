// ----------------------------------------------------------------------------
// tb_reset.sv  Output state through reset and calibration
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [13:0] comp;
  logic [69:0] trim;
  logic        cal;
  logic        done;
  logic [5:0]  code;

  lizfa_logic dut (.*);

  always #5 clk = ~clk;

  // Every output is logged just after each clock edge and after each reset
  // change, and the log is checked for unknown bits from the first assertion.
  task automatic show(input string when);
    #0.1 $display("%s %0.1f rst_n %b cal %b done %b code %b trim %b",
                  when, $realtime, rst_n, cal, done, code, trim);
  endtask

  logic logging = 1'b0;

  always @(posedge clk) if (logging) show("rise");
  always @(negedge clk) if (logging) show("fall");
  always @(rst_n)       if (logging) show("reset");

  integer seed = 11;

  // The comparators are unknown until a clock after the first release, and
  // random from then on.
  initial begin
    rst_n = 1'bx;
    comp  = 'x;
    #1 rst_n = 1'b0;
    logging = 1'b1;
    show("start");
    #40 rst_n = 1'b1;
    @(posedge clk);
    #1 comp = $random(seed);
    repeat (20) begin
      @(posedge clk);
      #1 comp = $random(seed);
    end

    // Asynchronous assertion mid-search, away from any clock edge
    #2.3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #3.7 rst_n = 1'b1;
    repeat (80) begin
      @(posedge clk);
      #1 comp = $random(seed);
    end
    $display("end");
    $finish(0);
  end

endmodule
