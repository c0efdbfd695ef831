// Channel-word and power control of the Ormira filter.
`timescale 1ns / 1ps
module ormira_ctrl #(
    parameter int WAKE_CYCLES   = 160,  // 4 us: 1.85 x the summer's reset release at slow (2.16 us)
    parameter int CHANGE_CYCLES = 40    // 1 us: 2.9 x the slowest change measured at slow (0.34 us)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rx_on,
    input  logic [6:0] chan,
    input  logic       wide,
    input  logic       chan_load,
    input  logic [6:0] high_side_below,
    output logic       en,
    output logic       range_b,
    output logic       side,
    output logic       settled
);

  localparam int COUNT_MAX   = (WAKE_CYCLES > CHANGE_CYCLES) ? WAKE_CYCLES : CHANGE_CYCLES;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

  localparam logic [COUNT_WIDTH-1:0] WAKE_COUNT   = COUNT_WIDTH'(WAKE_CYCLES);
  localparam logic [COUNT_WIDTH-1:0] CHANGE_COUNT = COUNT_WIDTH'(CHANGE_CYCLES);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // NEXT SETTING
  logic                   range_next;
  logic                   side_next;
  logic                   change;
  logic                   wake;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] count_next;

  always_comb begin
    range_next = range_b;
    side_next  = side;
    if (chan_load) begin
      range_next = wide;
      side_next  = chan < high_side_below;
    end
    change = (range_next != range_b) || (side_next != side);
    wake   = rx_on && !en;
  end

  // SETTLING COUNT
  // A change never shortens a count in progress, so a strobe late in the wake-up
  // still leaves the whole wake-up to run.
  always_comb begin
    count_next = (count == '0) ? '0 : count - 1'b1;
    if (change && count_next < CHANGE_COUNT) count_next = CHANGE_COUNT;
    if (wake && count_next < WAKE_COUNT)     count_next = WAKE_COUNT;
    if (!rx_on)                              count_next = '0;
  end

  // OUTPUT REGISTERS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en      <= 1'b0;
      range_b <= 1'b0;
      side    <= 1'b0;
      settled <= 1'b0;
      count   <= '0;
    end else begin
      en      <= rx_on;
      range_b <= range_next;
      side    <= side_next;
      settled <= rx_on && (count_next == '0);
      count   <= count_next;
    end
  end

endmodule
