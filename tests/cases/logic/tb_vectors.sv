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

    // Comparators decide at the rising edge and settle within 1 ns
    foreach (patterns[k]) begin
      @(posedge clk);
      count = k;
      #1 comp = patterns[k];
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
