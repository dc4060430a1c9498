// ------------------------------------------------------------------
// ppf_param_pkg.sv: model parameters read from a file
// ------------------------------------------------------------------

package ppf_param_pkg;

  localparam int  STAGES    = 3;
  localparam int  PHASES    = 4;
  localparam int  NODES     = 29;
  localparam int  BANK      = 17;
  localparam int  PORTS     = 2;
  localparam real STEP_MAX  = 0.5e-9;
  localparam int  STEPS_MAX = 10_000_000;

  // ------------------------------------------------------------------
  // Values
  // ------------------------------------------------------------------

  int  band;
  real step;
  real frequency;
  int  settle_periods;
  int  window_periods;
  int  period_samples;

  real resistance        [1:STAGES][0:PHASES-1];
  real capacitance       [1:STAGES][0:PHASES-1];
  real bank_capacitance  [1:STAGES][0:PHASES-1];
  real switch_resistance [1:STAGES][0:PHASES-1];
  real leak_resistance   [1:STAGES][0:PHASES-1];
  real hold_resistance   [1:STAGES][0:PHASES-1];
  real ground_cap        [0:NODES-1];
  real coupling_cap      [0:NODES-1][0:NODES-1];
  real source_resistance [0:PHASES-1];
  real buffer_gain       [0:PORTS-1];
  real buffer_corner     [0:PORTS-1];
  real input_cap         [0:PHASES-1];
  real output_gain       [0:PORTS-1];

  // entries read
  bit seen_band;
  bit seen_step;
  bit seen_frequency;
  bit seen_settle;
  bit seen_window;
  bit seen_r     [1:STAGES][0:PHASES-1];
  bit seen_c     [1:STAGES][0:PHASES-1];
  bit seen_cb    [1:STAGES][0:PHASES-1];
  bit seen_ron   [1:STAGES][0:PHASES-1];
  bit seen_roff  [1:STAGES][0:PHASES-1];
  bit seen_rhold [1:STAGES][0:PHASES-1];
  bit seen_cg    [0:NODES-1];
  bit seen_cc    [0:NODES-1][0:NODES-1];
  bit seen_rout  [0:PHASES-1];
  bit seen_gbuf  [0:PORTS-1];
  bit seen_fhp   [0:PORTS-1];
  bit seen_cin   [0:PHASES-1];
  bit seen_gout  [0:PORTS-1];

  // ------------------------------------------------------------------
  // Field syntax
  // ------------------------------------------------------------------

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Icarus Verilog reads "\r" as r, so the codes are given
  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_index(string text);
    bit digits;
    digits = text.len() > 0 && text.len() <= 3;
    for (int k = 0; k < text.len(); k++)
      digits &= is_digit(text[k]);
    return digits;
  endfunction

  // Decimal only, as %.12e writes it. The simulators' own readers differ
  // on what else they take (inf, nan, hex, trailing text), so nothing
  // reaches them unchecked.
  function automatic bit is_number(string text);
    int  k;
    int  digits;
    k = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-"))
      k++;
    digits = 0;
    while (k < text.len() && is_digit(text[k])) begin
      k++;
      digits++;
    end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && is_digit(text[k])) begin
        k++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      if (k < text.len() && (text[k] == "+" || text[k] == "-"))
        k++;
      digits = 0;
      while (k < text.len() && is_digit(text[k])) begin
        k++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return k == text.len();
  endfunction

  // ------------------------------------------------------------------
  // One entry
  // ------------------------------------------------------------------

  function automatic string twice(string name, int first, int second);
    return $sformatf("%s %0d %0d given twice", name, first, second);
  endfunction

  // Stores one entry; returns an empty string or what is wrong with it
  function automatic string enter(string name, int first, int second, real value);
    int whole;

    if (name == "band" || name == "step" || name == "freq" || name == "settle" || name == "window") begin
      if (first != 0 || second != 0)
        return $sformatf("%s takes indices 0 0", name);
      if (name == "band") begin
        if (seen_band)
          return twice(name, first, second);
        if (value != 1.0 && value != 2.0)
          return "band must be 1 or 2";
        band      = $rtoi(value);
        seen_band = 1;
      end else if (name == "step") begin
        if (seen_step)
          return twice(name, first, second);
        if (!(value > 0.0 && value <= STEP_MAX * (1.0 + 1e-9)))
          return $sformatf("step %g s is outside 0 to %g s", value, STEP_MAX);
        step      = value;
        seen_step = 1;
      end else if (name == "freq") begin
        if (seen_frequency)
          return twice(name, first, second);
        if (!(value > 0.0))
          return "freq must be positive";
        frequency      = value;
        seen_frequency = 1;
      end else begin
        whole = $rtoi(value + 0.5);
        if (!(value >= 0.0 && value < 1e6) || $itor(whole) != value)
          return $sformatf("%s must be a whole number of periods", name);
        if (name == "settle") begin
          if (seen_settle)
            return twice(name, first, second);
          settle_periods = whole;
          seen_settle    = 1;
        end else begin
          if (seen_window)
            return twice(name, first, second);
          if (whole < 1)
            return "window must be at least one period";
          window_periods = whole;
          seen_window    = 1;
        end
      end

    end else if (name == "r" || name == "c") begin
      if (first < 1 || first > STAGES || second >= PHASES)
        return $sformatf("%s takes a stage 1 to 3 and a phase 0 to 3", name);
      if (name == "r") begin
        if (seen_r[first][second])
          return twice(name, first, second);
        if (!(value > 0.0))
          return "r must be positive";
        resistance[first][second] = value;
        seen_r[first][second]     = 1;
      end else begin
        if (seen_c[first][second])
          return twice(name, first, second);
        if (!(value >= 0.0))
          return "c must not be negative";
        capacitance[first][second] = value;
        seen_c[first][second]      = 1;
      end

    // banks: zero where a stage has none
    end else if (name == "cb" || name == "ron" || name == "roff" || name == "rhold") begin
      if (first < 1 || first > STAGES || second >= PHASES)
        return $sformatf("%s takes a stage 1 to 3 and a phase 0 to 3", name);
      if (!(value >= 0.0))
        return $sformatf("%s must not be negative", name);
      if (name == "cb") begin
        if (seen_cb[first][second])
          return twice(name, first, second);
        bank_capacitance[first][second] = value;
        seen_cb[first][second]          = 1;
      end else if (name == "ron") begin
        if (seen_ron[first][second])
          return twice(name, first, second);
        switch_resistance[first][second] = value;
        seen_ron[first][second]          = 1;
      end else if (name == "roff") begin
        if (seen_roff[first][second])
          return twice(name, first, second);
        leak_resistance[first][second] = value;
        seen_roff[first][second]       = 1;
      end else begin
        if (seen_rhold[first][second])
          return twice(name, first, second);
        hold_resistance[first][second] = value;
        seen_rhold[first][second]      = 1;
      end

    end else if (name == "cg") begin
      if (first >= NODES || second != 0)
        return "cg takes a node 0 to 28 and 0";
      if (seen_cg[first])
        return twice(name, first, second);
      if (!(value >= 0.0))
        return "cg must not be negative";
      ground_cap[first] = value;
      seen_cg[first]    = 1;

    end else if (name == "cc") begin
      if (first >= second || second >= NODES)
        return "cc takes nodes a < b from 0 to 28";
      if (seen_cc[first][second])
        return twice(name, first, second);
      if (!(value >= 0.0))
        return "cc must not be negative";
      coupling_cap[first][second] = value;
      seen_cc[first][second]      = 1;

    end else if (name == "rout" || name == "cin") begin
      if (first >= PHASES || second != 0)
        return $sformatf("%s takes a phase 0 to 3 and 0", name);
      if (name == "rout") begin
        if (seen_rout[first])
          return twice(name, first, second);
        if (!(value > 0.0))
          return "rout must be positive";
        source_resistance[first] = value;
        seen_rout[first]         = 1;
      end else begin
        if (seen_cin[first])
          return twice(name, first, second);
        if (!(value >= 0.0))
          return "cin must not be negative";
        input_cap[first] = value;
        seen_cin[first]  = 1;
      end

    end else if (name == "gbuf" || name == "fhp" || name == "gout") begin
      if (first >= PORTS || second != 0)
        return $sformatf("%s takes a port 0 or 1 and 0", name);
      if (name == "gbuf") begin
        if (seen_gbuf[first])
          return twice(name, first, second);
        buffer_gain[first] = value;
        seen_gbuf[first]   = 1;
      end else if (name == "gout") begin
        if (seen_gout[first])
          return twice(name, first, second);
        output_gain[first] = value;
        seen_gout[first]   = 1;
      end else begin
        if (seen_fhp[first])
          return twice(name, first, second);
        if (!(value >= 0.0))
          return "fhp must not be negative";
        buffer_corner[first] = value;
        seen_fhp[first]      = 1;
      end

    end else
      return $sformatf("unknown name '%s'", name);
    return "";
  endfunction

  // ------------------------------------------------------------------
  // Reader
  // ------------------------------------------------------------------

  // Icarus Verilog crashes on string arrays inside functions and cannot
  // take a string in a case statement, so fields are single strings and
  // names are compared one by one.
  function automatic string load(string path);
    int    file;
    int    line_number;
    int    count;
    int    start;
    real   value;
    string line;
    string name;
    string first_text;
    string second_text;
    string value_text;
    string message;

    seen_band      = 0;
    seen_step      = 0;
    seen_frequency = 0;
    seen_settle    = 0;
    seen_window    = 0;
    for (int s = 1; s <= STAGES; s++)
      for (int p = 0; p < PHASES; p++) begin
        seen_r[s][p]            = 0;
        seen_c[s][p]            = 0;
        seen_cb[s][p]           = 0;
        seen_ron[s][p]          = 0;
        seen_roff[s][p]         = 0;
        seen_rhold[s][p]        = 0;
        switch_resistance[s][p] = 0.0;
        leak_resistance[s][p]   = 0.0;
        hold_resistance[s][p]   = 0.0;
      end
    for (int a = 0; a < NODES; a++) begin
      seen_cg[a]    = 0;
      ground_cap[a] = 0.0;
      for (int b = 0; b < NODES; b++) begin
        seen_cc[a][b]      = 0;
        coupling_cap[a][b] = 0.0;
      end
    end
    for (int p = 0; p < PHASES; p++) begin
      seen_rout[p] = 0;
      seen_cin[p]  = 0;
    end
    for (int k = 0; k < PORTS; k++) begin
      seen_gbuf[k] = 0;
      seen_fhp[k]  = 0;
      seen_gout[k] = 0;
    end

    file = $fopen(path, "r");
    if (file == 0)
      return $sformatf("%s: parameter file not found", path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;

      // fields split on spaces
      count = 0;
      start = -1;
      for (int k = 0; k <= line.len(); k++) begin
        if (k == line.len() || is_space(line[k])) begin
          if (start >= 0) begin
            if (count == 0) name        = line.substr(start, k - 1);
            if (count == 1) first_text  = line.substr(start, k - 1);
            if (count == 2) second_text = line.substr(start, k - 1);
            if (count == 3) value_text  = line.substr(start, k - 1);
            count++;
            start = -1;
          end
        end else if (start < 0)
          start = k;
      end

      if (count != 4)
        message = $sformatf("%0d fields where NAME I J VALUE are expected", count);
      else if (!is_index(first_text) || !is_index(second_text) || !is_number(value_text))
        message = $sformatf("garbled entry '%s %s %s %s'", name, first_text, second_text, value_text);
      else begin
        void'($sscanf(value_text, "%f", value));
        message = enter(name, first_text.atoi(), second_text.atoi(), value);
      end
      if (message != "") begin
        $fclose(file);
        return $sformatf("%s: line %0d: %s", path, line_number, message);
      end
    end
    $fclose(file);

    // Every entry present. Icarus Verilog crashes on a return from
    // inside a for loop, so one miss is kept and reported after.
    message = "";
    if (!seen_band)      message = "band 0 0";
    if (!seen_step)      message = "step 0 0";
    if (!seen_frequency) message = "freq 0 0";
    if (!seen_settle)    message = "settle 0 0";
    if (!seen_window)    message = "window 0 0";
    for (int s = STAGES; s >= 1; s--)
      for (int p = PHASES - 1; p >= 0; p--) begin
        if (band == 2 && !seen_rhold[s][p]) message = $sformatf("rhold %0d %0d", s, p);
        if (band == 2 && !seen_roff[s][p])  message = $sformatf("roff %0d %0d", s, p);
        if (band == 1 && !seen_ron[s][p])   message = $sformatf("ron %0d %0d", s, p);
        if (!seen_cb[s][p])                 message = $sformatf("cb %0d %0d", s, p);
        if (!seen_c[s][p])                  message = $sformatf("c %0d %0d", s, p);
        if (!seen_r[s][p])                  message = $sformatf("r %0d %0d", s, p);
      end
    for (int p = PHASES - 1; p >= 0; p--) begin
      if (!seen_cin[p])  message = $sformatf("cin %0d 0", p);
      if (!seen_rout[p]) message = $sformatf("rout %0d 0", p);
    end
    for (int k = PORTS - 1; k >= 0; k--) begin
      if (!seen_gout[k]) message = $sformatf("gout %0d 0", k);
      if (!seen_fhp[k])  message = $sformatf("fhp %0d 0", k);
      if (!seen_gbuf[k]) message = $sformatf("gbuf %0d 0", k);
    end
    if (message != "")
      return $sformatf("%s: no entry %s", path, message);

    // Only the band's own switch entries, and each bank with its
    // devices. Icarus Verilog crashes on a return from inside a for
    // loop, so the last fault is kept as above.
    for (int s = STAGES; s >= 1; s--)
      for (int p = PHASES - 1; p >= 0; p--) begin
        if (band == 1 && (seen_roff[s][p] || seen_rhold[s][p]))
          message = $sformatf("roff and rhold are no entries of band 1 (stage %0d phase %0d)", s, p);
        if (band == 2 && seen_ron[s][p])
          message = $sformatf("ron is no entry of band 2 (stage %0d phase %0d)", s, p);
        if (bank_capacitance[s][p] > 0.0 && band == 1 && !(switch_resistance[s][p] > 0.0))
          message = $sformatf("stage %0d phase %0d has a bank but ron is not positive", s, p);
        if (bank_capacitance[s][p] > 0.0 && band == 2
            && !(leak_resistance[s][p] > 0.0 && hold_resistance[s][p] > 0.0))
          message = $sformatf("stage %0d phase %0d has a bank but roff or rhold is not positive", s, p);
      end
    if (message != "")
      return $sformatf("%s: %s", path, message);

    // The correlation needs whole periods of whole steps
    value = 1.0 / (frequency * step);
    if (!(value >= 8.0 && value <= 1e6))
      return $sformatf("%s: %g steps a period, 8 to 1e6 are needed", path, value);
    period_samples = $rtoi(value + 0.5);
    value          = period_samples * frequency * step - 1.0;
    if (value > 1e-9 || value < -1e-9)
      return $sformatf("%s: step %g s does not divide the period of %g Hz into whole steps",
                       path, step, frequency);
    if ($itor(settle_periods + window_periods) * period_samples > STEPS_MAX)
      return $sformatf("%s: settle and window take more than %0d steps", path, STEPS_MAX);
    return "";
  endfunction

endpackage
