// ------------------------------------------------------------------
// tb_ppf_model.sv: phasors of the model at its tone, port by port
// ------------------------------------------------------------------

module tb_ppf_model;
  import ppf_param_pkg::*;

  localparam real PI = 3.14159265358979323846;

  logic  clk   = 0;
  logic  load  = 0;
  logic  reset = 0;
  real   in_i  = 0.0;
  real   in_q  = 0.0;
  real   out_i;
  real   out_q;

  string params_path;
  string results_path;
  string message;
  int    results;
  real   cosine [];
  real   sine   [];
  real   phasor_re [0:1][0:1];
  real   phasor_im [0:1][0:1];
  real   sum_re    [0:1];
  real   sum_im    [0:1];

  ppf_model dut (.clk, .load, .reset, .in_i, .in_q, .out_i, .out_q);

  task automatic tick();
    #1 clk = 1;
    #1 clk = 0;
  endtask

  initial begin
    int  samples;
    int  settled;
    int  phase;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "error: no parameter file given (+params=FILE)");
    if (!$value$plusargs("results=%s", results_path))
      results_path = "results.txt";
    message = ppf_param_pkg::load(params_path);
    if (message != "")
      $fatal(1, "error: %s", message);

    cosine = new[period_samples];
    sine   = new[period_samples];
    for (int k = 0; k < period_samples; k++) begin
      cosine[k] = $cos(2.0 * PI * k / period_samples);
      sine[k]   = $sin(2.0 * PI * k / period_samples);
    end
    settled = settle_periods * period_samples;
    samples = (settle_periods + window_periods) * period_samples;

    load = 1;
    tick();
    load = 0;

    // Port 1, then port 2, each from a reset of every state. The drive
    // is zero at the reset sample and cos(w t) from the next, so the
    // trapezoidal step sees a source that is consistent with the zero
    // state and the high-pass starts with its small cosine transient.
    for (int port = 0; port < 2; port++) begin
      reset = 1;
      in_i  = 0.0;
      in_q  = 0.0;
      tick();
      reset = 0;
      for (int k = 0; k < 2; k++) begin
        sum_re[k] = 0.0;
        sum_im[k] = 0.0;
      end

      for (int n = 1; n <= samples; n++) begin
        phase = n % period_samples;
        if (port == 0)
          in_i = cosine[phase];
        else
          in_q = cosine[phase];
        tick();
        if (n > settled) begin
          sum_re[0] += out_i * cosine[phase];
          sum_im[0] -= out_i * sine[phase];
          sum_re[1] += out_q * cosine[phase];
          sum_im[1] -= out_q * sine[phase];
        end
      end

      for (int k = 0; k < 2; k++) begin
        phasor_re[k][port] = 2.0 * sum_re[k] / (samples - settled);
        phasor_im[k][port] = 2.0 * sum_im[k] / (samples - settled);
        if (phasor_re[k][port] != phasor_re[k][port] || phasor_im[k][port] != phasor_im[k][port])
          $fatal(1, "error: output %0d with port %0d driven is not a number", k + 1, port + 1);
      end
    end

    // results
    results = $fopen(results_path, "w");
    if (results == 0)
      $fatal(1, "error: %s: cannot write the results", results_path);
    $fwrite(results, "t11 %.12e %.12e\n", phasor_re[0][0], phasor_im[0][0]);
    $fwrite(results, "t21 %.12e %.12e\n", phasor_re[1][0], phasor_im[1][0]);
    $fwrite(results, "t12 %.12e %.12e\n", phasor_re[0][1], phasor_im[0][1]);
    $fwrite(results, "t22 %.12e %.12e\n", phasor_re[1][1], phasor_im[1][1]);
    $fclose(results);
    $finish;
  end

endmodule
