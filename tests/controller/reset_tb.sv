// Reset test of the controller: every output bit must be known under reset and after its release.
`timescale 1ns/100ps
module reset_tb;

  localparam real PERIOD = 10.0;
  localparam int  OUTPUT_BITS = 68;

  logic        clk = 1'b0;
  logic        pgood = 1'b0;
  logic [15:0] decision = 'x;  // the taps are unknown until the first calibration cycle
  logic [63:0] trim;
  logic        cal, cal_half, settled, ready;

  kimtrimsram_ctrl #(.COLUMNS(16)) dut (
    .clk      (clk),
    .pgood    (pgood),
    .decision (decision),
    .trim     (trim),
    .cal      (cal),
    .cal_half (cal_half),
    .settled  (settled),
    .ready    (ready)
  );

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int count = 0;
    outputs = {trim, cal, cal_half, settled, ready};
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic cycle();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  int held, released;

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // UNDER RESET
    repeat (3) cycle();
    #1;
    held = unknown_bits();
    $display("%t  reset held for 3 cycles, %0d unknown output bits", $realtime, held);

    // RELEASE
    #(PERIOD / 2 - 1) clk = 1'b1;
    #1 pgood = 1'b1;
    #(PERIOD / 2 - 1) clk = 1'b0;
    #1;
    released = unknown_bits();
    $display("%t  first falling edge after the release, %0d unknown output bits", $realtime, released);

    $display("unknown_outputs = %0d", held + released);
    $finish;
  end

endmodule
