// Real-number converter model
`timescale 1ns / 1ps

module pipsar_model (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       ok,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] code,
    output logic       ready,
    output logic       cal_done,
    output logic [6:0] trim,
    output logic [9:0] d,
    output logic       pd,
    output logic       go,
    output logic       sample,
    output logic       cal,
    output logic       cmp_p,
    output logic       cmp_n
);

  localparam int Bits = 10;
  localparam int TrimCodes = 128;
  localparam real Settle = 0.001;

  // Block parameters
  real trip_mv[TrimCodes];
  real noise_mv;
  real delay_mv[$];
  real delay_ns[$];
  real clear_ns;
  real cap_p_ff[Bits+1];
  real cap_n_ff[Bits+1];
  real cap_top_ff[2];
  real vref_v;
  real vcm_v;
  longint unsigned seed;
  bit loaded = 1'b0;

  // Analog state
  longint unsigned noise_state;
  real held_p = 0.0;
  real held_n = 0.0;
  real topp = 0.0;
  real topn = 0.0;
  real noise_last_mv = 0.0;
  int unsigned arm = 0;

  sar_engine engine (.*);

  // Pulse the engine's ok_sync at time zero
  // Every variable starts at 0 in a two-state simulator, so the bit loop,
  // which is cleared by a falling edge of ok_sync, would start with trim and
  // position at 0. This 1 ps pulse gives it the falling edge that X to 0 gives
  // in a four-state simulator. A testbench must hold en or rst_n low at time
  // zero, so pd is high and the comparator ignores the pulse.
  initial begin
    engine.ok_sync = 1'b1;
    #(Settle) engine.ok_sync = 1'b0;
  end

  initial begin
    string path;
    cmp_p = 1'b0;
    cmp_n = 1'b0;
    if ($value$plusargs("params=%s", path)) load(path);
  end

  // Parse one parameter file
  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Move position past a run of digits and return how many there were
  function automatic int skip_digits(input string text, inout int position);
    int count = 0;
    while (position < text.len() && is_digit(text.getc(position))) begin
      position++;
      count++;
    end
    return count;
  endfunction

  // Move position past a sign, if there is one
  function automatic void skip_sign(input string text, inout int position);
    if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-")) position++;
  endfunction

  function automatic bit is_number(input string text);
    int position = 0;
    int digits;
    skip_sign(text, position);
    digits = skip_digits(text, position);
    if (position < text.len() && text.getc(position) == ".") begin
      position++;
      digits += skip_digits(text, position);
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text.getc(position) == "e" || text.getc(position) == "E")) begin
      position++;
      skip_sign(text, position);
      if (skip_digits(text, position) == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic void split(input string line, output string words[$]);
    int start = -1;
    words = {};
    for (int position = 0; position <= line.len(); position++) begin
      byte character;
      character = position < line.len() ? line.getc(position) : " ";
      if (character == "#") character = " ";
      if (is_space(character)) begin
        if (start >= 0) words.push_back(line.substr(start, position - 1));
        start = -1;
        if (position < line.len() && line.getc(position) == "#") break;
      end else if (start < 0) start = position;
    end
  endfunction

  function automatic void expect_count(input string path, input int line_number, input string key,
                                       input int count, input int wanted);
    if (count != wanted)
      $fatal(1, "%s:%0d: %s takes %0d values, found %0d", path, line_number, key, wanted, count);
  endfunction

  function automatic bit known(input string keys[], input string key);
    foreach (keys[index]) if (keys[index] == key) return 1'b1;
    return 1'b0;
  endfunction

  task automatic load(input string path);
    int file;
    int line_number = 0;
    string line;
    string words[$];
    real values[$];
    bit seen[string];
    string required[] = '{"trip_mv", "noise_mv", "delay_mv", "delay_ns", "clear_ns", "cap_p_ff",
                          "cap_n_ff", "cap_top_ff", "vref_v", "vcm_v", "seed"};

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);
    loaded = 1'b0;
    delay_mv = {};
    delay_ns = {};

    while ($fgets(line, file) > 0) begin
      string key;
      line_number++;
      split(line, words);
      if (words.size() == 0) continue;
      key = words.pop_front();
      if (!known(required, key)) $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, key);
      if (seen.exists(key)) $fatal(1, "%s:%0d: %s given twice", path, line_number, key);
      seen[key] = 1'b1;
      values = {};
      foreach (words[index]) begin
        if (!is_number(words[index]))
          $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, words[index]);
        values.push_back(words[index].atoreal());
      end

      case (key)
        "trip_mv": begin
          expect_count(path, line_number, key, values.size(), TrimCodes);
          foreach (trip_mv[index]) trip_mv[index] = values[index];
        end
        "noise_mv": begin
          expect_count(path, line_number, key, values.size(), 1);
          noise_mv = values[0];
        end
        "delay_mv": begin
          if (values.size() < 1) $fatal(1, "%s:%0d: delay_mv has no values", path, line_number);
          delay_mv = values;
        end
        "delay_ns": begin
          if (values.size() < 1) $fatal(1, "%s:%0d: delay_ns has no values", path, line_number);
          delay_ns = values;
        end
        "clear_ns": begin
          expect_count(path, line_number, key, values.size(), 1);
          clear_ns = values[0];
        end
        "cap_p_ff": begin
          expect_count(path, line_number, key, values.size(), Bits + 1);
          foreach (cap_p_ff[index]) cap_p_ff[index] = values[index];
        end
        "cap_n_ff": begin
          expect_count(path, line_number, key, values.size(), Bits + 1);
          foreach (cap_n_ff[index]) cap_n_ff[index] = values[index];
        end
        "cap_top_ff": begin
          expect_count(path, line_number, key, values.size(), 2);
          cap_top_ff[0] = values[0];
          cap_top_ff[1] = values[1];
        end
        "vref_v": begin
          expect_count(path, line_number, key, values.size(), 1);
          vref_v = values[0];
        end
        "vcm_v": begin
          expect_count(path, line_number, key, values.size(), 1);
          vcm_v = values[0];
        end
        "seed": begin
          expect_count(path, line_number, key, values.size(), 1);
          if (values[0] < 0.0 || values[0] > 4294967295.0 || values[0] != $floor(values[0]))
            $fatal(1, "%s:%0d: seed must be an integer from 0 to 4294967295", path, line_number);
          seed = longint'(values[0]);
        end
        default: ;
      endcase
    end
    $fclose(file);

    // Check the whole set
    foreach (required[index])
      if (!seen.exists(required[index])) $fatal(1, "%s: %s is missing", path, required[index]);
    if (delay_mv.size() != delay_ns.size())
      $fatal(1, "%s: delay_mv has %0d points and delay_ns %0d", path, delay_mv.size(), delay_ns.size());
    foreach (delay_mv[index]) begin
      if (delay_mv[index] <= 0.0) $fatal(1, "%s: delay_mv must be positive", path);
      if (index > 0 && delay_mv[index] <= delay_mv[index-1])
        $fatal(1, "%s: delay_mv must increase", path);
      if (delay_ns[index] <= Settle) $fatal(1, "%s: delay_ns must be positive", path);
    end
    if (noise_mv < 0.0) $fatal(1, "%s: noise_mv is negative", path);
    if (clear_ns < 0.0) $fatal(1, "%s: clear_ns is negative", path);
    for (int index = 0; index <= Bits; index++)
      if (cap_p_ff[index] <= 0.0 || cap_n_ff[index] <= 0.0)
        $fatal(1, "%s: every group capacitance must be positive", path);
    if (cap_top_ff[0] < 0.0 || cap_top_ff[1] < 0.0) $fatal(1, "%s: cap_top_ff is negative", path);
    if (vref_v <= 0.0) $fatal(1, "%s: vref_v must be positive", path);

    noise_state = seed;
    loaded = 1'b1;
    $display("model: parameters from %s, seed %0d", path, seed);
  endtask

  // Draw the comparator noise
  // splitmix64 keeps the sequence the same in every simulator and run.
  function automatic real uniform();
    longint unsigned mixed;
    noise_state = noise_state + 64'h9E3779B97F4A7C15;
    mixed = noise_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.14159265358979323846 * uniform();
    return radius * $cos(angle);
  endfunction

  // Interpolate the delay on a log scale of overdrive
  function automatic real delay_at(input real overdrive);
    int last = delay_mv.size() - 1;
    if (overdrive <= delay_mv[0]) return delay_ns[0];
    if (overdrive >= delay_mv[last]) return delay_ns[last];
    for (int index = 0; index < last; index++)
      if (overdrive <= delay_mv[index+1]) begin
        real fraction;
        fraction = ($ln(overdrive) - $ln(delay_mv[index]))
                 / ($ln(delay_mv[index+1]) - $ln(delay_mv[index]));
        return delay_ns[index] + fraction * (delay_ns[index+1] - delay_ns[index]);
      end
    return delay_ns[last];
  endfunction

  // Share charge on the top plates
  function automatic void share_charge();
    real charge_p, charge_n, total_p, total_n;
    if (sample || cal) begin
      topp = vcm_v;
      topn = vcm_v;
      return;
    end
    charge_p = cap_p_ff[Bits] * (0.0 - held_p);
    charge_n = cap_n_ff[Bits] * (vref_v - held_n);
    total_p = cap_p_ff[Bits] + cap_top_ff[0];
    total_n = cap_n_ff[Bits] + cap_top_ff[1];
    for (int bit_index = 0; bit_index < Bits; bit_index++) begin
      charge_p += cap_p_ff[bit_index] * ((d[bit_index] ? vref_v : 0.0) - held_p);
      charge_n += cap_n_ff[bit_index] * ((d[bit_index] ? 0.0 : vref_v) - held_n);
      total_p += cap_p_ff[bit_index];
      total_n += cap_n_ff[bit_index];
    end
    topp = vcm_v + charge_p / total_p;
    topn = vcm_v + charge_n / total_n;
  endfunction

  // Hold the inputs on the bottom plates
  always @(negedge sample) begin
    held_p = vinp;
    held_n = vinn;
  end

  // Decide after the comparator delay
  // The decision waits 1 ps after go rises, so sample, cal and the held
  // inputs of the same edge have settled whatever the event order. A
  // powered-down comparator (pd high) never decides.
  task automatic decide(input int unsigned id);
    real level, threshold, overdrive;
    bit positive;
    #(Settle);
    if (!go || pd || id != arm) return;
    if (!loaded) $fatal(1, "model: go rose with no parameters loaded (+params=PATH)");

    share_charge();
    noise_last_mv = noise_mv * gaussian();
    level = (topn - topp) * 1000.0;
    threshold = trip_mv[trim] + noise_last_mv;
    positive = level > threshold;
    overdrive = positive ? level - threshold : threshold - level;

    // verilator lint_off ZERODLY
    #(delay_at(overdrive) - Settle);
    // verilator lint_on ZERODLY
    if (!go || id != arm) return;
    if (positive) cmp_p = 1'b1;
    else cmp_n = 1'b1;
  endtask

  task automatic clear(input int unsigned id);
    // verilator lint_off ZERODLY
    if (clear_ns > 0.0) #(clear_ns);
    // verilator lint_on ZERODLY
    if (id == arm) begin
      cmp_p = 1'b0;
      cmp_n = 1'b0;
    end
  endtask

  always @(posedge go) begin
    arm++;
    fork
      automatic int unsigned id = arm;
      decide(id);
    join_none
  end

  always @(negedge go)
    fork
      automatic int unsigned id = arm;
      clear(id);
    join_none

endmodule
