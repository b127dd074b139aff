// Real-number model of the 1.5-bit flip-around residue stage, with its parameters read from a text file.
`timescale 1ns / 1ps
module stage #(
    parameter int INDEX = 0  // position in the pipeline, mixed into the noise seed
) (
    input  logic sample,     // the stage samples vin and decides on the rising edge
    input  real  vin,        // differential input (V)
    output int   decision,   // D = -1, 0, +1
    output real  vout        // differential residue (V), held until the next sample
);

  localparam int GAIN_POINTS_MAX = 16;
  localparam int SOLVE_ITERATIONS = 6;
  localparam int TOKENS_MAX = 4;
  localparam real TWO_PI = 6.283185307179586;
  localparam real TWO_POW_53 = 9007199254740992.0;

  // PARAMETERS
  real ratio;
  real vref;
  real threshold;
  real offset_high;
  real offset_low;
  real offset;
  real noise;
  longint seed;
  real gain_voltage[GAIN_POINTS_MAX];
  real gain_factor[GAIN_POINTS_MAX];
  int gain_points;
  bit loaded;

  int run_seed;
  logic [63:0] noise_state;

  // LINE TOKENS
  // Lines are split by character index, because substr() returns an empty string in Verilator 5.046.
  // Numbers are checked character by character and then read with $sscanf.

  // Icarus reads "\r" as a plain r, so the blanks are given by code.
  function automatic bit is_blank(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_number(string line, int first, int last);
    int position = first;
    int digits = 0;
    if (line[position] == "+" || line[position] == "-") position++;
    while (position <= last && is_digit(line[position])) begin
      position++;
      digits++;
    end
    if (position <= last && line[position] == ".") begin
      position++;
      while (position <= last && is_digit(line[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position <= last && (line[position] == "e" || line[position] == "E")) begin
      position++;
      digits = 0;
      if (position <= last && (line[position] == "+" || line[position] == "-")) position++;
      while (position <= last && is_digit(line[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == last + 1;
  endfunction

  function automatic bit token_is(string line, int first, int last, string name);
    if (last - first + 1 != name.len()) return 0;
    for (int index = 0; index < name.len(); index++)
      if (line[first + index] != name[index]) return 0;
    return 1;
  endfunction

  // KEYS
  localparam int KEYS = 8;

  function automatic string key_name(int index);
    case (index)
      0: return "ratio";
      1: return "vref";
      2: return "threshold";
      3: return "offset_high";
      4: return "offset_low";
      5: return "offset";
      6: return "noise";
      default: return "seed";
    endcase
  endfunction

  function automatic int key_index(string line, int first, int last);
    for (int index = 0; index < KEYS; index++)
      if (token_is(line, first, last, key_name(index))) return index;
    return -1;
  endfunction

  // FILE
  task automatic load(input string path);
    int file;
    int line_number;
    int found;
    string line;
    string key;
    bit given[KEYS];
    int token_first[TOKENS_MAX];
    int token_last[TOKENS_MAX];
    int tokens;
    int position;
    int values_read;
    real first_value;
    real second_value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "stage %0d: cannot open the parameter file '%s'", INDEX, path);
    gain_points = 0;
    foreach (given[index]) given[index] = 0;
    line_number = 0;

    while ($fgets(line, file) > 0) begin
      line_number++;

      tokens = 0;
      position = 0;
      while (position < line.len() && line[position] != "#") begin
        if (is_blank(line[position])) begin
          position++;
        end else begin
          if (tokens == TOKENS_MAX)
            $fatal(1, "%s:%0d: too many fields", path, line_number);
          token_first[tokens] = position;
          while (position < line.len() && !is_blank(line[position]) && line[position] != "#")
            position++;
          token_last[tokens] = position - 1;
          tokens++;
        end
      end
      if (tokens == 0) continue;

      for (int index = 1; index < tokens; index++)
        if (!is_number(line, token_first[index], token_last[index]))
          $fatal(1, "%s:%0d: field %0d is not a number", path, line_number, index + 1);
      // Ask for exactly the fields found, because a line that ends before the format makes
      // $sscanf return -1 in Verilator.
      if (tokens == 1) values_read = $sscanf(line, "%s", key);
      else if (tokens == 2) values_read = $sscanf(line, "%s %f", key, first_value);
      else values_read = $sscanf(line, "%s %f %f", key, first_value, second_value);
      if (values_read != tokens)
        $fatal(1, "%s:%0d: the line was not read (%0d of %0d fields)", path, line_number,
               values_read, tokens);

      if (token_is(line, token_first[0], token_last[0], "gain")) begin
        if (tokens != 3)
          $fatal(1, "%s:%0d: gain takes an output voltage and a gain factor", path, line_number);
        if (gain_points == GAIN_POINTS_MAX)
          $fatal(1, "%s:%0d: more than %0d gain lines", path, line_number, GAIN_POINTS_MAX);
        if (gain_points > 0 && first_value <= gain_voltage[gain_points - 1])
          $fatal(1, "%s:%0d: gain voltages must ascend", path, line_number);
        if (second_value <= 0.0)
          $fatal(1, "%s:%0d: a gain factor must be positive", path, line_number);
        gain_voltage[gain_points] = first_value;
        gain_factor[gain_points] = second_value;
        gain_points++;
        continue;
      end

      if (tokens != 2) $fatal(1, "%s:%0d: %s takes one value", path, line_number, key);
      found = key_index(line, token_first[0], token_last[0]);
      if (found < 0) $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, key);
      if (given[found]) $fatal(1, "%s:%0d: %s is given twice", path, line_number, key);
      given[found] = 1;
      case (found)
        0: ratio = first_value;
        1: vref = first_value;
        2: threshold = first_value;
        3: offset_high = first_value;
        4: offset_low = first_value;
        5: offset = first_value;
        6: noise = first_value;
        default: begin
          if (first_value < 0.0 || first_value > 4.0e15 || first_value != $floor(first_value))
            $fatal(1, "%s:%0d: seed must be a whole number from 0 to 4e15", path, line_number);
          seed = longint'(first_value);
        end
      endcase
    end
    $fclose(file);

    for (int index = 0; index < KEYS; index++)
      if (!given[index]) $fatal(1, "%s: no %s line", path, key_name(index));
    if (gain_points < 2) $fatal(1, "%s: %0d gain lines, at least 2 are needed", path, gain_points);
    if (ratio <= 0.0 || vref <= 0.0 || threshold < 0.0 || noise < 0.0)
      $fatal(1, "%s: ratio and vref must be positive, threshold and noise not negative", path);

    noise_state = mix(mix(mix(64'(seed)) ^ 64'(run_seed)) ^ 64'(INDEX + 1));
    if (noise_state == 0) noise_state = 64'h9e3779b97f4a7c15;
    loaded = 1;
  endtask

  // NOISE
  // splitmix64 spreads the seed, xorshift64 runs the stream, Box-Muller makes it Gaussian.
  function automatic logic [63:0] mix(logic [63:0] value);
    logic [63:0] mixed = value + 64'h9e3779b97f4a7c15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    return mixed ^ (mixed >> 31);
  endfunction

  function automatic real uniform();
    noise_state = noise_state ^ (noise_state << 13);
    noise_state = noise_state ^ (noise_state >> 7);
    noise_state = noise_state ^ (noise_state << 17);
    return real'(noise_state[63:11]) / TWO_POW_53;
  endfunction

  function automatic real gaussian();
    real radius_draw = uniform();
    real angle_draw = uniform();
    return $sqrt(-2.0 * $ln(1.0 - radius_draw)) * $cos(TWO_PI * angle_draw);
  endfunction

  // GAIN AGAINST OUTPUT VOLTAGE
  function automatic real gain_at(real voltage);
    if (voltage <= gain_voltage[0]) return gain_factor[0];
    for (int index = 1; index < gain_points; index++)
      if (voltage < gain_voltage[index])
        return gain_factor[index - 1] + (gain_factor[index] - gain_factor[index - 1])
               * (voltage - gain_voltage[index - 1]) / (gain_voltage[index] - gain_voltage[index - 1]);
    return gain_factor[gain_points - 1];
  endfunction

  // A bench's own +seed moves every stage's stream; the file's seed stays the base.
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "stage %0d: no +params=<file>", INDEX);
    if (!$value$plusargs("seed=%d", run_seed)) run_seed = 0;
    load(path);
  end

  // CONVERSION
  always @(posedge sample) begin
    int decided;
    real ideal;
    real drawn;
    real settled;

    if (!loaded) $fatal(1, "stage %0d: sampled before its parameter file was read", INDEX);

    decided = int'(vin > threshold + offset_high) + int'(vin > -threshold + offset_low) - 1;
    ideal = (1.0 + ratio) * vin - real'(decided) * ratio * vref;
    drawn = noise * gaussian();

    // vout = G(vout) y + offset + n, solved by fixed-point steps; G changes little over the swing
    settled = ideal + offset + drawn;
    repeat (SOLVE_ITERATIONS) settled = gain_at(settled) * ideal + offset + drawn;

    decision <= decided;
    vout <= settled;
  end

endmodule
