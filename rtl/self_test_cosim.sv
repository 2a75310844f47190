`timescale 1fs / 1fs

// self_test with one input and one output vector for d_cosim in ngspice

// d_cosim maps each vector onto its node list most significant bit first, so the node lists read
// in the order of the concatenations below.
module self_test_cosim (
  input  logic [3:0]  in_i,
  output logic [11:0] out_o
);

  logic       inj;
  logic       inj_en;
  logic       pass;
  logic       done;
  logic [7:0] errors;

  self_test u_self_test (
    .clk_i    (in_i[3]),
    .rst_ni   (in_i[2]),
    .start_i  (in_i[1]),
    .dout_i   (in_i[0]),
    .inj_o    (inj),
    .inj_en_o (inj_en),
    .pass_o   (pass),
    .done_o   (done),
    .errors_o (errors)
  );

  assign out_o = {inj, inj_en, pass, done, errors};

endmodule
