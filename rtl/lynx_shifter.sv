// Thermometer-coded segment shifter for the Lynx-rail power stage.

module lynx_shifter #(
  parameter int SEGMENTS = 16,
  parameter int HOLDOFF  = 32,  // reversal hold-off, cycles
  parameter int PACE     = 16   // minimum spacing of flag-only moves, cycles
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                freeze,
  input  logic                low,
  input  logic                high,
  input  logic                ceil,
  input  logic                floor,
  output logic [SEGMENTS-1:0] code
);

  localparam int HOLDOFF_BITS = $clog2(HOLDOFF + 1);
  localparam int PACE_BITS    = $clog2(PACE + 1);

  logic [HOLDOFF_BITS-1:0] holdoff_count;
  logic [PACE_BITS-1:0]    pace_count;
  logic                    last_add;  // direction of the last move

  // REQUESTS
  logic add_request, remove_request;
  logic add_paced, remove_paced;
  logic add_held, remove_held;
  logic add, remove;

  assign add_request    = low | ceil;
  assign remove_request = high | floor;

  assign add_paced    = ceil & ~low & (pace_count != 0);
  assign remove_paced = floor & ~high & (pace_count != 0);

  // Window and flag together override the hold-off against their direction.
  assign add_held    = (holdoff_count != 0) & ~last_add & ~(low & ceil);
  assign remove_held = (holdoff_count != 0) & last_add & ~(high & floor);

  assign add    = ~freeze & add_request & ~remove_request & ~add_paced & ~add_held
                  & ~code[SEGMENTS-1];
  assign remove = ~freeze & remove_request & ~add_request & ~remove_paced & ~remove_held
                  & code[0];

  // CODE AND TIMERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code          <= '0;
      holdoff_count <= '0;
      pace_count    <= '0;
      last_add      <= 1'b0;
    end else if (add || remove) begin
      code          <= add ? {code[SEGMENTS-2:0], 1'b1} : {1'b0, code[SEGMENTS-1:1]};
      holdoff_count <= HOLDOFF_BITS'(HOLDOFF);
      pace_count    <= PACE_BITS'(PACE - 1);
      last_add      <= add;
    end else begin
      if (holdoff_count != 0) holdoff_count <= holdoff_count - 1'b1;
      if (pace_count != 0) pace_count <= pace_count - 1'b1;
    end
  end

endmodule
