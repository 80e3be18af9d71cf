// ----------------------------------------------------------------------------
// lizfa_logic.sv  LIZFA trim calibration and output encoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lizfa_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [13:0] comp,
  output logic [69:0] trim,
  output logic        cal,
  output logic        done,
  output logic [5:0]  code
);

  localparam int Comparators = 14;
  localparam int TrimBits    = 5;
  localparam int Votes       = 7;

  // ==========================================================================
  // Reset and comparator capture
  // ==========================================================================

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [13:0] sample;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // The comparator clocks are staggered by the path delays, so the last group
  // (fine) decides several ns after the rising edge and the first (coarse)
  // changes again soon after the next one. Every group is captured on the
  // next rising edge, which leaves the encoder a whole period after capture.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) sample <= '0;
    else          sample <= comp;

  // ==========================================================================
  // Calibration
  // ==========================================================================

  typedef enum logic [1:0] {Idle, Open, Search, Hold} state_t;

  state_t     state;
  logic [2:0] bit_index;
  logic [2:0] phase;
  logic       counting;
  logic       deciding;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= Idle;
      cal       <= 1'b0;
      done      <= 1'b0;
      bit_index <= 3'd4;
      phase     <= 3'd0;
    end else begin
      case (state)
        Idle: begin
          cal   <= 1'b1;
          state <= Open;
        end

        Open: state <= Search;

        Search: begin
          phase <= phase + 3'd1;
          if (phase == 3'd7) begin
            if (bit_index == 3'd0) begin
              cal   <= 1'b0;
              done  <= 1'b1;
              state <= Hold;
            end else begin
              bit_index <= bit_index - 3'd1;
            end
          end
        end

        default: ;
      endcase
    end

  // The vote counters take comp at the same edge as the capture register,
  // not its output, so a vote is counted one clock after its decision and the
  // search keeps seven votes in eight clocks. The decision at the edge that
  // changed the trim is discarded at phase 0.
  assign counting = (state == Search) && (phase != 3'd0) && (phase != 3'd7);
  assign deciding = (state == Search) && (phase == 3'd7);

  // level is the offset-binary u = t + 16 of the two's complement trim
  for (genvar i = 0; i < Comparators; i++) begin : trim_search
    logic [2:0] ones;
    logic [4:0] level;

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) begin
        ones  <= 3'd0;
        level <= 5'b10000;
      end else if (deciding) begin
        ones <= 3'd0;
        if (ones + 3'(comp[i]) >= 3'((Votes + 1) / 2))
          level[bit_index] <= 1'b0;
        if (bit_index != 3'd0)
          level[bit_index - 3'd1] <= 1'b1;
      end else if (counting) begin
        ones <= ones + 3'(comp[i]);
      end

    assign trim[TrimBits*i +: TrimBits] = level ^ 5'b10000;
  end

  // ==========================================================================
  // Encoder
  // ==========================================================================

  // Fine code bubble filter. Folding the fine outputs and their complements
  // into one 16-step ring makes the three-input majority self-dual, so eight
  // gates filter the whole ring.
  function automatic logic majority(input logic a, input logic b, input logic c);
    majority = (a & b) | (a & c) | (b & c);
  endfunction

  function automatic logic [3:0] count_ones(input logic [7:0] bits);
    count_ones = '0;
    for (int n = 0; n < 8; n++) count_ones = count_ones + 4'(bits[n]);
  endfunction

  logic [7:0] fine;
  logic [3:0] fine_ones;
  logic [3:0] fine_code;
  logic [1:0] coarse_ones;

  assign fine[0] = majority(~sample[7], sample[0], sample[1]);
  for (genvar n = 1; n < 7; n++) begin : filter
    assign fine[n] = majority(sample[n-1], sample[n], sample[n+1]);
  end
  assign fine[7] = majority(sample[6], sample[7], ~sample[0]);

  assign fine_ones   = count_ones(fine);
  assign fine_code   = fine[0] ? fine_ones - 4'd1 : ~fine_ones;
  assign coarse_ones = 2'(sample[8]) + 2'(sample[9]) + 2'(sample[10]);

  // Stage 1
  logic       done_late;
  logic       valid_capture;
  logic       valid_q;
  logic [3:0] fine_q;
  logic [1:0] coarse_q;
  logic       sync_q;
  logic       below_q;
  logic       above_q;

  // The decision at the edge where cal falls is still a calibration
  // decision, so codes start with the capture one clock later.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) done_late <= 1'b0;
    else          done_late <= done;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) valid_capture <= 1'b0;
    else          valid_capture <= done_late;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      fine_q   <= '0;
      coarse_q <= '0;
      sync_q   <= 1'b0;
      below_q  <= 1'b0;
      above_q  <= 1'b0;
      valid_q  <= 1'b0;
    end else begin
      fine_q   <= fine_code;
      coarse_q <= coarse_ones;
      sync_q   <= sample[11];
      below_q  <= ~sample[12];
      above_q  <= sample[13];
      valid_q  <= valid_capture;
    end

  // Stage 2
  logic       low_fine;
  logic       high_fine;
  logic       odd_period;
  logic [1:0] period;
  logic       underflow;
  logic       overflow;
  logic [5:0] code_q;
  logic       valid_qq;

  assign high_fine  = (fine_q >= 4'd12);
  assign low_fine   = (fine_q <= 4'd3);
  assign odd_period = coarse_q[0];

  assign period    = high_fine && (odd_period == sync_q) ? coarse_q - 2'd1
                   : low_fine  && (odd_period != sync_q) ? coarse_q + 2'd1
                   : coarse_q;
  assign underflow = high_fine && (odd_period == sync_q) && (coarse_q == 2'd0);
  assign overflow  = low_fine  && (odd_period != sync_q) && (coarse_q == 2'd3);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code_q   <= '0;
      valid_qq <= 1'b0;
    end else begin
      valid_qq <= valid_q;

      // range clamps, low first
      if (below_q || underflow)     code_q <= 6'd0;
      else if (above_q || overflow) code_q <= 6'd63;
      else                          code_q <= {period, fine_q};
    end

  // Stage 3
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)      code <= '0;
    else if (valid_qq) code <= code_q;
    else               code <= '0;

endmodule
