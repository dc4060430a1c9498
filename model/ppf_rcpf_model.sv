// ------------------------------------------------------------------
// ppf_rcpf_model.sv: RCPF node equations, trapezoidal integration
// ------------------------------------------------------------------

// Node n = 4 * level + phase, levels 0 (ph0..ph270) to 3 (o0..o270),
// node 16 the floating substrate and node 17 + 4(s-1) + p the bank
// plate of stage s and phase p. In that stage and phase the resistor
// joins 4(s-1)+p to 4s+p, the fixed half of the capacitor joins
// 4(s-1)+(p+3)%4 to 4s+p and the bank half joins 4(s-1)+(p+3)%4 to
// the plate. The buffers' output resistances and the output stages'
// input capacitances are stamped here with the core.
module ppf_rcpf_model (
  input  logic clk,
  input  logic load,
  input  logic reset,
  input  real  ph0,
  input  real  ph90,
  input  real  ph180,
  input  real  ph270,
  output real  o0,
  output real  o90,
  output real  o180,
  output real  o270
);
  import ppf_param_pkg::*;

  localparam int N       = NODES;
  localparam int GROUND  = -1;
  localparam int OUTPUT  = 12;
  localparam int SWEEPS  = 60;

  // node matrices
  real g       [0:N-1][0:N-1];
  real c       [0:N-1][0:N-1];
  real left    [0:N-1][0:N-1];
  real right   [0:N-1][0:N-1];

  // factored form
  real factor  [0:N-1][0:N-1];
  real inverse [0:N-1][0:N-1];
  real product [0:N-1][0:N-1];
  real modal   [0:N-1][0:N-1];
  real basis   [0:N-1][0:N-1];

  // per-step coefficients, one array a phase
  real decay   [0:N-1];
  real drive0  [0:N-1];
  real drive1  [0:N-1];
  real drive2  [0:N-1];
  real drive3  [0:N-1];
  real sense0  [0:N-1];
  real sense1  [0:N-1];
  real sense2  [0:N-1];
  real sense3  [0:N-1];

  // state
  real state   [0:N-1];
  real held    [0:PHASES-1];

  // ------------------------------------------------------------------
  // Stamps
  // ------------------------------------------------------------------

  task automatic stamp_g(input int a, input int b, input real value);
    g[a][a] += value;
    if (b != GROUND) begin
      g[b][b] += value;
      g[a][b] -= value;
      g[b][a] -= value;
    end
  endtask

  task automatic stamp_c(input int a, input int b, input real value);
    c[a][a] += value;
    if (b != GROUND) begin
      c[b][b] += value;
      c[a][b] -= value;
      c[b][a] -= value;
    end
  endtask

  // ------------------------------------------------------------------
  // Start-up: stamp, factor, diagonalise
  // ------------------------------------------------------------------

  // (C/h + G/2) v[n+1] = (C/h - G/2) v[n] + (b[n+1] + b[n]) / 2 with
  // the left matrix factored as K K^T. Both matrices are symmetric, so
  // K^-1 (C/h - G/2) K^-T = Q diag(decay) Q^T with Q orthonormal, and
  // v = K^-T Q z turns each step into one multiply-add per mode and
  // input. This is the same trapezoidal step, only in another basis.
  task automatic configure();
    real sum;
    real off;
    real theta;
    real tangent;
    real cosine;
    real sine;
    real x;
    real y;
    bit  converged;
    int  input_node;
    int  output_node;
    int  plate;

    for (int i = 0; i < N; i++)
      for (int j = 0; j < N; j++) begin
        g[i][j] = 0.0;
        c[i][j] = 0.0;
      end

    // stages
    for (int s = 1; s <= STAGES; s++)
      for (int p = 0; p < PHASES; p++) begin
        input_node  = 4 * (s - 1) + (p + 3) % 4;
        output_node = 4 * s + p;
        plate       = BANK + 4 * (s - 1) + p;
        stamp_g(4 * (s - 1) + p, output_node, 1.0 / resistance[s][p]);
        stamp_c(input_node,      output_node, capacitance[s][p]);

        // Band 1: the bank in series with the on switch. Band 2: the
        // plate held to vdd, a shunt from the input phase through the
        // plate's own capacitance (in ground_cap), with the off
        // switch's leakage to the output.
        if (bank_capacitance[s][p] > 0.0) begin
          stamp_c(input_node, plate, bank_capacitance[s][p]);
          if (band == 1)
            stamp_g(plate, output_node, 1.0 / switch_resistance[s][p]);
          else begin
            stamp_g(plate, output_node, 1.0 / leak_resistance[s][p]);
            stamp_g(plate, GROUND,      1.0 / hold_resistance[s][p]);
          end
        end
      end

    // parasitics
    for (int a = 0; a < N; a++) begin
      stamp_c(a, GROUND, ground_cap[a]);
      for (int b = a + 1; b < N; b++)
        stamp_c(a, b, coupling_cap[a][b]);
    end

    // buffer outputs and output-stage inputs
    for (int p = 0; p < PHASES; p++) begin
      stamp_g(p, GROUND, 1.0 / source_resistance[p]);
      stamp_c(OUTPUT + p, GROUND, input_cap[p]);
    end

    // trapezoidal matrices
    for (int i = 0; i < N; i++)
      for (int j = 0; j < N; j++) begin
        left[i][j]  = c[i][j] / step + 0.5 * g[i][j];
        right[i][j] = c[i][j] / step - 0.5 * g[i][j];
      end

    // A node that nothing touches (the substrate of an ideal network,
    // the plate of a stage without a bank) would leave the left matrix
    // singular, so it is held at zero.
    for (int i = 0; i < N; i++)
      if (left[i][i] == 0.0)
        left[i][i] = 1.0;

    // Cholesky factor K
    for (int j = 0; j < N; j++) begin
      sum = left[j][j];
      for (int k = 0; k < j; k++)
        sum -= factor[j][k] * factor[j][k];
      if (!(sum > 0.0))
        $fatal(1, "error: left matrix is not positive definite at node %0d", j);
      factor[j][j] = $sqrt(sum);
      for (int i = j + 1; i < N; i++) begin
        sum = left[i][j];
        for (int k = 0; k < j; k++)
          sum -= factor[i][k] * factor[j][k];
        factor[i][j] = sum / factor[j][j];
      end
      for (int i = 0; i < j; i++)
        factor[i][j] = 0.0;
    end

    // K^-1, lower triangular
    for (int j = 0; j < N; j++)
      for (int i = 0; i < N; i++) begin
        if (i < j)
          inverse[i][j] = 0.0;
        else if (i == j)
          inverse[i][j] = 1.0 / factor[i][i];
        else begin
          sum = 0.0;
          for (int k = j; k < i; k++)
            sum += factor[i][k] * inverse[k][j];
          inverse[i][j] = -sum / factor[i][i];
        end
      end

    // K^-1 (C/h - G/2) K^-T
    for (int i = 0; i < N; i++)
      for (int j = 0; j < N; j++) begin
        sum = 0.0;
        for (int k = 0; k <= i; k++)
          sum += inverse[i][k] * right[k][j];
        product[i][j] = sum;
      end
    for (int i = 0; i < N; i++)
      for (int j = 0; j < N; j++) begin
        sum = 0.0;
        for (int k = 0; k <= j; k++)
          sum += product[i][k] * inverse[j][k];
        modal[i][j] = sum;
      end
    for (int i = 0; i < N; i++)
      for (int j = 0; j < i; j++) begin
        sum         = 0.5 * (modal[i][j] + modal[j][i]);
        modal[i][j] = sum;
        modal[j][i] = sum;
      end

    // cyclic Jacobi rotations
    for (int i = 0; i < N; i++)
      for (int j = 0; j < N; j++)
        basis[i][j] = (i == j) ? 1.0 : 0.0;
    converged = 0;
    for (int sweep = 0; sweep < SWEEPS && !converged; sweep++) begin
      off = 0.0;
      for (int p = 0; p < N; p++)
        for (int q = p + 1; q < N; q++)
          off += modal[p][q] * modal[p][q];
      if (off < 1e-30)
        converged = 1;
      else
        for (int p = 0; p < N; p++)
          for (int q = p + 1; q < N; q++)
            if (modal[p][q] != 0.0) begin
              theta = (modal[q][q] - modal[p][p]) / (2.0 * modal[p][q]);
              if (theta > 1e150 || theta < -1e150)
                tangent = 0.5 / theta;
              else begin
                tangent = 1.0 / ((theta < 0.0 ? -theta : theta) + $sqrt(theta * theta + 1.0));
                if (theta < 0.0)
                  tangent = -tangent;
              end
              cosine = 1.0 / $sqrt(tangent * tangent + 1.0);
              sine   = tangent * cosine;
              for (int k = 0; k < N; k++) begin
                x           = modal[k][p];
                y           = modal[k][q];
                modal[k][p] = cosine * x - sine * y;
                modal[k][q] = sine * x + cosine * y;
              end
              for (int k = 0; k < N; k++) begin
                x           = modal[p][k];
                y           = modal[q][k];
                modal[p][k] = cosine * x - sine * y;
                modal[q][k] = sine * x + cosine * y;
              end
              for (int k = 0; k < N; k++) begin
                x           = basis[k][p];
                y           = basis[k][q];
                basis[k][p] = cosine * x - sine * y;
                basis[k][q] = sine * x + cosine * y;
              end
            end
    end
    if (!converged)
      $fatal(1, "error: modes of the network did not converge in %0d sweeps", SWEEPS);

    // The trapezoidal rule is A-stable, so every mode must lie in [-1, 1]
    for (int k = 0; k < N; k++) begin
      decay[k] = modal[k][k];
      if (decay[k] > 1.0 + 1e-9 || decay[k] < -1.0 - 1e-9)
        $fatal(1, "error: mode %0d of the network grows (%g a step)", k, decay[k]);
    end

    // Q^T K^-1 on the Norton currents e/rout, halved for the average
    for (int k = 0; k < N; k++) begin
      drive0[k] = 0.0;
      drive1[k] = 0.0;
      drive2[k] = 0.0;
      drive3[k] = 0.0;
      sense0[k] = 0.0;
      sense1[k] = 0.0;
      sense2[k] = 0.0;
      sense3[k] = 0.0;
      for (int i = 0; i < N; i++) begin
        drive0[k] += 0.5 * basis[i][k] * inverse[i][0] / source_resistance[0];
        drive1[k] += 0.5 * basis[i][k] * inverse[i][1] / source_resistance[1];
        drive2[k] += 0.5 * basis[i][k] * inverse[i][2] / source_resistance[2];
        drive3[k] += 0.5 * basis[i][k] * inverse[i][3] / source_resistance[3];
        sense0[k] += inverse[i][OUTPUT]     * basis[i][k];
        sense1[k] += inverse[i][OUTPUT + 1] * basis[i][k];
        sense2[k] += inverse[i][OUTPUT + 2] * basis[i][k];
        sense3[k] += inverse[i][OUTPUT + 3] * basis[i][k];
      end
    end
  endtask

  // ------------------------------------------------------------------
  // Step
  // ------------------------------------------------------------------

  task automatic clear();
    for (int k = 0; k < N; k++)
      state[k] = 0.0;
    for (int p = 0; p < PHASES; p++)
      held[p] = 0.0;
    o0   <= 0.0;
    o90  <= 0.0;
    o180 <= 0.0;
    o270 <= 0.0;
  endtask

  task automatic advance();
    real sum0, sum1, sum2, sum3;
    real in0, in1, in2, in3;
    real mode;

    in0 = ph0   + held[0];
    in1 = ph90  + held[1];
    in2 = ph180 + held[2];
    in3 = ph270 + held[3];
    sum0 = 0.0;
    sum1 = 0.0;
    sum2 = 0.0;
    sum3 = 0.0;
    for (int k = 0; k < N; k++) begin
      mode     = decay[k] * state[k] + drive0[k] * in0 + drive1[k] * in1 + drive2[k] * in2 + drive3[k] * in3;
      state[k] = mode;
      sum0    += sense0[k] * mode;
      sum1    += sense1[k] * mode;
      sum2    += sense2[k] * mode;
      sum3    += sense3[k] * mode;
    end
    held[0] = ph0;
    held[1] = ph90;
    held[2] = ph180;
    held[3] = ph270;
    o0   <= sum0;
    o90  <= sum1;
    o180 <= sum2;
    o270 <= sum3;
  endtask

  always @(posedge clk) begin
    if (load)
      configure();
    if (load || reset)
      clear();
    else
      advance();
  end

endmodule
