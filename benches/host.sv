// Bench host that drives the macro's pins cycle by cycle and logs each access for the post-processing.
`timescale 1ns/100ps
module host #(
  parameter real PERIOD = 10.0,           // ns
  parameter int  READY_TIMEOUT = 40,      // cycles to wait for READY before going on regardless
  parameter real POWER_DOWN = 100.0       // ns with the clock stopped and PD high
) (
  input  wire        ready,
  input  wire [15:0] q,
  output reg         clk = 1'b0,
  output reg         pd = 1'b0,
  output reg         cs = 1'b0,
  output reg         we = 1'b0,
  output reg  [3:0]  address = 4'd0,
  output reg  [15:0] data = 16'd0
);

  localparam real HALF = PERIOD / 2;

  integer schedule;
  integer cycle = 0;

  function automatic [15:0] pattern(input [3:0] word);
    pattern = 16'd1 << word;
  endfunction

  // CYCLES
  // Inputs change at the falling edge, so they are valid a half period before the rising edge.
  task automatic access(input string operation, input logic cs_value, input logic we_value,
                        input logic [3:0] address_value, input logic [15:0] data_value);
    cs = cs_value;
    we = we_value;
    address = address_value;
    data = data_value;
    #(HALF) clk = 1'b1;
    $fdisplay(schedule, "%s %0d %.4f %0d %0d %0d", operation, cycle, $realtime, address_value, data_value, ready);
    #(HALF) clk = 1'b0;
    cycle = cycle + 1;
  endtask

  task automatic write_word(input logic [3:0] word);
    access("write", 1'b1, 1'b1, word, pattern(word));
  endtask

  task automatic read_word(input logic [3:0] word);
    access("read", 1'b1, 1'b0, word, 16'hffff);
  endtask

  task automatic idle(input logic [3:0] word);
    access("idle", 1'b0, 1'b0, word, 16'd0);
  endtask

  // The wait is an idle cycle, or a write of the inverse data that must be ignored.
  task automatic wait_ready(input logic held_write);
    int waited = 0;
    while (!ready && waited < READY_TIMEOUT) begin
      if (held_write) access("held", 1'b1, 1'b1, 4'(waited), ~pattern(4'(waited)));
      else idle(4'd0);
      waited++;
    end
  endtask

  task automatic release_power_down(input logic held_write);
    $fdisplay(schedule, "release %0d %.4f 0 0 0", cycle, $realtime);
    pd = 1'b0;
    wait_ready(held_write);
    $fdisplay(schedule, "ready %0d %.4f 0 0 %0d", cycle, $realtime, ready);
  endtask

  task automatic write_pattern;
    // Stride 7 spreads the written rows, so each write is followed by another address.
    for (int step = 0; step < 16; step++) write_word(4'((7 * step) % 16));
  endtask

  task automatic read_all;
    for (int word = 0; word < 16; word++) read_word(4'(word));
  endtask

  // SEQUENCES
  // d_cosim passes on changes only, so PD is raised just after time zero.
  initial begin
    schedule = $fopen("schedule.txt", "w");
    #0.1 pd = 1'b1;
    #(2 * PERIOD);

`ifdef MARCH
    release_power_down(1'b0);
    write_pattern;
    read_all;
    idle(4'd3);
    idle(4'd5);
    // A write whose next cycle presents another, already written address.
    write_word(4'd3);
    idle(4'd9);
    read_word(4'd9);
    read_word(4'd3);
    // A write followed at once by a read of other data.
    write_word(4'd15);
    read_word(4'd0);
    read_word(4'd15);
    idle(4'd0);
`elsif WAKE
    // The cells start holding the pattern (the march bench writes it at every corner), so the
    // macro is powered up, runs a few cycles and goes down.
    for (int word = 0; word < 16; word++) $fdisplay(schedule, "stored 0 0.0 %0d %0d 1", word, pattern(4'(word)));
    release_power_down(1'b0);
    for (int step = 0; step < 3; step++) idle(4'd0);
    $fdisplay(schedule, "power_down %0d %.4f 0 0 0", cycle, $realtime);
    pd = 1'b1;
    #(POWER_DOWN);
    release_power_down(1'b1);
    read_all;
    idle(4'd0);
`else
    #(POWER_DOWN);
`endif

    $fdisplay(schedule, "end %0d %.4f 0 0 0", cycle, $realtime);
    $fclose(schedule);
  end

endmodule
