// ----------------------------------------------------------------------------
// lizfa_cosim.sv  LIZFA logic ports for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The d_out list of the d_cosim instance reads {trim, cal, done, code} from
// bit 77 down to bit 0. It is split into three 26-bit ports because the
// Icarus shim of ngspice 45 keeps one 32-bit word a port and hangs on a wider
// one. The shim maps ports in declaration order, so the split is invisible.
module lizfa_cosim (
  input  logic [15:0] in_vec,
  output logic [25:0] out_high,
  output logic [25:0] out_middle,
  output logic [25:0] out_low
);

  logic [69:0] trim;
  logic        cal;
  logic        done;
  logic [5:0]  code;

  lizfa_logic logic_core (
    .clk   (in_vec[15]),
    .rst_n (in_vec[14]),
    .comp  (in_vec[13:0]),
    .trim  (trim),
    .cal   (cal),
    .done  (done),
    .code  (code)
  );

  assign {out_high, out_middle, out_low} = {trim, cal, done, code};

endmodule
