// Controller with the clock gate and access latch of the timing block around it, for the cocotb bench.
`timescale 1ns/100ps
module controller_harness (
  input  logic        clk,
  input  logic        pgood,
  input  logic        cs,
  input  logic [15:0] decision,
  output logic [63:0] trim,
  output logic        cal,
  output logic        cal_half,
  output logic        settled,
  output logic        ready,
  output logic        cclk,
  output logic        access
);

  kimtrimsram_ctrl #(.COLUMNS(16)) core (
    .clk      (cclk),
    .pgood    (pgood),
    .decision (decision),
    .trim     (trim),
    .cal      (cal),
    .cal_half (cal_half),
    .settled  (settled),
    .ready    (ready)
  );

  // CONTROLLER CLOCK
  assign cclk = clk & ~ready;

  // ACCESS LATCH
  // Open while CLK is low, so an access is decided by READY and CAL as they stand at the rising edge.
  always_latch
    if (!clk) access = cs & ready & ~cal;

endmodule
