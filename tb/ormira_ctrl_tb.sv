`timescale 1ns / 1ps

module ormira_ctrl_check #(
    parameter int WAKE_CYCLES   = 0,  // 0 leaves the controller's own default
    parameter int CHANGE_CYCLES = 0
) (
    input logic       clk,
    input logic       rst_n,
    input logic       rx_on,
    input logic [6:0] chan,
    input logic       wide,
    input logic       chan_load,
    input logic [6:0] high_side_below
);

  logic en, range_b, side, settled;

  if (WAKE_CYCLES > 0 && CHANGE_CYCLES > 0) begin : controller
    ormira_ctrl #(
        .WAKE_CYCLES  (WAKE_CYCLES),
        .CHANGE_CYCLES(CHANGE_CYCLES)
    ) dut (.*);
  end else begin : controller
    ormira_ctrl dut (.*);
  end

  int wake_cycles;
  int change_cycles;

  // The routed netlist has no parameters, so the flow bench hands in the RTL's defaults.
  initial begin
`ifdef NETLIST
    wake_cycles   = `NETLIST_WAKE_CYCLES;
    change_cycles = `NETLIST_CHANGE_CYCLES;
`else
    wake_cycles   = controller.dut.WAKE_CYCLES;
    change_cycles = controller.dut.CHANGE_CYCLES;
`endif
  end

  // REFERENCE MODEL
  // The model keeps the edge at which settled is due rather than a down-counter, so that it
  // shares no structure with the RTL.
  int     edges_since_reset;
  longint edge_number;
  longint due;
  bit     model_en, model_range_b, model_side, model_settled;
  bit     load_range_b, load_side;

  // COVERAGE
  int settles = 0;
  int restarts = 0;
  int sleeping_loads = 0;
  int reset_count = 0;
  int failures = 0;

  initial begin
    edge_number = 0;
    due         = 0;
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges_since_reset = 0;
      model_en          = 0;
      model_range_b     = 0;
      model_side        = 0;
      model_settled     = 0;
    end else if (edges_since_reset < 2) begin
      edges_since_reset++;
    end else begin
      edge_number++;
      load_range_b = chan_load ? wide : model_range_b;
      load_side    = chan_load ? (chan < high_side_below) : model_side;
      if (chan_load && !rx_on) sleeping_loads++;
      if (rx_on && !model_en) due = edge_number + wake_cycles;
      if (load_range_b != model_range_b || load_side != model_side) begin
        if (model_en && rx_on && !model_settled) restarts++;
        if (edge_number + change_cycles > due) due = edge_number + change_cycles;
      end
      if (rx_on && !model_settled && edge_number >= due) settles++;
      model_en      = rx_on;
      model_range_b = load_range_b;
      model_side    = load_side;
      model_settled = rx_on && edge_number >= due;
    end
  end

  // COMPARISON
  task automatic compare(input string moment);
    if ({en, range_b, side, settled} !== {model_en, model_range_b, model_side, model_settled}) begin
      failures++;
      if (failures <= 10)
        $display("# %m at %0.2f ns (%s): en range_b side settled = %b %b %b %b, model %b %b %b %b",
                 $realtime, moment, en, range_b, side, settled,
                 model_en, model_range_b, model_side, model_settled);
    end
  endtask

  always @(negedge clk) compare("clock");

  always @(negedge rst_n) begin
    reset_count++;
    #0.5 compare("reset");
  end

  task automatic report();
    $display("# wake %0d, change %0d cycles: %0d settles, %0d restarts, %0d power-down strobes, %0d resets, %0d failures",
             wake_cycles, change_cycles, settles, restarts, sleeping_loads, reset_count, failures);
  endtask

endmodule


module ormira_ctrl_tb;

  localparam real PERIOD_NS = 25.0;  // 40 MHz reference
  localparam int  RANDOM_EVENTS = 6000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       rx_on = 1'b0;
  logic [6:0] chan = '0;
  logic       wide = 1'b0;
  logic       chan_load = 1'b0;
  logic [6:0] high_side_below = 7'd64;

  int seed = 1;
  int cycles = 0;

  always #(PERIOD_NS / 2) clk = !clk;
  always @(negedge clk) cycles++;

  ormira_ctrl_check defaults (.*);
`ifndef NETLIST
  ormira_ctrl_check #(.WAKE_CYCLES(20), .CHANGE_CYCLES(8)) shortened (.*);
  ormira_ctrl_check #(.WAKE_CYCLES(6), .CHANGE_CYCLES(15)) slow_change (.*);
`endif

  // STIMULUS
  // Inputs move on the falling edge. Without a strobe chan and wide carry junk, which the
  // controller must ignore.
  task automatic tick(input bit load = 1'b0, input logic [6:0] load_chan = '0,
                      input logic load_wide = 1'b0);
    @(negedge clk);
    chan_load = load;
    if (load) begin
      chan = load_chan;
      wide = load_wide;
    end else begin
      chan = 7'($random(seed));
      wide = 1'($random(seed));
    end
  endtask

  task automatic idle(input int count);
    repeat (count) tick();
  endtask

  task automatic strobe(input logic [6:0] load_chan, input logic load_wide);
    tick(1'b1, load_chan, load_wide);
    tick();
  endtask

  task automatic power(input bit on);
    tick();
    rx_on = on;
  endtask

  // Assertion and release both land between clock edges.
  function automatic real off_edge_delay();
    int slot;
    slot = $unsigned($random(seed)) % 20;
    return (slot < 10 ? 1.0 : 3.5) + slot + 0.37;
  endfunction

  task automatic reset_pulse(input int hold_cycles);
    @(negedge clk);
    #(off_edge_delay());
    rst_n = 1'b0;
    repeat (hold_cycles) @(negedge clk);
    #(off_edge_delay());
    rst_n = 1'b1;
  endtask

  function automatic logic [6:0] random_chan();
    int pick;
    pick = $unsigned($random(seed)) % 8;
    case (pick)
      0: return high_side_below;
      1: return high_side_below - 7'd1;
      2: return high_side_below + 7'd1;
      3: return 7'd0;
      4: return 7'd127;
      default: return 7'($random(seed));
    endcase
  endfunction

  function automatic int random_gap();
    int scale;
    scale = $unsigned($random(seed)) % 10;
    if (scale < 5) return 1 + $unsigned($random(seed)) % 6;
    if (scale < 8) return 1 + $unsigned($random(seed)) % 40;
    return 1 + $unsigned($random(seed)) % 400;
  endfunction

  // DIRECTED SEQUENCES
  int long_wake, long_change, short_wake, short_change;
  int offsets[$];

  task automatic wake_with_strobe_after(input int delay, input logic [6:0] load_chan,
                                        input logic load_wide);
    power(1'b0);
    idle(3);
    power(1'b1);
    idle(delay);
    strobe(load_chan, load_wide);
    idle(long_wake + 5);
  endtask

  task automatic directed();
    // power-down strobe, applied at once and counted only from the wake-up
    high_side_below = 7'd10;
    reset_pulse(2);
    idle(5);
    strobe(7'd5, 1'b1);
    idle(30);
    strobe(7'd10, 1'b0);
    strobe(7'd9, 1'b1);
    idle(10);
    power(1'b1);
    idle(long_wake + 10);

    // strobe on the edge of the wake-up and on the edge of power-down
    power(1'b0);
    idle(3);
    tick(1'b1, 7'd20, 1'b0);
    rx_on = 1'b1;
    tick();
    idle(long_wake + 5);
    tick(1'b1, 7'd3, 1'b1);
    rx_on = 1'b0;
    tick();
    idle(5);

    // changes during the wake-up, early (the wake remainder is longer) and late (the change
    // count is longer)
    offsets = '{0, 1, short_wake - short_change - 1, short_wake - short_change,
                short_wake - short_change + 1, short_wake - 3, short_wake - 2, short_wake - 1,
                long_wake - long_change - 1, long_wake - long_change + 1, long_wake - 2,
                long_wake - 1, long_wake};
    foreach (offsets[index]) wake_with_strobe_after(offsets[index], 7'(index * 9), index[0]);

    // changes during a change count restart it, a repeated setting does not
    power(1'b1);
    idle(long_wake + 5);
    for (int delay = 0; delay <= long_change + 2; delay += 3) begin
      strobe(7'd2, 1'b1);
      idle(delay);
      strobe(7'd2, 1'b0);
      idle(delay);
      strobe(7'd2, 1'b0);
      idle(delay);
      strobe(7'd60, 1'b0);
    end
    idle(long_change + 5);
    strobe(7'd60, 1'b0);
    idle(3);
    repeat (5) begin
      strobe(7'd1, 1'b1);
      strobe(7'd100, 1'b1);
    end
    idle(long_change + 5);

    // rx_on toggling
    repeat (8) begin
      rx_on = !rx_on;
      tick();
    end
    power(1'b1);
    idle(short_wake / 2);
    power(1'b0);
    power(1'b1);
    idle(long_wake / 2);
    power(1'b0);
    idle(1);
    power(1'b1);
    idle(long_wake);
    power(1'b0);
    power(1'b1);
    idle(long_wake + 2);

    // thresholds at the ends and between, chan at the threshold and one below
    for (int step = 0; step < 12; step++) begin
      case (step % 4)
        0: high_side_below = 7'd0;
        1: high_side_below = 7'd127;
        2: high_side_below = 7'd1;
        default: high_side_below = 7'($random(seed));
      endcase
      strobe(high_side_below, 1'b0);
      idle(long_change + 2);
      strobe(high_side_below - 7'd1, 1'b0);
      idle(short_change + 2);
      strobe(7'd127, 1'b1);
      idle(short_change - 2);
      strobe(7'd0, 1'b0);
      idle(long_change + 2);
    end

    // reset during the wake-up, during a change count, while settled and in power-down,
    // with rx_on held high through it
    power(1'b1);
    idle(short_wake / 2);
    reset_pulse(1);
    idle(long_wake + 5);
    strobe(7'd0, 1'b1);
    idle(3);
    reset_pulse(0);
    idle(long_wake + 5);
    reset_pulse(4);
    idle(long_wake + 5);
    power(1'b0);
    strobe(7'd0, 1'b1);
    reset_pulse(2);
    strobe(7'd0, 1'b1);
    idle(5);
    power(1'b1);
    idle(long_wake + 5);
  endtask

  // RANDOM SEQUENCES
  task automatic random_events(input int count);
    int pick;
    for (int event_index = 0; event_index < count; event_index++) begin
      pick = $unsigned($random(seed)) % 100;
      if (pick < 45) begin
        tick(1'b1, random_chan(), 1'($random(seed)));
      end else if (pick < 60) begin
        rx_on = !rx_on;
        tick();
      end else if (pick < 62) begin
        reset_pulse($unsigned($random(seed)) % 4);
      end else if (pick < 64) begin
        case ($unsigned($random(seed)) % 4)
          0: high_side_below = 7'd0;
          1: high_side_below = 7'd127;
          default: high_side_below = 7'($random(seed));
        endcase
      end else begin
        idle(random_gap());
      end
    end
  endtask

  int failures;

  initial begin
    rst_n = 1'b0;
    idle(3);
    rst_n = 1'b1;

    long_wake    = defaults.wake_cycles;
    long_change  = defaults.change_cycles;
    short_wake   = long_wake;
    short_change = long_change;
`ifndef NETLIST
    short_wake   = shortened.wake_cycles;
    short_change = shortened.change_cycles;
`endif

    directed();
    random_events(RANDOM_EVENTS);
    idle(long_wake + 5);

    defaults.report();
    failures = defaults.failures;
`ifndef NETLIST
    shortened.report();
    slow_change.report();
    failures += shortened.failures + slow_change.failures;
`endif
    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
