// Co-simulated digital side of a whole-macro bench: the host on the pins and the controller inside the macro.
// The 100 ps precision is the co-simulation's time grid. ngspice may back up by one
// rejected step after Icarus has moved on, and the shim accepts that only within one tick.
`timescale 1ns/100ps
module bench_top (
  input  wire [31:0] sensed_data,      // q, decision
  input  wire [3:0]  sensed_control,   // ready, cclk, pgood, vddp_ok
  output wire [23:0] pins,             // clk, pd, cs, we, address, data
  output wire [31:0] trim_high,
  output wire [31:0] trim_low,
  output wire [3:0]  control           // cal, cal_half, settled, rdy
);

  wire [15:0] q, decision;
  wire        ready, cclk, pgood, vddp_ok;
  wire        clk, pd, cs, we;
  wire [3:0]  address;
  wire [15:0] data;
  wire [63:0] trim;
  wire        cal, cal_half, settled, rdy;

  // d_cosim takes the ports in order, each from its most significant bit down, and
  // drops a port wider than 32 bits without a message.
  assign {q, decision} = sensed_data;
  assign {ready, cclk, pgood, vddp_ok} = sensed_control;
  assign pins = {clk, pd, cs, we, address, data};
  assign {trim_high, trim_low} = trim;
  assign control = {cal, cal_half, settled, rdy};

  host bench_host (
    .ready   (ready),
    .q       (q),
    .clk     (clk),
    .pd      (pd),
    .cs      (cs),
    .we      (we),
    .address (address),
    .data    (data)
  );

  controller_cosim controller (
    .clk      (cclk),
    .pgood    (pgood),
    .vddp_ok  (vddp_ok),
    .decision (decision),
    .trim     (trim),
    .cal      (cal),
    .cal_half (cal_half),
    .settled  (settled),
    .ready    (rdy)
  );

endmodule
