// Real-number model of the CEDRO oscillator, stepped one half period at a time.
`timescale 1fs/1fs

module cedro_model (
  input  real  vdd,
  input  real  vtst,
  input  logic hold,
  output logic clk,
  output logic state_b,
  output real  vint,
  output int   halves,       // half periods completed
  output real  edge_time,    // end of the last half period (s), not quantised
  output real  half_period,  // last half period (s)
  output real  vth,          // threshold of the last crossing
  output real  v_held,       // last held sample
  output logic loaded        // parameter file read
);

  // PARAMETER TABLE
  localparam int SUPPLY = 0, VREF_RATIO = 1, TH_VDD = 2, TH_INT = 3, TH_TST = 4;
  localparam int TAU_A = 5, TAU_B = 6, V0_A = 7, V0_B = 8, CMP_SLOPE = 9, CMP_DELAY = 10;
  localparam int CMP_OFFSET = 11, T_TRACK = 12, T_LAG = 13, T_SKEW = 14, V_INJ_A = 15, V_INJ_B = 16;
  localparam int CS_CI = 17, OTA_GAIN = 18, OTA_OFFSET = 19, VINT_MID = 20, Q_SUM_A = 21, Q_SUM_B = 22;
  localparam int VREF_SHIFT = 23, VINT_HOLD = 24;
  localparam int RAMP_NOISE = 25, NOISE_WHITE = 26, NOISE_CORNER = 27, NOISE_LOWEST = 28;
  localparam int SEED = 29, VINT_START = 30;
  localparam int RUN_VDD = 31, RUN_HALVES = 32, RUN_HOLD = 33, RUN_VTST = 34;
  localparam int RUN_STEP_TIME = 35, RUN_STEP_SIZE = 36, RUN_RELEASE_TIME = 37;
  localparam int NAMES = 38;
  localparam int POINTS = 16;                  // longest delay table
  localparam int ONE = 0, THREE = 1, EITHER = 2, TABLE = 3, CONTROL = 4;   // value counts of a name

  string names [NAMES];
  int    kinds [NAMES];
  int    counts [NAMES];
  real   values [NAMES][POINTS];

  string tokens [POINTS + 2];
  int    token_count;

  // STATE
  localparam int POLES = 40;
  localparam real PI = 3.14159265358979323846;

  longint unsigned rng_state;
  int  poles;
  real pole_gain [POLES];
  real pole_drive [POLES];
  real pole_state [POLES];
  real supply;                                 // vdd of the current half period

  function automatic void define(int index, string name, int kind);
    names[index] = name;
    kinds[index] = kind;
    counts[index] = 0;
  endfunction

  function automatic void define_names();
    define(SUPPLY, "supply", THREE);
    define(VREF_RATIO, "vref_ratio", EITHER);
    define(TH_VDD, "th_vdd", EITHER);
    define(TH_INT, "th_int", EITHER);
    define(TH_TST, "th_tst", EITHER);
    define(TAU_A, "tau_a", EITHER);
    define(TAU_B, "tau_b", EITHER);
    define(V0_A, "v0_a", EITHER);
    define(V0_B, "v0_b", EITHER);
    define(CMP_SLOPE, "cmp_slope", TABLE);
    define(CMP_DELAY, "cmp_delay", TABLE);
    define(CMP_OFFSET, "cmp_offset", EITHER);
    define(T_TRACK, "t_track", EITHER);
    define(T_LAG, "t_lag", EITHER);
    define(T_SKEW, "t_skew", EITHER);
    define(V_INJ_A, "v_inj_a", EITHER);
    define(V_INJ_B, "v_inj_b", EITHER);
    define(CS_CI, "cs_ci", EITHER);
    define(OTA_GAIN, "ota_gain", EITHER);
    define(OTA_OFFSET, "ota_offset", EITHER);
    define(VINT_MID, "vint_mid", EITHER);
    define(Q_SUM_A, "q_sum_a", EITHER);
    define(Q_SUM_B, "q_sum_b", EITHER);
    define(VREF_SHIFT, "vref_shift", EITHER);
    define(VINT_HOLD, "vint_hold", EITHER);
    define(RAMP_NOISE, "ramp_noise", ONE);
    define(NOISE_WHITE, "noise_white", ONE);
    define(NOISE_CORNER, "noise_corner", ONE);
    define(NOISE_LOWEST, "noise_lowest", ONE);
    define(SEED, "seed", ONE);
    define(VINT_START, "vint_start", ONE);
    define(RUN_VDD, "run_vdd", CONTROL);
    define(RUN_HALVES, "run_halves", CONTROL);
    define(RUN_HOLD, "run_hold", CONTROL);
    define(RUN_VTST, "run_vtst", CONTROL);
    define(RUN_STEP_TIME, "run_step_time", CONTROL);
    define(RUN_STEP_SIZE, "run_step_size", CONTROL);
    define(RUN_RELEASE_TIME, "run_release_time", CONTROL);
  endfunction

  function automatic int index_of(string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  // Run controls belong to the bench, which reads them through these two functions.
  function automatic bit given(string name);
    int index = index_of(name);
    return index >= 0 && counts[index] > 0;
  endfunction

  function automatic real setting(string name);
    int index = index_of(name);
    if (index < 0 || counts[index] == 0) $fatal(1, "cedro_model: no %s in the parameter file", name);
    return values[index][0];
  endfunction

  // FILE PARSING
  function automatic bit blank(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic void split(string line);
    int first;
    int i = 0;
    token_count = 0;
    while (i < line.len()) begin
      if (blank(line[i])) i = i + 1;
      else begin
        first = i;
        while (i < line.len() && !blank(line[i])) i = i + 1;
        if (token_count < POINTS + 2) tokens[token_count] = line.substr(first, i - 1);
        token_count = token_count + 1;
      end
    end
  endfunction

  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i = i + 1;
    while (i < text.len() && digit(text[i])) begin i = i + 1; digits = digits + 1; end
    if (i < text.len() && text[i] == ".") begin
      i = i + 1;
      while (i < text.len() && digit(text[i])) begin i = i + 1; digits = digits + 1; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i = i + 1;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i = i + 1;
      digits = 0;
      while (i < text.len() && digit(text[i])) begin i = i + 1; digits = digits + 1; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic void store(string path, int number);
    string name = tokens[0];
    int index = index_of(name);
    int count = token_count - 1;
    string text;
    real value;
    if (index < 0) $fatal(1, "%s:%0d: unknown name %s", path, number, name);
    if (counts[index] != 0) $fatal(1, "%s:%0d: %s given twice", path, number, name);
    case (kinds[index])
      THREE: if (count != 3) $fatal(1, "%s:%0d: %s needs 3 values", path, number, name);
      EITHER: if (count != 1 && count != 3) $fatal(1, "%s:%0d: %s needs 1 or 3 values", path, number, name);
      TABLE: if (count < 5 || count > POINTS) $fatal(1, "%s:%0d: %s needs 5 to %0d values", path, number, name, POINTS);
      default: if (count != 1) $fatal(1, "%s:%0d: %s needs 1 value", path, number, name);
    endcase
    // Icarus needs the token and its value in plain variables here.
    for (int i = 1; i <= count; i++) begin
      text = tokens[i];
      if (!is_number(text)) $fatal(1, "%s:%0d: %s is not a number", path, number, text);
      value = text.atoreal();
      values[index][i - 1] = value;
    end
    counts[index] = count;
  endfunction

  function automatic void check(string path);
    for (int i = 0; i < NAMES; i++)
      if (kinds[i] != CONTROL && counts[i] == 0) $fatal(1, "%s: no %s", path, names[i]);
    if (counts[CMP_SLOPE] != counts[CMP_DELAY]) $fatal(1, "%s: cmp_slope and cmp_delay differ in length", path);
    if (!(values[SUPPLY][0] < values[SUPPLY][1] && values[SUPPLY][1] < values[SUPPLY][2]))
      $fatal(1, "%s: the supplies must rise", path);
    if (!(values[CMP_SLOPE][0] > 0.0)) $fatal(1, "%s: cmp_slope must be positive", path);
    for (int i = 1; i < counts[CMP_SLOPE]; i++)
      if (!(values[CMP_SLOPE][i] > values[CMP_SLOPE][i - 1])) $fatal(1, "%s: cmp_slope must rise", path);
  endfunction

  task automatic read_parameters(string path);
    reg [8*1024-1:0] buffer;                   // Icarus 12 reads lines only into a vector
    string line;
    int handle;
    int number = 0;
    define_names();
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cedro_model: cannot open %s", path);
    while (!$feof(handle)) begin
      buffer = '0;
      if ($fgets(buffer, handle) != 0) begin
        number = number + 1;
        line = string'(buffer);
        split(line);
        if (token_count > POINTS + 1) $fatal(1, "%s:%0d: too many values", path, number);
        if (token_count > 0) store(path, number);
      end
    end
    $fclose(handle);
    check(path);
  endtask

  // SUPPLY INTERPOLATION
  function automatic real at(int index);
    real x0 = values[SUPPLY][0];
    real x1 = values[SUPPLY][1];
    real x2 = values[SUPPLY][2];
    if (counts[index] == 1) return values[index][0];
    return values[index][0] * ((supply - x1) * (supply - x2) / ((x0 - x1) * (x0 - x2)))
         + values[index][1] * ((supply - x0) * (supply - x2) / ((x1 - x0) * (x1 - x2)))
         + values[index][2] * ((supply - x0) * (supply - x1) / ((x2 - x0) * (x2 - x1)));
  endfunction

  function automatic real cmp_delay(real slope);
    int last = counts[CMP_SLOPE] - 1;
    real x = $ln(slope);
    real x0, x1;
    if (slope <= values[CMP_SLOPE][0]) return values[CMP_DELAY][0];
    if (slope >= values[CMP_SLOPE][last]) return values[CMP_DELAY][last];
    for (int i = 1; i <= last; i++) begin
      if (slope <= values[CMP_SLOPE][i]) begin
        x0 = $ln(values[CMP_SLOPE][i - 1]);
        x1 = $ln(values[CMP_SLOPE][i]);
        return values[CMP_DELAY][i - 1] + (values[CMP_DELAY][i] - values[CMP_DELAY][i - 1]) * (x - x0) / (x1 - x0);
      end
    end
    return values[CMP_DELAY][last];
  endfunction

  // NOISE
  // xorshift64* and Box-Muller, so that Icarus and Verilator draw the same sequence.
  function automatic real uniform();
    longint unsigned word;
    rng_state = rng_state ^ (rng_state >> 12);
    rng_state = rng_state ^ (rng_state << 25);
    rng_state = rng_state ^ (rng_state >> 27);
    word = rng_state * 64'h2545F4914F6CDD1D;
    return (real'(word >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // The 1/f part is a sum of first-order lowpass sequences, three poles a decade from
  // noise_lowest up to half the crossing rate, each with the variance that gives the
  // white density at noise_corner.
  function automatic void start_noise();
    real white = values[NOISE_WHITE][0];
    real corner = values[NOISE_CORNER][0];
    real half_nominal = at(TAU_A) * $ln(1.0 / (1.0 - at(VREF_RATIO)));
    real ratio = $exp($ln(10.0) / 3.0);
    real frequency = values[NOISE_LOWEST][0];
    real rms, gain;
    rng_state = 64'h9E3779B97F4A7C15 * (longint'(values[SEED][0]) + 1);
    poles = 0;
    if (white <= 0.0 || corner <= 0.0 || frequency <= 0.0) return;
    rms = $sqrt(2.0 * white * white * half_nominal * corner * $ln(ratio));
    while (frequency < 0.5 / half_nominal && poles < POLES) begin
      gain = $exp(-2.0 * PI * frequency * half_nominal);
      pole_gain[poles] = gain;
      pole_drive[poles] = rms * $sqrt(1.0 - gain * gain);
      pole_state[poles] = rms * gaussian();
      poles++;
      frequency = frequency * ratio;
    end
  endfunction

  function automatic real threshold_noise();
    real sum;
    if (values[NOISE_WHITE][0] <= 0.0) return 0.0;
    sum = values[NOISE_WHITE][0] * gaussian();
    for (int i = 0; i < poles; i++) begin
      pole_state[i] = pole_gain[i] * pole_state[i] + pole_drive[i] * gaussian();
      sum += pole_state[i];
    end
    return sum;
  endfunction

  function automatic real ramp_noise();
    return values[RAMP_NOISE][0] > 0.0 ? values[RAMP_NOISE][0] * gaussian() : 0.0;
  endfunction

  // TRANSFER
  function automatic void transfer(real sample, real sign, real charge);
    real ratio = at(CS_CI);
    real gain = at(OTA_GAIN);
    real v_sum = at(VREF_RATIO) * supply + at(VREF_SHIFT) + sign * at(OTA_OFFSET) - (vint - at(VINT_MID)) / gain;
    vint = vint - ratio * (sample - v_sum + charge) / (1.0 + (1.0 + ratio) / gain);
    if (vint < 0.0) vint = 0.0;
    if (vint > supply) vint = supply;
  endfunction

  // HALF PERIODS
  initial begin
    string path;
    bit held, side_b;
    real sign, threshold, level_noise, level, tau, start, crossing, sample, held_value, next_half;

    clk = 1'b1;
    state_b = 1'b0;
    loaded = 1'b0;
    halves = 0;
    edge_time = 0.0;
    half_period = 0.0;
    vth = 0.0;
    v_held = 0.0;
    vint = 0.0;
    if (!$value$plusargs("run=%s", path)) $fatal(1, "cedro_model: no +run=FILE");
    read_parameters(path);
    vint = values[VINT_START][0];
    loaded = 1'b1;

    wait (vdd > 0.0);
    supply = vdd;
    start_noise();
    edge_time = $realtime * 1.0e-15;

    forever begin
      // crossing and sample, from the inputs at the start of the half period
      supply = vdd;
      held = hold === 1'b1;
      side_b = state_b;
      sign = side_b ? -1.0 : 1.0;
      if (held) vint = at(VINT_HOLD);
      threshold = at(TH_VDD) * supply + at(TH_INT) * vint + at(TH_TST) * vtst + at(CMP_OFFSET) + threshold_noise();
      level_noise = ramp_noise();
      tau = at(side_b ? TAU_B : TAU_A);
      start = at(side_b ? V0_B : V0_A);
      level = threshold - level_noise;
      if (!(level > start && level < supply))
        $fatal(1, "cedro_model: half period %0d, threshold %g V outside the ramp", halves, level);
      crossing = tau * $ln((supply - start) / (supply - level));
      sample = crossing + cmp_delay((supply - threshold) / tau) + at(T_TRACK);
      held_value = supply - (supply - start) * $exp(-(sample - at(T_LAG)) / tau)
                 + level_noise + at(side_b ? V_INJ_B : V_INJ_A);
      next_half = sample + at(T_SKEW);

      // Each edge is placed from the unquantised edge time, so the rounding to 1 fs never accumulates.
      #((edge_time + next_half) * 1.0e15 - $realtime);

      edge_time = edge_time + next_half;
      half_period = next_half;
      vth = threshold;
      v_held = held_value;
      if (!held) transfer(held_value, sign, at(side_b ? Q_SUM_B : Q_SUM_A));
      clk = ~clk;
      state_b = ~state_b;
      halves = halves + 1;
    end
  end

endmodule
