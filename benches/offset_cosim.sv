// Trim controller of one column slice between the bridges of the offset bench.
`timescale 1ns / 1ps
module offset_cosim (
  input  logic [2:0] bench_in,    // clk, pgood, decision
  output logic [7:0] bench_out    // trim[3:0], cal, cal_half, settled, ready
);

  logic [3:0] trim;
  logic       cal, cal_half, settled, ready;
  logic       gated_clk;

  // The timing block stops the controller's clock once it is ready.
  assign gated_clk = bench_in[2] & ~ready;

  kimtrimsram_ctrl #(.COLUMNS(1)) controller (
    .clk      (gated_clk),
    .pgood    (bench_in[1]),
    .decision (bench_in[0:0]),
    .trim     (trim),
    .cal      (cal),
    .cal_half (cal_half),
    .settled  (settled),
    .ready    (ready)
  );

  // Worst-case clock-to-output of the routed controller at the slow corner (flow bench, 2.644 ns).
  assign #2.65 bench_out = {trim, cal, cal_half, settled, ready};

endmodule
