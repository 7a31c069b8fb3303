// Bench-side wrapper that gives the controller RTL the supply behaviour of its VDDP domain in co-simulation.
`timescale 1ns/100ps
module controller_cosim #(
  parameter real OUTPUT_DELAY = 2.65,  // ns, the routed worst clock-to-output delay at the slow corner (flow bench, 2.644 ns)
  parameter int  SEED = 7
) (
  input  wire        clk,
  input  wire        pgood,
  input  wire        vddp_ok,   // VDDP high enough for the logic to hold state
  input  wire [15:0] decision,
  output wire [63:0] trim,
  output wire        cal,
  output wire        cal_half,
  output wire        settled,
  output wire        ready
);

  wire [63:0] trim_core;
  wire        cal_core, cal_half_core, settled_core, ready_core;
  reg         reset_kick = 1'b0;
  integer     seed = SEED;

  kimtrimsram_ctrl #(.COLUMNS(16)) core (
    .clk      (clk),
    .pgood    (pgood | reset_kick),
    .decision (decision),
    .trim     (trim_core),
    .cal      (cal_core),
    .cal_half (cal_half_core),
    .settled  (settled_core),
    .ready    (ready_core)
  );

  // UNPOWERED OUTPUTS
  assign #(OUTPUT_DELAY) trim     = vddp_ok ? trim_core     : 64'd0;
  assign #(OUTPUT_DELAY) cal      = vddp_ok ? cal_core      : 1'b0;
  assign #(OUTPUT_DELAY) cal_half = vddp_ok ? cal_half_core : 1'b0;
  assign #(OUTPUT_DELAY) settled  = vddp_ok ? settled_core  : 1'b0;
  assign #(OUTPUT_DELAY) ready    = vddp_ok ? ready_core    : 1'b0;

  // LOST STATE
  // Every register takes a random value while VDDP is too low to hold it.
  task automatic scramble;
    core.reset_sync = $random(seed);
    core.state      = $random(seed);
    core.count      = $random(seed);
    core.bit_index  = $random(seed);
    core.settled    = $random(seed);
    core.cal        = $random(seed);
    core.cal_half   = $random(seed);
    core.ready      = $random(seed);
    core.trim       = {$random(seed), $random(seed)};
  endtask

  always @(negedge vddp_ok) scramble;
  always @(clk) if (!vddp_ok) scramble;

  // The RTL's reset acts on an edge, while the flip-flops' reset is a level. When the
  // supply returns under a reset that is already low, a short pulse makes the RTL clear
  // the scrambled state as the flip-flops would.
  always @(posedge vddp_ok)
    if (!pgood) begin
      #0.1 reset_kick = 1'b1;
      #0.1 reset_kick = 1'b0;
    end

endmodule
