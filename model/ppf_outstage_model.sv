// ------------------------------------------------------------------
// ppf_outstage_model.sv: output stage, differential gain
// ------------------------------------------------------------------

// The input capacitance is stamped into the network model, on the
// RCPF's output nodes.
module ppf_outstage_model #(
  parameter int PORT = 0
) (
  input  logic clk,
  input  logic load,
  input  real  in_p,
  input  real  in_n,
  output real  out
);
  import ppf_param_pkg::*;

  real gain;

  always @* out = gain * (in_p - in_n);

  always @(posedge clk)
    if (load)
      gain <= output_gain[PORT];

endmodule
