// Single-vector wrapper of lynx_shifter for d_cosim under Verilator.

module lynx_shifter_cosim #(
  parameter int HOLDOFF = 16,
  parameter int TAKEBACK_HOLDOFF = 128,
  parameter int PACE    = 16,
  parameter int STRIDE  = 4,
  parameter int MOVED_CYCLES = 16
) (
  input  logic [7:0]  din,  // {bottom, floor, ceil, high, low, freeze, rst_n, clk}
  output logic [16:0] dout  // {moved, code[15:0]}
);

  lynx_shifter #(
    .SEGMENTS(16),
    .HOLDOFF (HOLDOFF),
    .TAKEBACK_HOLDOFF(TAKEBACK_HOLDOFF),
    .PACE    (PACE),
    .STRIDE  (STRIDE),
    .MOVED_CYCLES(MOVED_CYCLES)
  ) shifter (
    .clk   (din[0]),
    .rst_n (din[1]),
    .freeze(din[2]),
    .low   (din[3]),
    .high  (din[4]),
    .ceil  (din[5]),
    .floor (din[6]),
    .bottom(din[7]),
    .code  (dout[15:0]),
    .moved (dout[16])
  );

endmodule
