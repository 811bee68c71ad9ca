// Thermometer-coded segment shifter for the Lynx-rail power stage.

module lynx_shifter #(
  parameter int SEGMENTS = 16,
  parameter int HOLDOFF  = 16,  // reversal hold-off, cycles
  parameter int TAKEBACK_HOLDOFF = 128,  // add hold-off after a remove that takes back an add, cycles
  parameter int PACE     = 16,  // minimum spacing of flag-only moves, cycles
  parameter int STRIDE   = 4,   // minimum spacing of window moves, cycles
  parameter int MOVED_CYCLES = 16  // length of the moved window after a code move, cycles
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                freeze,
  input  logic                low,
  input  logic                high,
  input  logic                ceil,
  input  logic                floor,
  input  logic                bottom,  // M0 at its floor clamp
  output logic [SEGMENTS-1:0] code,
  output logic                moved  // high for MOVED_CYCLES cycles after each code move
);

  localparam int HOLDOFF_MAX  = TAKEBACK_HOLDOFF > HOLDOFF ? TAKEBACK_HOLDOFF : HOLDOFF;
  localparam int HOLDOFF_BITS = $clog2(HOLDOFF_MAX + 1);
  localparam int PACE_BITS    = $clog2(PACE + 1);
  localparam int STRIDE_BITS  = $clog2(STRIDE + 1);
  localparam int MOVED_BITS   = MOVED_CYCLES > 1 ? $clog2(MOVED_CYCLES) : 1;

  if (MOVED_CYCLES < 1) begin : g_moved_cycles_check
    $error("MOVED_CYCLES must be at least 1");
  end

  logic [HOLDOFF_BITS-1:0] holdoff_count;
  logic [PACE_BITS-1:0]    pace_count;
  logic [STRIDE_BITS-1:0]  stride_count;
  logic                    last_add;  // direction of the last move
  logic [MOVED_BITS-1:0]   moved_count;  // cycles of the moved window left after this one

  // REQUESTS
  logic window_add, window_remove, flag_add, flag_remove;
  logic add_ready, remove_ready;
  logic add_held, remove_held;
  logic add, remove;
  logic takeback;

  // The window comparators see VOUT itself, so they win over the clamp flags, which
  // lag while the amplifier recovers from a code step.
  assign window_add    = low & ~high;
  assign window_remove = high & ~low;
  assign flag_add      = ceil & ~floor & ~low & ~high;
  assign flag_remove   = floor & ~ceil & ~low & ~high;

  // Window moves wait out the comparator and segment latency, which would otherwise
  // add several segments to one droop before VOUT turns.
  assign add_ready    = window_add ? (stride_count == 0) : flag_add & (pace_count == 0);
  assign remove_ready = window_remove ? (stride_count == 0) : flag_remove & (pace_count == 0);

  // Window and clamp flag together override the hold-off against their direction. A
  // remove takes BOTTOM, not FLOOR: FLOOR asks for a remove while M0 still has current
  // to give, so a dip after an add would take the new segment straight back.
  assign add_held    = (holdoff_count != 0) & ~last_add & ~(low & ceil);
  assign remove_held = (holdoff_count != 0) & last_add & ~(high & bottom);

  assign add    = ~freeze & add_ready & ~add_held & ~code[SEGMENTS-1];
  assign remove = ~freeze & remove_ready & ~remove_held & code[0];

  // A remove inside an add's hold-off (HIGH with BOTTOM) takes back a segment larger than
  // the load. M0 then climbs from its floor, and at light load VOUT rings below VLO for
  // up to about 1 us, so adds wait longer. Removes that follow do not cut the wait short.
  assign takeback = remove & last_add & (holdoff_count != 0);

  // CLOCK GATE
  // Every register holds unless a move is due, a timer runs or the moved window is
  // open, so the flip-flops see no edge outside those cycles.
  logic clock_enable;
  logic gated_clk;

  assign clock_enable = add | remove | (holdoff_count != 0) | (pace_count != 0)
                      | (stride_count != 0) | (moved_count != 0) | moved;

  lynx_clock_gate clock_gate (
    .clk      (clk),
    .enable   (clock_enable),
    .gated_clk(gated_clk)
  );

  // CODE AND TIMERS
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      code          <= '0;
      holdoff_count <= '0;
      pace_count    <= '0;
      stride_count  <= '0;
      last_add      <= 1'b0;
    end else if (add || remove) begin
      code          <= add ? {code[SEGMENTS-2:0], 1'b1} : {1'b0, code[SEGMENTS-1:1]};
      if (takeback)
        holdoff_count <= HOLDOFF_BITS'(TAKEBACK_HOLDOFF);
      else if (remove & ~last_add & (holdoff_count > HOLDOFF_BITS'(HOLDOFF)))
        holdoff_count <= holdoff_count - 1'b1;
      else
        holdoff_count <= HOLDOFF_BITS'(HOLDOFF);
      pace_count    <= PACE_BITS'(PACE - 1);
      stride_count  <= STRIDE_BITS'(STRIDE - 1);
      last_add      <= add;
    end else begin
      if (holdoff_count != 0) holdoff_count <= holdoff_count - 1'b1;
      if (pace_count != 0) pace_count <= pace_count - 1'b1;
      if (stride_count != 0) stride_count <= stride_count - 1'b1;
    end
  end

  // MOVED WINDOW
  // moved is a flop of its own: it rises with the code at the edge of a move and falls at
  // the MOVED_CYCLES-th edge after the last one, so each move starts a full window again.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      moved       <= 1'b0;
      moved_count <= '0;
    end else if (add || remove) begin
      moved       <= 1'b1;
      moved_count <= MOVED_BITS'(MOVED_CYCLES - 1);
    end else if (moved_count != 0) begin
      moved_count <= moved_count - 1'b1;
    end else begin
      moved       <= 1'b0;
    end
  end

endmodule
