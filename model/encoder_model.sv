// Real-number model of the chopped Gm-C level-crossing encoder, run in Icarus from a parameter file.
// Between events the integrator is linear with a known input, so we solve each interval in closed
// form and find the next comparator crossing with a forward scan and a bracket narrowed to 1 ps.
// A rising comparator edge is a token. It toggles s, which reaches the integrator tloop later, read
// from a table by slope, direction of the input and the new chopper state, and the routing state sd
// loads the new s as the event ends.

module encoder_model;

  localparam real PI = 3.14159265358979323846;
  localparam real SCAN_STEP = 0.5e-9;
  localparam real RESOLUTION = 1e-12;
  localparam integer STDERR = 32'h8000_0002;
  localparam int MAX_TONES = 4;
  localparam int MAX_EXPONENTIALS = 1 + 2 * MAX_TONES;
  localparam int MAX_TERMS = 256;
  localparam int MAX_DELAYS = 64;
  localparam int MAX_PENDING = 64;
  localparam int MAX_EVENTS_AT_ONE_TIME = 1000;

  // parameters from the file
  real f0, vc, vco, hyst, hyst_o, a0, k3, vos, rzc, token_delay, dc, release_time, stop_time;
  real noise_vrms = 0.0;
  integer seed = 1;
  real tone_amplitude[MAX_TONES], tone_frequency[MAX_TONES], tone_phase[MAX_TONES];
  int tone_count = 0;
  // delay rows of a rising input (INC tokens) from index 0, of a falling one from MAX_DELAYS
  real delay_slope[2 * MAX_DELAYS], delay_straight[2 * MAX_DELAYS], delay_reversed[2 * MAX_DELAYS];
  int rising_rows = 0, falling_rows = 0;

  // parameter file reading
  string line_words[$];
  string seen_keys[$];
  string required_keys[13] = '{"f0", "vc", "vco", "hyst", "hyst_o", "a0", "k3", "vos", "rzc", "token_delay",
                               "dc", "release", "stop"};

  // derived constants
  real omega0, leak;

  // forcing P(t) = v + k3 v^3 = forcing_constant + sum of term_cos cos(w t) + term_sin sin(w t)
  real forcing_constant;
  real term_omega[MAX_TERMS], term_cos[MAX_TERMS], term_sin[MAX_TERMS];
  real term_q_real[MAX_TERMS], term_q_imag[MAX_TERMS];
  real forcing_bound, forcing_rate_bound, forcing_curvature_bound;
  int term_count = 0;

  // current interval
  real interval_start, interval_u, interval_noise, interval_constant, interval_particular;
  real integrator_sign, drive_bound;

  // last evaluated point
  real sample_time, sample_u, sample_slope, sample_y, sample_forcing, sample_particular;
  real elapsed, decay, growth, phase, phase_cos, phase_sin;
  reg [15:0] term;

  // crossing search
  real bracket_low, bracket_high, y_low, y_high, crossing_time;
  real gap_up, gap_down, gap, slope_bound, curvature_bound, rate, rate_change;

  // comparators and logic
  bit c1, c2, o1, o2;
  bit s, sd;
  real event_time;

  // reversals on their way to the integrator, in time order
  real pending_time[MAX_PENDING];
  bit pending_value[MAX_PENDING];
  int pending_count = 0;

  // results
  integer token_file;
  int token_count = 0, inc_count = 0, dec_count = 0;
  real largest_u = 0.0;

  // Parameter file

  task automatic fail(input string message);
    $fdisplay(STDERR, "encoder_model: %s", message);
    $fatal(1, "%s", message);
  endtask

  // character codes, because Icarus reads "\r" in a string literal as a plain r
  function bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  task automatic split_words(input string line);
    int start;
    line_words.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == "#" || is_space(line[i])) begin
        if (start >= 0) line_words.push_back(line.substr(start, i - 1));
        start = -1;
        if (i < line.len() && line[i] == "#") break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  task automatic parse_number(input string word, input string key, input int line_number, output real value);
    string rest;
    if ($sscanf(word, "%g%s", value, rest) != 1)
      fail($sformatf("line %0d: %s: '%s' is not a number", line_number, key, word));
  endtask

  function automatic bit seen(input string key);
    foreach (seen_keys[i])
      if (seen_keys[i] == key) return 1;
    return 0;
  endfunction

  task automatic require(input string key);
    if (!seen(key)) fail($sformatf("missing key '%s'", key));
  endtask

  task automatic read_parameters(input string file_name);
    integer file;
    string line, key;
    int line_number, row;
    real values[3];

    file = $fopen(file_name, "r");
    if (file == 0) fail($sformatf("cannot open parameter file '%s'", file_name));
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      split_words(line);
      if (line_words.size() == 0) continue;
      key = line_words[0];

      if (key == "tone") begin
        if (line_words.size() != 4) fail($sformatf("line %0d: tone takes AMP FREQ PHASE", line_number));
        if (tone_count == MAX_TONES) fail($sformatf("line %0d: more than %0d tones", line_number, MAX_TONES));
        parse_number(line_words[1], key, line_number, values[0]);
        parse_number(line_words[2], key, line_number, values[1]);
        parse_number(line_words[3], key, line_number, values[2]);
        if (values[1] < 0.0) fail($sformatf("line %0d: negative tone frequency", line_number));
        tone_amplitude[tone_count] = values[0];
        tone_frequency[tone_count] = values[1];
        tone_phase[tone_count] = values[2];
        tone_count++;
      end else if (key == "delay") begin
        if (line_words.size() != 3 && line_words.size() != 4)
          fail($sformatf("line %0d: delay takes SLOPE SECONDS [REVERSED_SECONDS]", line_number));
        parse_number(line_words[1], key, line_number, values[0]);
        parse_number(line_words[2], key, line_number, values[1]);
        values[2] = values[1];
        if (line_words.size() == 4) parse_number(line_words[3], key, line_number, values[2]);
        if (values[0] == 0.0) fail($sformatf("line %0d: delay slope must not be zero", line_number));
        if (values[1] < 0.0 || values[2] < 0.0) fail($sformatf("line %0d: negative delay", line_number));
        if ((values[0] > 0.0 ? rising_rows : falling_rows) == MAX_DELAYS)
          fail($sformatf("line %0d: more than %0d delay points of one sign", line_number, MAX_DELAYS));
        row = values[0] > 0.0 ? rising_rows++ : MAX_DELAYS + falling_rows++;
        delay_slope[row] = $abs(values[0]);
        delay_straight[row] = values[1];
        delay_reversed[row] = values[2];
      end else begin
        if (line_words.size() != 2) fail($sformatf("line %0d: %s takes one value", line_number, key));
        parse_number(line_words[1], key, line_number, values[0]);
        if (key == "f0") f0 = values[0];
        else if (key == "vc") vc = values[0];
        else if (key == "vco") vco = values[0];
        else if (key == "hyst") hyst = values[0];
        else if (key == "hyst_o") hyst_o = values[0];
        else if (key == "a0") a0 = values[0];
        else if (key == "k3") k3 = values[0];
        else if (key == "vos") vos = values[0];
        else if (key == "rzc") rzc = values[0];
        else if (key == "token_delay") token_delay = values[0];
        else if (key == "dc") dc = values[0];
        else if (key == "release") release_time = values[0];
        else if (key == "stop") stop_time = values[0];
        else if (key == "noise_vrms") noise_vrms = values[0];
        else if (key == "seed") begin
          seed = $rtoi(values[0]);
          if (values[0] != seed) fail($sformatf("line %0d: seed must be an integer", line_number));
        end else fail($sformatf("line %0d: unknown key '%s'", line_number, key));
        if (seen(key)) fail($sformatf("line %0d: %s given twice", line_number, key));
        seen_keys.push_back(key);
      end
    end
    $fclose(file);

    foreach (required_keys[i]) require(required_keys[i]);
    if (rising_rows + falling_rows == 0) fail("missing key 'delay'");

    if (f0 <= 0.0) fail("f0 must be positive");
    if (vc <= 0.0) fail("vc must be positive");
    if (vco <= vc) fail("vco must be above vc");
    if (hyst < 0.0 || hyst >= 2.0 * vc) fail("hyst must lie in [0, 2 vc)");
    if (hyst_o < 0.0 || hyst_o >= 2.0 * vco) fail("hyst_o must lie in [0, 2 vco)");
    if (a0 <= 0.0) fail("a0 must be positive");
    if (rzc < 0.0) fail("rzc must not be negative");
    if (token_delay < 0.0) fail("token_delay must not be negative");
    if (release_time < 0.0 || stop_time <= release_time) fail("need 0 <= release < stop");
    if (noise_vrms < 0.0) fail("noise_vrms must not be negative");
  endtask

  // Loop delay table

  task automatic sort_delays(input int first, input int count);
    real slope, straight, reversed;
    int j;
    for (int i = first + 1; i < first + count; i++) begin
      slope = delay_slope[i];
      straight = delay_straight[i];
      reversed = delay_reversed[i];
      j = i - 1;
      while (j >= first && delay_slope[j] > slope) begin
        delay_slope[j + 1] = delay_slope[j];
        delay_straight[j + 1] = delay_straight[j];
        delay_reversed[j + 1] = delay_reversed[j];
        j--;
      end
      delay_slope[j + 1] = slope;
      delay_straight[j + 1] = straight;
      delay_reversed[j + 1] = reversed;
    end
    for (int i = first + 1; i < first + count; i++)
      if (delay_slope[i] == delay_slope[i - 1]) fail("two delay points at the same slope");
  endtask

  function automatic real row_delay(input int row, input bit straight);
    return straight ? delay_straight[row] : delay_reversed[row];
  endfunction

  // Linear in log(slope), clamped at both ends. The rows follow the direction of the input (the
  // sign of the token) and the chopper state that the reversal turns to, because the calibration
  // found the loop a few tens of picoseconds longer or shorter in each case. A table with rows of
  // one sign only serves both directions.
  function automatic real loop_delay(input real slope, input bit falling, input bit straight);
    int first, last;
    real fraction;
    if ((falling && falling_rows > 0) || rising_rows == 0) begin
      first = MAX_DELAYS;
      last = MAX_DELAYS + falling_rows - 1;
    end else begin
      first = 0;
      last = rising_rows - 1;
    end
    if (slope <= delay_slope[first]) return row_delay(first, straight);
    for (int i = first; i < last; i++)
      if (slope < delay_slope[i + 1]) begin
        fraction = $ln(slope / delay_slope[i]) / $ln(delay_slope[i + 1] / delay_slope[i]);
        return row_delay(i, straight) + fraction * (row_delay(i + 1, straight) - row_delay(i, straight));
      end
    return row_delay(last, straight);
  endfunction

  // Forcing terms

  task automatic add_term(input real omega, input real cos_part, input real sin_part);
    real tolerance;
    tolerance = 1e-9 * (omega + 1.0);
    if (omega <= tolerance) begin
      forcing_constant += cos_part;
      return;
    end
    for (int m = 0; m < term_count; m++)
      if (term_omega[m] > omega - tolerance && term_omega[m] < omega + tolerance) begin
        term_cos[m] += cos_part;
        term_sin[m] += sin_part;
        return;
      end
    if (term_count == MAX_TERMS) fail("too many forcing terms");
    term_omega[term_count] = omega;
    term_cos[term_count] = cos_part;
    term_sin[term_count] = sin_part;
    term_count++;
  endtask

  // v(t) is expanded into complex exponentials; v^3 is then the sum over every product of three of them,
  // and a term at -w is the conjugate of the one at +w, so only w >= 0 is kept (doubled for w > 0).
  task automatic build_forcing;
    real exp_omega[MAX_EXPONENTIALS], exp_real[MAX_EXPONENTIALS], exp_imag[MAX_EXPONENTIALS];
    int exp_count;
    real omega, product_real, product_imag, next_real, tolerance, denominator;

    forcing_constant = 0.0;
    term_count = 0;

    // linear part
    add_term(0.0, dc, 0.0);
    for (int i = 0; i < tone_count; i++)
      add_term(2.0 * PI * tone_frequency[i], tone_amplitude[i] * $sin(tone_phase[i]),
               tone_amplitude[i] * $cos(tone_phase[i]));

    // amp sin(w t + phase) = c e^{jwt} + conj(c) e^{-jwt}, c = (amp/2)(sin phase - j cos phase)
    exp_omega[0] = 0.0;
    exp_real[0] = dc;
    exp_imag[0] = 0.0;
    exp_count = 1;
    for (int i = 0; i < tone_count; i++) begin
      exp_omega[exp_count] = 2.0 * PI * tone_frequency[i];
      exp_real[exp_count] = 0.5 * tone_amplitude[i] * $sin(tone_phase[i]);
      exp_imag[exp_count] = -0.5 * tone_amplitude[i] * $cos(tone_phase[i]);
      exp_omega[exp_count + 1] = -exp_omega[exp_count];
      exp_real[exp_count + 1] = exp_real[exp_count];
      exp_imag[exp_count + 1] = -exp_imag[exp_count];
      exp_count += 2;
    end

    // cubic part
    if (k3 != 0.0)
      for (int i = 0; i < exp_count; i++)
        for (int j = 0; j < exp_count; j++)
          for (int k = 0; k < exp_count; k++) begin
            omega = exp_omega[i] + exp_omega[j] + exp_omega[k];
            tolerance = 1e-9 * ($abs(exp_omega[i]) + $abs(exp_omega[j]) + $abs(exp_omega[k]) + 1.0);
            if (omega < -tolerance) continue;
            product_real = exp_real[i] * exp_real[j] - exp_imag[i] * exp_imag[j];
            product_imag = exp_real[i] * exp_imag[j] + exp_imag[i] * exp_real[j];
            next_real = product_real * exp_real[k] - product_imag * exp_imag[k];
            product_imag = product_real * exp_imag[k] + product_imag * exp_real[k];
            product_real = next_real;
            if (omega <= tolerance) add_term(0.0, k3 * product_real, 0.0);
            else add_term(omega, 2.0 * k3 * product_real, -2.0 * k3 * product_imag);
          end

    // particular solution of du/dt + leak u = omega0 (A cos wt + B sin wt), written as Re{Q e^{jwt}}
    for (int m = 0; m < term_count; m++) begin
      denominator = leak * leak + term_omega[m] * term_omega[m];
      term_q_real[m] = omega0 * (term_cos[m] * leak - term_sin[m] * term_omega[m]) / denominator;
      term_q_imag[m] = -omega0 * (term_sin[m] * leak + term_cos[m] * term_omega[m]) / denominator;
    end

    forcing_bound = $abs(forcing_constant);
    forcing_rate_bound = 0.0;
    forcing_curvature_bound = 0.0;
    for (int m = 0; m < term_count; m++) begin
      forcing_bound += $sqrt(term_cos[m] ** 2 + term_sin[m] ** 2);
      forcing_rate_bound += term_omega[m] * $sqrt(term_cos[m] ** 2 + term_sin[m] ** 2);
      forcing_curvature_bound += term_omega[m] ** 2 * $sqrt(term_cos[m] ** 2 + term_sin[m] ** 2);
    end
  endtask

  // Closed-form interval

  // The tasks on the event path are static and work on module variables, because Icarus runs
  // them several times faster than automatic ones.
  task evaluate_terms(input real t);
    sample_forcing = forcing_constant;
    sample_particular = 0.0;
    for (term = 0; term < term_count; term = term + 1) begin
      phase = term_omega[term] * t;
      phase_cos = $cos(phase);
      phase_sin = $sin(phase);
      sample_forcing = sample_forcing + term_cos[term] * phase_cos + term_sin[term] * phase_sin;
      sample_particular = sample_particular + term_q_real[term] * phase_cos - term_q_imag[term] * phase_sin;
    end
  endtask

  // u(t) = u_k e^{-leak tau} + c (1 - e^{-leak tau})/leak + sign (up(t) - up(t_k) e^{-leak tau})
  task evaluate(input real t);
    evaluate_terms(t);
    elapsed = t - interval_start;
    decay = $exp(-leak * elapsed);
    if (leak * elapsed < 1e-3)
      growth = elapsed * (1.0 - leak * elapsed * (0.5 - leak * elapsed / 6.0));
    else
      growth = (1.0 - decay) / leak;
    sample_time = t;
    sample_u = interval_u * decay + interval_constant * growth
               + integrator_sign * (sample_particular - interval_particular * decay);
    sample_slope = omega0 * (integrator_sign * sample_forcing + vos + interval_noise) - leak * sample_u;
    sample_y = sample_u + rzc * sample_slope;
    if (sample_u > largest_u) largest_u = sample_u;
    else if (-sample_u > largest_u) largest_u = -sample_u;
  endtask

  // Noise is an estimate: one Gaussian draw of the input-referred noise is held over each interval.
  function automatic real gaussian();
    real uniform1, uniform2;
    uniform1 = (($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
    uniform2 = (($random(seed) & 32'h7fff_ffff) + 0.5) / 2147483648.0;
    return $sqrt(-2.0 * $ln(uniform1)) * $cos(2.0 * PI * uniform2);
  endfunction

  // Starts a new interval at the last sample, whose u carries over.
  task start_interval;
    interval_start = sample_time;
    interval_u = sample_u;
    interval_noise = noise_vrms > 0.0 ? noise_vrms * gaussian() : 0.0;
    interval_particular = sample_particular;
    interval_constant = omega0 * (integrator_sign * forcing_constant + vos + interval_noise);
    drive_bound = omega0 * (forcing_bound + $abs(vos) + $abs(interval_noise));
    sample_slope = omega0 * (integrator_sign * sample_forcing + vos + interval_noise) - leak * sample_u;
    sample_y = sample_u + rzc * sample_slope;
  endtask

  // Comparators and logic

  function bit [3:0] trips(input real y);
    trips[0] = c1 ? y < vc - hyst : y > vc;
    trips[1] = o1 ? y < vco - hyst_o : y > vco;
    trips[2] = c2 ? y > -vc + hyst : y < -vc;
    trips[3] = o2 ? y > -vco + hyst_o : y < -vco;
  endfunction

  // No comparator can trip before y has covered the gap to the nearest live threshold on its side.
  // Over a step h, y rises by at most r h + h^2 / 2 max|d2y/dt2| (r its present rate, plus the
  // uncertain rzc d2u/dt2 part), and |du/dt| stays within (drive + leak |u|) / 0.9 while leak h < 0.1.
  task next_step(output real step);
    gap_up = c1 ? 1e9 : vc - sample_y;
    gap_down = c1 ? sample_y - vc + hyst : 1e9;
    if (o1) begin
      if (sample_y - vco + hyst_o < gap_down) gap_down = sample_y - vco + hyst_o;
    end else if (vco - sample_y < gap_up) gap_up = vco - sample_y;
    if (c2) begin
      if (-vc + hyst - sample_y < gap_up) gap_up = -vc + hyst - sample_y;
    end else if (sample_y + vc < gap_down) gap_down = sample_y + vc;
    if (o2) begin
      if (-vco + hyst_o - sample_y < gap_up) gap_up = -vco + hyst_o - sample_y;
    end else if (sample_y + vco < gap_down) gap_down = sample_y + vco;

    slope_bound = (drive_bound + leak * (sample_u < 0.0 ? -sample_u : sample_u)) / 0.9;
    curvature_bound = omega0 * forcing_rate_bound + leak * slope_bound;
    rate_change = curvature_bound + rzc * (omega0 * forcing_curvature_bound + leak * curvature_bound);
    step = time_to_cover(gap_up, sample_slope + rzc * curvature_bound, rate_change);
    gap = time_to_cover(gap_down, -sample_slope + rzc * curvature_bound, rate_change);
    if (gap < step) step = gap;
    if (step < SCAN_STEP) step = SCAN_STEP;
    if (step > 0.1 / leak) step = 0.1 / leak;
  endtask

  // smallest h with rate h + change h^2 / 2 = distance
  function real time_to_cover(input real distance, input real rate, input real change);
    if (change <= 0.0) return rate > 0.0 ? distance / rate : 1e9;
    if (rate >= 0.0) return 2.0 * distance / (rate + $sqrt(rate * rate + 2.0 * change * distance));
    return (-rate + $sqrt(rate * rate + 2.0 * change * distance)) / change;
  endfunction

  // A later event may come back sooner than one still pending (delay falls with slope); the later
  // event then cancels every reversal scheduled at or past its own, as a transport delay would.
  task schedule_reversal(input real t, input bit value);
    while (pending_count > 0 && pending_time[pending_count - 1] >= t) pending_count--;
    if (pending_count == MAX_PENDING) fail("too many pending reversals");
    pending_time[pending_count] = t;
    pending_value[pending_count] = value;
    pending_count++;
  endtask

  task take_event(input bit positive);
    int token;
    token = (positive ? 1 : -1) * (sd ? 1 : -1);
    $fwrite(token_file, "%.15g %s\n", event_time + token_delay, token > 0 ? "+1" : "-1");
    token_count++;
    if (token > 0) inc_count++;
    else dec_count++;
    s = !s;
    schedule_reversal(event_time + loop_delay($abs(sample_slope), token < 0, s), s);
    sd = s;
  endtask

  // Takes every comparator edge at the last sample; rising edges are events at event_time.
  task settle_comparators;
    bit [3:0] mask;
    int rounds;
    rounds = 0;
    mask = trips(sample_y);
    while (mask != 0) begin
      if (mask[0]) begin
        c1 = !c1;
        if (c1) take_event(1);
      end
      if (mask[1]) begin
        o1 = !o1;
        if (o1) take_event(1);
      end
      if (mask[2]) begin
        c2 = !c2;
        if (c2) take_event(0);
      end
      if (mask[3]) begin
        o2 = !o2;
        if (o2) take_event(0);
      end
      rounds++;
      if (rounds > MAX_EVENTS_AT_ONE_TIME) fail($sformatf("comparators do not settle at t = %g", sample_time));
      mask = trips(sample_y);
    end
  endtask

  task apply_reversals;
    while (pending_count > 0 && pending_time[0] <= sample_time) begin
      integrator_sign = pending_value[0] ? 1.0 : -1.0;
      for (int i = 1; i < pending_count; i++) begin
        pending_time[i - 1] = pending_time[i];
        pending_value[i - 1] = pending_value[i];
      end
      pending_count--;
    end
  endtask

  // Crossing search

  // Narrows [bracket_low, bracket_high] with one evaluation inside it.
  task probe(input real t);
    if (t > bracket_low && t < bracket_high) begin
      evaluate(t);
      if (trips(sample_y) != 0) begin
        bracket_high = t;
        y_high = sample_y;
      end else begin
        bracket_low = t;
        y_low = sample_y;
      end
    end
  endtask

  function real trip_level(input bit [3:0] mask);
    if (mask[0]) return c1 ? vc - hyst : vc;
    if (mask[1]) return o1 ? vco - hyst_o : vco;
    if (mask[2]) return c2 ? -vc + hyst : -vc;
    return o2 ? -vco + hyst_o : -vco;
  endfunction

  // Scans forward from the last sample up to limit. Returns 1 with the first crossing bracketed
  // to RESOLUTION, or 0 with the sample at limit.
  task find_crossing(input real limit, output bit found);
    real step, level, guess;
    found = 0;
    bracket_low = sample_time;
    y_low = sample_y;
    while (!found && bracket_low < limit) begin
      next_step(step);
      bracket_high = bracket_low + step < limit ? bracket_low + step : limit;
      evaluate(bracket_high);
      if (trips(sample_y) != 0) found = 1;
      else begin
        bracket_low = bracket_high;
        y_low = sample_y;
      end
    end
    if (!found) return;

    // A probe on each side of the linear estimate usually leaves a 1 ps bracket at once, and plain
    // bisection finishes whatever the estimate missed. We place the event inside the final bracket
    // by interpolation rather than at its middle. The middle puts events that the scan nearly hit
    // up to half a step late, and that bias adds up over the tokens (0.5 ps a token at dc).
    y_high = sample_y;
    level = trip_level(trips(sample_y));
    for (int attempt = 0; attempt < 2 && bracket_high - bracket_low > RESOLUTION; attempt++) begin
      guess = y_high == y_low ? 0.5 * (bracket_low + bracket_high)
            : bracket_low + (bracket_high - bracket_low) * (level - y_low) / (y_high - y_low);
      probe(guess - 0.5 * RESOLUTION);
      probe(guess + 0.5 * RESOLUTION);
    end
    while (bracket_high - bracket_low > RESOLUTION) probe(0.5 * (bracket_low + bracket_high));
    crossing_time = y_high == y_low ? 0.5 * (bracket_low + bracket_high)
                  : bracket_low + (bracket_high - bracket_low) * (level - y_low) / (y_high - y_low);
    if (sample_time != bracket_high) evaluate(bracket_high);
  endtask

  // Main loop

  initial begin
    string parameter_name, token_name;
    real limit;
    bit found;

    if (!$value$plusargs("params=%s", parameter_name)) fail("missing +params=FILE");
    if (!$value$plusargs("tokens=%s", token_name)) fail("missing +tokens=FILE");
    read_parameters(parameter_name);
    sort_delays(0, rising_rows);
    sort_delays(MAX_DELAYS, falling_rows);
    omega0 = 2.0 * PI * f0;
    leak = omega0 / a0;
    build_forcing();

    token_file = $fopen(token_name, "w");
    if (token_file == 0) fail($sformatf("cannot write token file '%s'", token_name));

    // rst holds u = 0, s = sd = 0 until release; s low reverses the chopper
    s = 0;
    sd = 0;
    {c1, c2, o1, o2} = 4'b0;
    integrator_sign = -1.0;
    evaluate_terms(release_time);
    sample_time = release_time;
    sample_u = 0.0;
    start_interval();
    event_time = release_time;
    settle_comparators();

    while (sample_time < stop_time) begin
      limit = stop_time;
      if (pending_count > 0 && pending_time[0] < limit) limit = pending_time[0];
      find_crossing(limit, found);
      if (found) begin
        event_time = crossing_time;
      end else begin
        if (sample_time >= stop_time) break;
        apply_reversals();
        event_time = sample_time;
      end
      start_interval();
      settle_comparators();
    end

    $fwrite(token_file, "# end %.15g\n", stop_time);
    $fclose(token_file);
    $display("tokens %0d inc %0d dec %0d largest_u %.6g", token_count, inc_count, dec_count, largest_u);
    $finish(0);
  end

endmodule
