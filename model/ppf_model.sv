// ------------------------------------------------------------------
// ppf_model.sv: wakiq-polyphase real-number model, top level
// ------------------------------------------------------------------

module ppf_model (
  input  logic clk,
  input  logic load,
  input  logic reset,
  input  real  in_i,
  input  real  in_q,
  output real  out_i,
  output real  out_q
);

  real ph0, ph90, ph180, ph270;
  real o0, o90, o180, o270;

  // input buffers, phases ph0 ph90 ph180 ph270
  ppf_buffer_model #(.PORT(0)) buffer_i (
    .clk, .load, .reset, .emf(in_i), .out_p(ph0),  .out_n(ph180)
  );
  ppf_buffer_model #(.PORT(1)) buffer_q (
    .clk, .load, .reset, .emf(in_q), .out_p(ph90), .out_n(ph270)
  );

  // polyphase filter with its source and load
  ppf_rcpf_model rcpf (
    .clk, .load, .reset,
    .ph0, .ph90, .ph180, .ph270,
    .o0,  .o90,  .o180,  .o270
  );

  // output stages
  ppf_outstage_model #(.PORT(0)) outstage_i (
    .clk, .load, .in_p(o0),  .in_n(o180), .out(out_i)
  );
  ppf_outstage_model #(.PORT(1)) outstage_q (
    .clk, .load, .in_p(o90), .in_n(o270), .out(out_q)
  );

endmodule
