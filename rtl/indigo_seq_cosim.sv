`timescale 1ns / 1ps

// ngspice's d_cosim binds one input and one output vector, so the sequencer
// ports are packed here: digital_in = {avdd_ok, over, bias_ok, pd, clk}
module indigo_seq_cosim (
    input  logic [4:0] digital_in,
    output logic [6:0] digital_out
);

  indigo_seq sequencer (
      .clk        (digital_in[0]),
      .pd         (digital_in[1]),
      .bias_ok    (digital_in[2]),
      .over       (digital_in[3]),
      .avdd_ok    (digital_in[4]),
      .bias_en    (digital_out[0]),
      .loop_closed(digital_out[1]),
      .rst        (digital_out[2]),
      .park       (digital_out[3]),
      .az         (digital_out[4]),
      .sh         (digital_out[5]),
      .valid      (digital_out[6])
  );

endmodule
