// Wake-up controller: holds reset until VDDP is good, lets it settle, trims every sense amplifier by SAR, then raises ready.
module kimtrimsram_ctrl #(
  parameter int COLUMNS = 16,
  parameter int SETTLE_CYCLES = 2
) (
  input  logic                   clk,       // gated macro clock, acted on at its falling edge
  input  logic                   pgood,     // VDDP power good, asynchronous reset while low
  input  logic [COLUMNS-1:0]     decision,  // VLSA taps, 1 when SN resolved high
  output logic [4*COLUMNS-1:0]   trim,      // code of column c in trim[4*c+3:4*c]
  output logic                   cal,
  output logic                   cal_half,
  output logic                   settled,
  output logic                   ready
);

  localparam logic [3:0] MID_CODE = 4'b1000;
  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

  localparam logic [1:0] SETTLE = 2'd0, SEARCH = 2'd1, DONE = 2'd2;

  // Codes, cal and cal_half change on the falling edge, so they settle while
  // the bitlines precharge and before the next sense enable.

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       run;

  always_ff @(negedge clk or negedge pgood)
    if (!pgood) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1];

  // SEQUENCE
  logic [1:0]            state;
  logic [COUNT_BITS-1:0] count;
  logic [1:0]            bit_index;

  always_ff @(negedge clk or negedge pgood)
    if (!pgood) begin
      state     <= SETTLE;
      count     <= '0;
      bit_index <= 2'd3;
      settled   <= 1'b0;
      cal       <= 1'b0;
      cal_half  <= 1'b0;
      ready     <= 1'b0;
      trim      <= {COLUMNS{MID_CODE}};
    end else if (run) begin
      case (state)
        SETTLE:
          if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
            state     <= SEARCH;
            settled   <= 1'b1;
            cal       <= 1'b1;
            cal_half  <= 1'b1;
            bit_index <= 2'd3;
            trim      <= {COLUMNS{MID_CODE}};
          end else begin
            count <= count + 1'b1;
          end

        // A decision of 1 means the trial code already pulls SN high, so its bit is cleared.
        SEARCH: begin
          for (int column = 0; column < COLUMNS; column++) begin
            if (decision[column]) trim[4*column + int'(bit_index)] <= 1'b0;
            if (bit_index != 2'd0) trim[4*column + int'(bit_index) - 1] <= 1'b1;
          end
          if (bit_index == 2'd0) begin
            state    <= DONE;
            cal      <= 1'b0;
            cal_half <= 1'b0;
            ready    <= 1'b1;
          end else begin
            bit_index <= bit_index - 1'b1;
          end
        end

        default: ;
      endcase
    end

endmodule
