// ----------------------------------------------------------------------------
// tb_vectors.sv  Comparator pattern player for the encoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_vectors;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [13:0] comp = '0;
  logic [69:0] trim;
  logic        cal;
  logic        done;
  logic [5:0]  code;

  lizfa_logic dut (.*);

  always #5 clk = ~clk;

  string       path;
  integer      file;
  integer      count = -1;
  real         position;
  logic [15:0] bits;
  integer      expected;
  integer      tolerance;
  logic [13:0] patterns [$];
  logic [13:0] next;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%f %h %d %d\n", position, bits, expected, tolerance) == 4) begin
      if ($isunknown(bits)) $fatal(1, "unknown bits in vector %0d", patterns.size());
      patterns.push_back(bits[13:0]);
    end
    if (!$feof(file)) $fatal(1, "unreadable line after %0d vectors", patterns.size());
    $fclose(file);

    #32 rst_n = 1'b1;
    @(posedge done);
    repeat (2) @(posedge clk);

    // Staggered decisions: coarse and range change 0.6 ns after the edge,
    // sync at 4 ns and fine at 8 ns, the ends of the capture window.
    foreach (patterns[k]) begin
      @(posedge clk);
      count = k;
      next = patterns[k];
      comp[13:12] <= #0.6 next[13:12];
      comp[10:8]  <= #0.6 next[10:8];
      comp[11]    <= #4.0 next[11];
      comp[7:0]   <= #8.0 next[7:0];
    end
    repeat (4) begin
      @(posedge clk);
      count++;
    end
    @(negedge clk);
    #1 $display("end %0d", patterns.size());
    $finish(0);
  end

  always @(negedge clk)
    if (count >= 0)
      $display("edge %0d code %0d", count, code);

endmodule
