`timescale 1ns / 1ps

// Packs the logic's ports into one input and one output vector for d_cosim.
module praxel_cosim (
    input  logic [5:0]  digital_in,
    output logic [10:0] digital_out
);

  praxel_logic logic_core (
      .clk(digital_in[5]),
      .pd(digital_in[4]),
      .thermometer(digital_in[3:0]),
      .bias_en(digital_out[10]),
      .reset_n(digital_out[9]),
      .run(digital_out[8]),
      .data_valid(digital_out[7]),
      .sel(digital_out[6:3]),
      .code(digital_out[2:0])
  );

endmodule
