// ----------------------------------------------------------------------------
// tb_calibration.sv  Trim search against comparators of known offset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_calibration;

  localparam int Comparators = 14;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [13:0] comp = '0;
  logic [69:0] trim;
  logic        cal;
  logic        done;
  logic [5:0]  code;

  lizfa_logic dut (.*);

  always #5 clk = ~clk;

  // ==========================================================================
  // Comparator models
  // ==========================================================================

  // Offsets are in trim steps at the input, and a positive offset favours
  // out = 1. A decision taken within a period of a trim or cal change is
  // inverted, and every flip-th settled decision is inverted as noise.
  // Outputs change at the staggered decision times of tb_vectors.
  real     offset [Comparators];
  integer  flip [Comparators];
  realtime changed [Comparators];
  integer  decisions [Comparators];

  for (genvar i = 0; i < Comparators; i++) begin : models
    always @(trim[5*i +: 5] or cal) changed[i] = $realtime;

    always @(posedge clk) begin
      real level;
      logic decision;
      #0.1;
      level = offset[i] + $signed(trim[5*i +: 5]) - (cal ? 0.5 : 0.0);
      decision = level > 0.0;
      if ($realtime - changed[i] < 10.0) begin
        decision = ~decision;
      end else begin
        decisions[i]++;
        if (flip[i] > 0 && decisions[i] % flip[i] == 0) decision = ~decision;
      end
      if (i < 8)       comp[i] <= #7.9 decision;
      else if (i == 11) comp[i] <= #3.9 decision;
      else             comp[i] <= #0.5 decision;
    end
  end

  // ==========================================================================
  // Stimulus and log
  // ==========================================================================

  string  path;
  integer file;
  integer edges = 0;

  initial begin
    if (!$value$plusargs("offsets=%s", path)) $fatal(1, "no +offsets given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    for (int i = 0; i < Comparators; i++) begin
      if ($fscanf(file, "%f %d\n", offset[i], flip[i]) != 2) $fatal(1, "offset %0d unreadable", i);
      changed[i] = 0.0;
      decisions[i] = 0;
    end
    $fclose(file);

    #32 rst_n = 1'b1;
    repeat (60) @(posedge clk);
    @(negedge clk);
    #1 $display("end %0d", edges);
    $finish(0);
  end

  always @(posedge clk) if (rst_n) edges++;

  always @(negedge clk)
    if (rst_n) $display("edge %0d cal %b done %b trim %h", edges, cal, done, trim);

endmodule
