// Parameters of the analog blocks, read from the file of one corner, and their curves.
`timescale 1s / 1fs

package analog_params;

  localparam int BANDS       = 32;
  localparam int RING_MAX    = 32;  // most points of a ring curve
  localparam int PUMP_POINTS = 15;
  localparam int CODE_MAX    = 31;
  localparam int MAX_VALUES  = 32;
  localparam real FIRST_EDGE_RATIO = 20.0;  // divider_first_cycles is measured at N = 20
  localparam int SUPPLY_MAX  = 8;   // most supply or vctrl points of the supply table
  localparam int SUPPLY_BANDS = 3;

  // KEYS
  // Keys 0 to 20 are the scalar and table keys, key 21 + b is ring_hz_<b>. The supply keys
  // follow, and are given all together or not at all.
  localparam int FIXED_KEYS  = 21;
  localparam int SUPPLY_FIRST = FIXED_KEYS + BANDS;
  localparam int SUPPLY_KEYS = 13;
  localparam int KEYS        = SUPPLY_FIRST + SUPPLY_KEYS;

  // PARAMETERS
  real vdd_v;
  real ref_hz;
  int  ring_points;  // grid points, set by ring_vctrl_v
  real ring_vctrl_v [0:RING_MAX-1];
  real ring_hz [0:BANDS-1][0:RING_MAX-1];
  real ring_tangent [0:BANDS-1][0:RING_MAX-1];  // Hz/V at each grid point
  real pump_vctrl_v [0:PUMP_POINTS-1];
  real pump_up_a [0:PUMP_POINTS-1];
  real pump_dn_a [0:PUMP_POINTS-1];
  real pump_nominal_code;
  real pump_code0_a;
  real pump_code31_a;
  real pump_leak_a;
  real pump_compliance_v [0:1];
  real pfd_up_delay_s;
  real pfd_dn_delay_s;
  real pfd_reset_s;
  real filter_r_ohm;
  real filter_c1_f;
  real filter_c2_f;
  real hold_tau_s;
  real vset_v [0:2];
  real divider_first_cycles [0:1];
  real buffer_delay_s;
  bit  loaded;

  // SUPPLY PARAMETERS
  bit  supply_loaded;
  int  supply_count;
  real supply_points [0:SUPPLY_MAX-1];
  int  supply_vctrl_count;
  real supply_vctrl [0:SUPPLY_MAX-1];
  int  supply_band [0:SUPPLY_BANDS-1];
  real supply_ratio [0:SUPPLY_BANDS-1][0:MAX_VALUES-1];  // ring frequency over its value at vdd_v
  real t_late_s [0:SUPPLY_MAX-1];
  real drooped_vdd_v;
  real drooped_pfd_s [0:2];                 // UP delay, DN delay, reset pulse
  real drooped_up_a [0:PUMP_POINTS-1];
  real drooped_dn_a [0:PUMP_POINTS-1];
  real drooped_compliance_v [0:1];
  real filter_share [0:1];                  // C1 node, vctrl

  // ASSERTIONS
  int assertion_failures;

  task automatic fail(input string message);
    assertion_failures++;
    $display("assertion failed at %.6e s: %s", $realtime, message);
  endtask

  // FILE READER STATE
  string source;
  int    line_number;
  real   values [0:MAX_VALUES-1];
  bit    seen [0:KEYS-1];
  int    counts [0:KEYS-1];

  function automatic string key_name(input int id);
    case (id)
      0:  return "vdd_v";
      1:  return "ref_hz";
      2:  return "ring_vctrl_v";
      3:  return "pump_vctrl_v";
      4:  return "pump_up_a";
      5:  return "pump_dn_a";
      6:  return "pump_nominal_code";
      7:  return "pump_code0_a";
      8:  return "pump_code31_a";
      9:  return "pump_leak_a";
      10: return "pump_compliance_v";
      11: return "pfd_up_delay_s";
      12: return "pfd_dn_delay_s";
      13: return "pfd_reset_s";
      14: return "filter_r_ohm";
      15: return "filter_c1_f";
      16: return "filter_c2_f";
      17: return "hold_tau_s";
      18: return "vset_v";
      19: return "divider_first_cycles";
      20: return "buffer_delay_s";
      SUPPLY_FIRST:      return "supply_v";
      SUPPLY_FIRST + 1:  return "supply_vctrl_v";
      SUPPLY_FIRST + 2:  return "supply_bands";
      SUPPLY_FIRST + 3:  return "supply_ratio_0";
      SUPPLY_FIRST + 4:  return "supply_ratio_1";
      SUPPLY_FIRST + 5:  return "supply_ratio_2";
      SUPPLY_FIRST + 6:  return "t_late_s";
      SUPPLY_FIRST + 7:  return "drooped_vdd_v";
      SUPPLY_FIRST + 8:  return "drooped_pfd_s";
      SUPPLY_FIRST + 9:  return "drooped_pump_up_a";
      SUPPLY_FIRST + 10: return "drooped_pump_dn_a";
      SUPPLY_FIRST + 11: return "drooped_pump_compliance_v";
      SUPPLY_FIRST + 12: return "filter_supply_share";
      default: return $sformatf("ring_hz_%0d", id - FIXED_KEYS);
    endcase
  endfunction

  // The ring grid takes its length from ring_vctrl_v, and the supply table from supply_v and
  // supply_vctrl_v, so those rows are checked once the file is read. 0 is a ring row, -1 a
  // supply row.
  function automatic int key_count(input int id);
    case (id)
      2:          return 0;
      3, 4, 5:    return PUMP_POINTS;
      10:         return 2;
      18:         return 3;
      19:         return 2;
      SUPPLY_FIRST, SUPPLY_FIRST + 1, SUPPLY_FIRST + 3, SUPPLY_FIRST + 4, SUPPLY_FIRST + 5,
      SUPPLY_FIRST + 6:
                  return -1;
      SUPPLY_FIRST + 2:  return SUPPLY_BANDS;
      SUPPLY_FIRST + 7:  return 1;
      SUPPLY_FIRST + 8:  return 3;
      SUPPLY_FIRST + 9, SUPPLY_FIRST + 10: return PUMP_POINTS;
      SUPPLY_FIRST + 11, SUPPLY_FIRST + 12: return 2;
      default:    return id >= FIXED_KEYS ? 0 : 1;
    endcase
  endfunction

  function automatic int key_id(input string key);
    for (int id = 0; id < KEYS; id++)
      if (key == key_name(id))
        return id;
    return -1;
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;  // space, tab, CR, LF
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // A decimal real with an optional exponent, nothing else.
  function automatic bit is_number(input string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  task automatic stop(input string key, input string reason);
    if (line_number > 0)
      $fatal(1, "parameter file %s line %0d: key %s %s", source, line_number, key, reason);
    else
      $fatal(1, "parameter file %s: key %s %s", source, key, reason);
  endtask

  // ONE LINE
  task automatic read_line(input string line);
    string key, token;
    int start, i, count, id;

    i = 0;
    while (i < line.len() && is_space(line[i])) i++;
    if (i == line.len() || line[i] == "#") return;

    start = i;
    while (i < line.len() && !is_space(line[i])) i++;
    key = line.substr(start, i - 1);
    id = key_id(key);
    if (id < 0) stop(key, "is unknown");
    if (seen[id]) stop(key, "is repeated");
    seen[id] = 1;

    count = 0;
    forever begin
      while (i < line.len() && is_space(line[i])) i++;
      if (i == line.len()) break;
      start = i;
      while (i < line.len() && !is_space(line[i])) i++;
      token = line.substr(start, i - 1);
      if (!is_number(token)) stop(key, $sformatf("has a value '%s' that is not a number", token));
      if (count == MAX_VALUES) stop(key, "has too many values");
      values[count] = token.atoreal();
      count++;
    end
    if (key_count(id) == 0 && (count < 4 || count > RING_MAX))
      stop(key, $sformatf("has %0d values, not 4 to %0d", count, RING_MAX));
    if (key_count(id) < 0 && count < 2)
      stop(key, $sformatf("has %0d values, not 2 or more", count));
    if (key_count(id) > 0 && count != key_count(id))
      stop(key, $sformatf("has %0d values, not %0d", count, key_count(id)));
    counts[id] = count;

    store(id, key);
  endtask

  task automatic store(input int id, input string key);
    case (id)
      0:  vdd_v = values[0];
      1:  ref_hz = values[0];
      2:  begin
            ring_points = counts[id];
            for (int k = 0; k < ring_points; k++) ring_vctrl_v[k] = values[k];
          end
      3:  for (int k = 0; k < PUMP_POINTS; k++) pump_vctrl_v[k] = values[k];
      4:  for (int k = 0; k < PUMP_POINTS; k++) pump_up_a[k] = values[k];
      5:  for (int k = 0; k < PUMP_POINTS; k++) pump_dn_a[k] = values[k];
      6:  pump_nominal_code = values[0];
      7:  pump_code0_a = values[0];
      8:  pump_code31_a = values[0];
      9:  pump_leak_a = values[0];
      10: for (int k = 0; k < 2; k++) pump_compliance_v[k] = values[k];
      11: pfd_up_delay_s = values[0];
      12: pfd_dn_delay_s = values[0];
      13: pfd_reset_s = values[0];
      14: filter_r_ohm = values[0];
      15: filter_c1_f = values[0];
      16: filter_c2_f = values[0];
      17: hold_tau_s = values[0];
      18: for (int k = 0; k < 3; k++) vset_v[k] = values[k];
      19: for (int k = 0; k < 2; k++) divider_first_cycles[k] = values[k];
      20: buffer_delay_s = values[0];
      SUPPLY_FIRST: begin
            if (counts[id] > SUPPLY_MAX) stop(key, $sformatf("has more than %0d points", SUPPLY_MAX));
            supply_count = counts[id];
            for (int k = 0; k < supply_count; k++) supply_points[k] = values[k];
          end
      SUPPLY_FIRST + 1: begin
            if (counts[id] > SUPPLY_MAX) stop(key, $sformatf("has more than %0d points", SUPPLY_MAX));
            supply_vctrl_count = counts[id];
            for (int k = 0; k < supply_vctrl_count; k++) supply_vctrl[k] = values[k];
          end
      SUPPLY_FIRST + 2:
          for (int k = 0; k < SUPPLY_BANDS; k++) begin
            if (values[k] < 0.0 || values[k] > BANDS - 1 || values[k] != $floor(values[k]))
              stop(key, "holds a value that is not a band code");
            supply_band[k] = $rtoi(values[k]);
          end
      SUPPLY_FIRST + 3, SUPPLY_FIRST + 4, SUPPLY_FIRST + 5:
          for (int k = 0; k < counts[id]; k++) begin
            if (values[k] <= 0.0) stop(key, "has a ratio that is not positive");
            supply_ratio[id - SUPPLY_FIRST - 3][k] = values[k];
          end
      SUPPLY_FIRST + 6:
          for (int k = 0; k < counts[id] && k < SUPPLY_MAX; k++) t_late_s[k] = values[k];
      SUPPLY_FIRST + 7: drooped_vdd_v = values[0];
      SUPPLY_FIRST + 8: for (int k = 0; k < 3; k++) drooped_pfd_s[k] = values[k];
      SUPPLY_FIRST + 9: for (int k = 0; k < PUMP_POINTS; k++) drooped_up_a[k] = values[k];
      SUPPLY_FIRST + 10: for (int k = 0; k < PUMP_POINTS; k++) drooped_dn_a[k] = values[k];
      SUPPLY_FIRST + 11: for (int k = 0; k < 2; k++) drooped_compliance_v[k] = values[k];
      SUPPLY_FIRST + 12: for (int k = 0; k < 2; k++) filter_share[k] = values[k];
      default:
        for (int k = 0; k < counts[id]; k++) begin
          if (values[k] <= 0.0) stop(key, "has a frequency that is not positive");
          ring_hz[id - FIXED_KEYS][k] = values[k];
        end
    endcase
  endtask

  // RANGE CHECKS
  task automatic check_values;
    line_number = 0;
    if (vdd_v <= 0.0) stop("vdd_v", "is not positive");
    if (ref_hz <= 0.0) stop("ref_hz", "is not positive");
    for (int b = 0; b < BANDS; b++)
      if (seen[FIXED_KEYS + b] && counts[FIXED_KEYS + b] != ring_points)
        stop(key_name(FIXED_KEYS + b), $sformatf("has %0d values, not the %0d of ring_vctrl_v",
                                                 counts[FIXED_KEYS + b], ring_points));
    for (int k = 1; k < ring_points; k++)
      if (ring_vctrl_v[k] <= ring_vctrl_v[k-1]) stop("ring_vctrl_v", "is not increasing");
    for (int k = 1; k < PUMP_POINTS; k++)
      if (pump_vctrl_v[k] <= pump_vctrl_v[k-1]) stop("pump_vctrl_v", "is not increasing");
    if (pump_nominal_code < 0.0 || pump_nominal_code > CODE_MAX)
      stop("pump_nominal_code", "is outside the code range");
    if (pump_code0_a <= 0.0) stop("pump_code0_a", "is not positive");
    if (pump_code31_a <= 0.0) stop("pump_code31_a", "is not positive");
    if (pump_compliance_v[1] <= pump_compliance_v[0]) stop("pump_compliance_v", "is not increasing");
    if (pfd_up_delay_s < 0.0) stop("pfd_up_delay_s", "is negative");
    if (pfd_dn_delay_s < 0.0) stop("pfd_dn_delay_s", "is negative");
    if (pfd_reset_s <= 0.0) stop("pfd_reset_s", "is not positive");
    if (filter_r_ohm <= 0.0) stop("filter_r_ohm", "is not positive");
    if (filter_c1_f <= 0.0) stop("filter_c1_f", "is not positive");
    if (filter_c2_f <= 0.0) stop("filter_c2_f", "is not positive");
    if (hold_tau_s <= 0.0) stop("hold_tau_s", "is not positive");
    if (divider_first_cycles[0] <= 0.0 || divider_first_cycles[1] < divider_first_cycles[0])
      stop("divider_first_cycles", "is not a positive least and most");
    if (buffer_delay_s < 0.0) stop("buffer_delay_s", "is negative");
    if (supply_loaded) check_supply_values();
  endtask

  task automatic check_supply_values;
    bit at_vdd;
    at_vdd = 0;
    for (int k = 1; k < supply_count; k++)
      if (supply_points[k] <= supply_points[k-1]) stop("supply_v", "is not increasing");
    for (int k = 0; k < supply_count; k++)
      if (supply_points[k] > vdd_v - 1e-9 && supply_points[k] < vdd_v + 1e-9) at_vdd = 1;
    if (!at_vdd) stop("supply_v", "holds no point at vdd_v");
    for (int k = 1; k < supply_vctrl_count; k++)
      if (supply_vctrl[k] <= supply_vctrl[k-1]) stop("supply_vctrl_v", "is not increasing");
    for (int b = 0; b < SUPPLY_BANDS; b++)
      if (counts[SUPPLY_FIRST + 3 + b] != supply_count * supply_vctrl_count)
        stop(key_name(SUPPLY_FIRST + 3 + b), $sformatf("has %0d values, not %0d supplies by %0d vctrl points",
             counts[SUPPLY_FIRST + 3 + b], supply_count, supply_vctrl_count));
    if (counts[SUPPLY_FIRST + 6] != supply_count)
      stop("t_late_s", $sformatf("has %0d values, not the %0d of supply_v", counts[SUPPLY_FIRST + 6], supply_count));
    for (int k = 0; k < supply_count; k++)
      if (t_late_s[k] <= 0.0) stop("t_late_s", "is not positive");
    if (drooped_vdd_v <= 0.0 || drooped_vdd_v >= vdd_v) stop("drooped_vdd_v", "is not between 0 and vdd_v");
    for (int k = 0; k < 3; k++)
      if (drooped_pfd_s[k] < 0.0) stop("drooped_pfd_s", "is negative");
    if (drooped_compliance_v[1] <= drooped_compliance_v[0])
      stop("drooped_pump_compliance_v", "is not increasing");
    for (int k = 0; k < 2; k++)
      if (filter_share[k] < 0.0 || filter_share[k] > 1.0) stop("filter_supply_share", "is not a share");
  endtask

  // FILE
  task automatic load(input string path);
    int fd;
    string line;

    if (loaded) return;
    source = path;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "parameter file %s cannot be opened", path);
    for (int id = 0; id < KEYS; id++) seen[id] = 0;

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      read_line(line);
    end
    $fclose(fd);

    // A file may leave out the rows of bands that its run never selects. Selecting one stops
    // the run.
    line_number = 0;
    for (int id = 0; id < FIXED_KEYS; id++)
      if (!seen[id]) stop(key_name(id), "is missing");
    if (ring_rows() == 0) stop("ring_hz_0", "and every other band row are missing");
    supply_loaded = seen[SUPPLY_FIRST];
    for (int id = SUPPLY_FIRST; id < KEYS; id++)
      if (seen[id] != supply_loaded)
        stop(key_name(id), seen[id] ? "comes without supply_v" : "is missing from the supply keys");

    check_values();
    for (int b = 0; b < BANDS; b++)
      if (seen[FIXED_KEYS + b]) fit_tangents(b);
    loaded = 1;
  endtask

  // RING CURVES
  // Cubic Hermite through the band's points, with the tangents of a natural cubic spline, so the
  // local gain follows the curve to fourth order. The tangents are then limited as Fritsch and
  // Carlson do, which keeps every interval monotone.
  task automatic fit_tangents(input int b);
    real secant [0:RING_MAX-2];
    real width [0:RING_MAX-2];
    real lower [0:RING_MAX-1];
    real diagonal [0:RING_MAX-1];
    real upper [0:RING_MAX-1];
    real right [0:RING_MAX-1];
    real alpha, beta, norm, ratio;
    int  last;

    last = ring_points - 1;
    for (int k = 0; k < last; k++) begin
      width[k] = ring_vctrl_v[k+1] - ring_vctrl_v[k];
      secant[k] = (ring_hz[b][k+1] - ring_hz[b][k]) / width[k];
    end

    // SPLINE EQUATIONS
    lower[0] = 0.0;
    diagonal[0] = 2.0;
    upper[0] = 1.0;
    right[0] = 3.0 * secant[0];
    for (int k = 1; k < last; k++) begin
      lower[k] = width[k];
      diagonal[k] = 2.0 * (width[k-1] + width[k]);
      upper[k] = width[k-1];
      right[k] = 3.0 * (width[k] * secant[k-1] + width[k-1] * secant[k]);
    end
    lower[last] = 1.0;
    diagonal[last] = 2.0;
    upper[last] = 0.0;
    right[last] = 3.0 * secant[last-1];

    // TRIDIAGONAL SOLVE
    for (int k = 1; k <= last; k++) begin
      ratio = lower[k] / diagonal[k-1];
      diagonal[k] -= ratio * upper[k-1];
      right[k] -= ratio * right[k-1];
    end
    ring_tangent[b][last] = right[last] / diagonal[last];
    for (int k = last - 1; k >= 0; k--)
      ring_tangent[b][k] = (right[k] - upper[k] * ring_tangent[b][k+1]) / diagonal[k];

    // MONOTONE LIMIT
    for (int k = 1; k < last; k++)
      if (secant[k-1] * secant[k] <= 0.0) ring_tangent[b][k] = 0.0;
    for (int k = 0; k < last; k++) begin
      if (secant[k] == 0.0) begin
        ring_tangent[b][k] = 0.0;
        ring_tangent[b][k+1] = 0.0;
      end else begin
        if (ring_tangent[b][k] / secant[k] < 0.0) ring_tangent[b][k] = 0.0;
        if (ring_tangent[b][k+1] / secant[k] < 0.0) ring_tangent[b][k+1] = 0.0;
        alpha = ring_tangent[b][k] / secant[k];
        beta  = ring_tangent[b][k+1] / secant[k];
        norm  = alpha * alpha + beta * beta;
        if (norm > 9.0) begin
          ring_tangent[b][k]   = 3.0 / $sqrt(norm) * alpha * secant[k];
          ring_tangent[b][k+1] = 3.0 / $sqrt(norm) * beta * secant[k];
        end
      end
    end
  endtask

  function automatic real clamp(input real x, input real low, input real high);
    return x < low ? low : x > high ? high : x;
  endfunction

  function automatic int ring_interval(input real v);
    int k;
    k = 0;
    while (k < ring_points - 2 && v > ring_vctrl_v[k+1]) k++;
    return k;
  endfunction

  function automatic int ring_rows();
    int rows;
    rows = 0;
    for (int b = 0; b < BANDS; b++) rows += seen[FIXED_KEYS + b];
    return rows;
  endfunction

  function automatic void need_band(input int b);
    if (!seen[FIXED_KEYS + b]) $fatal(1, "band %0d has no ring_hz row in the parameter file", b);
  endfunction

  function automatic real ring_frequency(input int b, input real vctrl);
    real v, h, t;
    int k;
    need_band(b);
    v = clamp(vctrl, 0.0, vdd_v);
    v = clamp(v, ring_vctrl_v[0], ring_vctrl_v[ring_points-1]);
    k = ring_interval(v);
    h = ring_vctrl_v[k+1] - ring_vctrl_v[k];
    t = (v - ring_vctrl_v[k]) / h;
    return (2.0*t*t*t - 3.0*t*t + 1.0) * ring_hz[b][k]
         + (t*t*t - 2.0*t*t + t) * h * ring_tangent[b][k]
         + (-2.0*t*t*t + 3.0*t*t) * ring_hz[b][k+1]
         + (t*t*t - t*t) * h * ring_tangent[b][k+1];
  endfunction

  function automatic real ring_gain(input int b, input real vctrl);
    real v, h, t;
    int k;
    need_band(b);
    v = clamp(vctrl, 0.0, vdd_v);
    v = clamp(v, ring_vctrl_v[0], ring_vctrl_v[ring_points-1]);
    k = ring_interval(v);
    h = ring_vctrl_v[k+1] - ring_vctrl_v[k];
    t = (v - ring_vctrl_v[k]) / h;
    return ((6.0*t*t - 6.0*t) * ring_hz[b][k]
          + (3.0*t*t - 4.0*t + 1.0) * h * ring_tangent[b][k]
          + (-6.0*t*t + 6.0*t) * ring_hz[b][k+1]
          + (3.0*t*t - 2.0*t) * h * ring_tangent[b][k+1]) / h;
  endfunction

  // The vctrl at which band b runs at a frequency, by bisection of the rising curve.
  function automatic real ring_vctrl_for(input int b, input real frequency);
    real low, high, middle;
    low  = ring_vctrl_v[0];
    high = ring_vctrl_v[ring_points-1];
    if (frequency < ring_frequency(b, low) || frequency > ring_frequency(b, high))
      $fatal(1, "band %0d does not reach %.6e Hz", b, frequency);
    for (int i = 0; i < 60; i++) begin
      middle = 0.5 * (low + high);
      if (ring_frequency(b, middle) < frequency) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // PUMP CURVES
  function automatic real pump_table(input bit down, input real vctrl);
    real v, share;
    int k;
    v = clamp(vctrl, pump_vctrl_v[0], pump_vctrl_v[PUMP_POINTS-1]);
    k = 0;
    while (k < PUMP_POINTS - 2 && v > pump_vctrl_v[k+1]) k++;
    share = (v - pump_vctrl_v[k]) / (pump_vctrl_v[k+1] - pump_vctrl_v[k]);
    return down ? pump_dn_a[k] + share * (pump_dn_a[k+1] - pump_dn_a[k])
                : pump_up_a[k] + share * (pump_up_a[k+1] - pump_up_a[k]);
  endfunction

  function automatic real code_current(input real code);
    return pump_code0_a + (pump_code31_a - pump_code0_a) * code / CODE_MAX;
  endfunction

  function automatic real code_scale(input int code);
    return code_current(code) / code_current(pump_nominal_code);
  endfunction

  function automatic real pump_up(input int code, input real vctrl);
    return code_scale(code) * pump_table(0, vctrl);
  endfunction

  function automatic real pump_dn(input int code, input real vctrl);
    return code_scale(code) * pump_table(1, vctrl);
  endfunction

  // TAPS
  // sel 00 is the low tap, 10 the high tap, and either code with sel[0] set the middle tap.
  function automatic real tap_voltage(input logic [1:0] sel);
    return sel[0] ? vset_v[1] : sel[1] ? vset_v[2] : vset_v[0];
  endfunction

  // SUPPLY
  // Without the supply keys the model runs at vdd_v alone, and a bench that moves the supply
  // stops. Outside the tabled range every supply term holds its value at the nearest end.
  task automatic check_supply(input real supply);
    if (!supply_loaded && (supply < vdd_v - 1e-9 || supply > vdd_v + 1e-9))
      $fatal(1, "supply %.4f V asked of a parameter file without the supply keys", supply);
  endtask

  function automatic real supply_clamped(input real supply);
    return clamp(supply, supply_points[0], supply_points[supply_count-1]);
  endfunction

  // Share of the way from vdd_v down to the drooped supply, where the second PFD and pump
  // benches ran. PFD delays go on along that line above vdd_v, the pump tables do not.
  function automatic real droop_share(input real supply);
    return (vdd_v - supply) / (vdd_v - drooped_vdd_v);
  endfunction

  // RING OVER SUPPLY
  // A band that is not tabled takes the supply ratio of the nearest tabled band.
  function automatic real supply_ratio_at(input int b, input real vctrl, input real supply);
    int  nearest, i, j;
    real s, v, ts, tv;
    if (!supply_loaded) return 1.0;
    nearest = 0;
    for (int k = 1; k < SUPPLY_BANDS; k++)
      if ((supply_band[k] - b) * (supply_band[k] - b) < (supply_band[nearest] - b) * (supply_band[nearest] - b))
        nearest = k;
    s = supply_clamped(supply);
    v = clamp(vctrl, supply_vctrl[0], supply_vctrl[supply_vctrl_count-1]);
    i = 0;
    while (i < supply_count - 2 && s > supply_points[i+1]) i++;
    j = 0;
    while (j < supply_vctrl_count - 2 && v > supply_vctrl[j+1]) j++;
    ts = (s - supply_points[i]) / (supply_points[i+1] - supply_points[i]);
    tv = (v - supply_vctrl[j]) / (supply_vctrl[j+1] - supply_vctrl[j]);
    return (1.0 - ts) * (1.0 - tv) * supply_ratio[nearest][i * supply_vctrl_count + j]
         + (1.0 - ts) * tv * supply_ratio[nearest][i * supply_vctrl_count + j + 1]
         + ts * (1.0 - tv) * supply_ratio[nearest][(i + 1) * supply_vctrl_count + j]
         + ts * tv * supply_ratio[nearest][(i + 1) * supply_vctrl_count + j + 1];
  endfunction

  function automatic real ring_frequency_at(input int b, input real vctrl, input real supply);
    return ring_frequency(b, vctrl) * supply_ratio_at(b, vctrl, supply);
  endfunction

  // PUMP OVER SUPPLY
  // Vref is a fraction of vdd, so Iref = Vref/R follows the supply, and every pump current with it.
  // The shape over vctrl is blended between the tables at vdd_v and at the drooped supply.
  function automatic real drooped_table(input bit down, input real vctrl);
    real v, step, share;
    int k;
    step = drooped_vdd_v / (PUMP_POINTS - 1);
    v = clamp(vctrl, 0.0, drooped_vdd_v);
    k = 0;
    while (k < PUMP_POINTS - 2 && v > step * (k + 1)) k++;
    share = (v - step * k) / step;
    return down ? drooped_dn_a[k] + share * (drooped_dn_a[k+1] - drooped_dn_a[k])
                : drooped_up_a[k] + share * (drooped_up_a[k+1] - drooped_up_a[k]);
  endfunction

  function automatic real pump_at(input bit down, input int code, input real vctrl, input real supply);
    real blend;
    if (!supply_loaded) return code_scale(code) * pump_table(down, vctrl);
    blend = clamp(droop_share(supply_clamped(supply)), 0.0, 1.0);
    return code_scale(code) * supply_clamped(supply) / vdd_v
         * ((1.0 - blend) * pump_table(down, vctrl) + blend * drooped_table(down, vctrl));
  endfunction

  function automatic real compliance_at(input int side, input real supply);
    real blend;
    if (!supply_loaded) return pump_compliance_v[side];
    blend = clamp(droop_share(supply_clamped(supply)), 0.0, 1.0);
    return (1.0 - blend) * pump_compliance_v[side] + blend * drooped_compliance_v[side];
  endfunction

  function automatic real tap_voltage_at(input logic [1:0] sel, input real supply);
    if (!supply_loaded) return tap_voltage(sel);
    return tap_voltage(sel) * supply_clamped(supply) / vdd_v;
  endfunction

  // PFD AND DETECTOR OVER SUPPLY
  // which: 0 UP delay, 1 DN delay, 2 reset pulse.
  function automatic real pfd_delay_at(input int which, input real supply);
    real nominal, delay;
    nominal = which == 0 ? pfd_up_delay_s : which == 1 ? pfd_dn_delay_s : pfd_reset_s;
    if (!supply_loaded) return nominal;
    delay = nominal + droop_share(supply_clamped(supply)) * (drooped_pfd_s[which] - nominal);
    return delay > 0.0 ? delay : 0.0;
  endfunction

  function automatic real t_late_at(input real supply);
    real s, t;
    int k;
    s = supply_clamped(supply);
    k = 0;
    while (k < supply_count - 2 && s > supply_points[k+1]) k++;
    t = (s - supply_points[k]) / (supply_points[k+1] - supply_points[k]);
    return t_late_s[k] + t * (t_late_s[k+1] - t_late_s[k]);
  endfunction

endpackage
