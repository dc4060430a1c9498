// ------------------------------------------------------------------
// ppf_buffer_model.sv: input buffer, gain and first-order high-pass
// ------------------------------------------------------------------

// Thevenin EMFs of one port's follower pair. The output resistance is
// stamped into the network model, which it loads.
module ppf_buffer_model #(
  parameter int PORT = 0
) (
  input  logic clk,
  input  logic load,
  input  logic reset,
  input  real  emf,
  output real  out_p,
  output real  out_n
);
  import ppf_param_pkg::*;

  real gain;
  real pole;
  real feed;
  real held_in;
  real held_out;
  real high_pass;

  // H = s / (s + wc), bilinear at the model step
  always @* begin
    high_pass = pole * held_out + feed * (emf - held_in);
    out_p     =  0.5 * gain * high_pass;
    out_n     = -0.5 * gain * high_pass;
  end

  always @(posedge clk) begin
    if (load) begin
      gain <= buffer_gain[PORT];
      pole <= (1.0 - 3.14159265358979323846 * buffer_corner[PORT] * step)
            / (1.0 + 3.14159265358979323846 * buffer_corner[PORT] * step);
      feed <= 1.0 / (1.0 + 3.14159265358979323846 * buffer_corner[PORT] * step);
    end
    if (load || reset) begin
      held_in  <= 0.0;
      held_out <= 0.0;
    end else begin
      held_in  <= emf;
      held_out <= high_pass;
    end
  end

endmodule
