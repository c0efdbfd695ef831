// Ormira controller with its pins packed into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps
module ormira_ctrl_cosim (
    input  logic [18:0] pins_in,   // clk rst_n rx_on chan[6:0] wide chan_load high_side_below[6:0]
    output logic [3:0]  pins_out   // en range_b side settled
);

  ormira_ctrl controller (
      .clk            (pins_in[18]),
      .rst_n          (pins_in[17]),
      .rx_on          (pins_in[16]),
      .chan           (pins_in[15:9]),
      .wide           (pins_in[8]),
      .chan_load      (pins_in[7]),
      .high_side_below(pins_in[6:0]),
      .en             (pins_out[3]),
      .range_b        (pins_out[2]),
      .side           (pins_out[1]),
      .settled        (pins_out[0])
  );

endmodule
