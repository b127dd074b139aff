// Ten-bit pipeline of model stages with an ideal back end, calibrated by the gain-search engine.
`timescale 1ns / 1ps
module pipeline_tb;

  localparam int STAGES = 8;
  localparam int WIDTH = 16;
  localparam int CODE_WIDTH = 18;
  localparam int FRACTION = 6;
  localparam int PAIRS_LOG2 = 6;
  localparam int PAIRS = 1 << PAIRS_LOG2;
  localparam int ONE = 1 << FRACTION;             // one back-end LSB in word units
  localparam real NUDGE = 1.0e-7;                 // V either side of the threshold
  localparam real AMPLITUDE_DBFS = -0.5;
  localparam real TWO_PI = 6.283185307179586;
  localparam int SEARCH_CYCLES_MAX = WIDTH * (PAIRS + 2) + 8;

  // STAGES
  logic sample[1:STAGES];
  real stage_in[1:STAGES];
  int decision[1:STAGES];
  real stage_out[1:STAGES];
  int flash_code;

  for (genvar index = 1; index <= STAGES; index++) begin : stages
    stage #(.INDEX(index)) model (
        .sample(sample[index]),
        .vin(stage_in[index]),
        .decision(decision[index]),
        .vout(stage_out[index])
    );
  end

  // ENGINE
  logic clk = 0;
  logic rst_n = 0;
  logic start = 0;
  logic [WIDTH-1:0] init_word = '0;
  logic pair_request;
  logic pair_valid = 0;
  logic signed [CODE_WIDTH-1:0] code_below = '0;
  logic signed [CODE_WIDTH-1:0] code_above = '0;
  logic busy;
  logic done;
  logic [WIDTH-1:0] gain_word;

  gain_search #(.WIDTH(WIDTH), .CODE_WIDTH(CODE_WIDTH), .PAIRS_LOG2(PAIRS_LOG2)) engine (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .init_word(init_word),
      .pair_request(pair_request),
      .pair_valid(pair_valid),
      .code_below(code_below),
      .code_above(code_above),
      .busy(busy),
      .done(done),
      .gain_word(gain_word)
  );

  int word[1:STAGES];

  task automatic tick();
    #5 clk = 1;
    #5 clk = 0;
  endtask

  // CONVERSION
  // Stages from first on convert in turn; dither is added to the residue of stage first.
  task automatic convert(input int first, input real vin, input real dither);
    real vref = stages[1].model.vref;
    real flash_in;
    for (int index = first; index <= STAGES; index++) begin
      if (index == first) stage_in[index] = vin;
      else if (index == first + 1) stage_in[index] = stage_out[index - 1] + dither;
      else stage_in[index] = stage_out[index - 1];
      #1 sample[index] = 1;
      #1 sample[index] = 0;
    end
    flash_in = stage_out[STAGES] + (first == STAGES ? dither : 0.0);
    flash_code = int'(flash_in > -vref / 2.0) + int'(flash_in > 0.0) + int'(flash_in > vref / 2.0);
  endtask

  // stages after the given one and the flash, in word units
  function automatic int backend_code(int after);
    int code = flash_code * ONE;
    for (int index = after + 1; index <= STAGES; index++) code += decision[index] * word[index];
    return code;
  endfunction

  // GAIN SEARCH, FROM THE BACK
  task automatic calibrate(input int index);
    real upper = stages[1].model.threshold + stages[1].model.offset_high;
    real ratio = stages[1].model.ratio;
    real vref = stages[1].model.vref;
    real span;
    real dither;
    int accepted = 0;
    int cycles = 0;
    int below;

    // one back-end LSB referred to this stage's output
    if (index == STAGES) span = vref / 2.0;
    else span = ratio * vref / ((1.0 + ratio) * real'(word[index + 1]) / real'(ONE));

    init_word = WIDTH'(word[index]);
    start = 1;
    tick();
    start = 0;
    while (!done || busy) begin
      pair_valid = 0;
      if (pair_request) begin
        dither = ((real'(accepted % PAIRS) + 0.5) / real'(PAIRS) - 0.5) * span;
        convert(index, upper - NUDGE, dither);
        if (decision[index] != 0) $fatal(1, "stage %0d decided %0d below its threshold", index, decision[index]);
        below = backend_code(index);
        convert(index, upper + NUDGE, dither);
        if (decision[index] != 1) $fatal(1, "stage %0d decided %0d above its threshold", index, decision[index]);
        code_below = CODE_WIDTH'(below);
        code_above = CODE_WIDTH'(backend_code(index));
        pair_valid = 1;
        accepted++;
      end
      tick();
      cycles++;
      if (cycles > SEARCH_CYCLES_MAX) $fatal(1, "the search of stage %0d did not finish in %0d cycles", index, cycles);
    end
    pair_valid = 0;
    word[index] = int'(gain_word);
  endtask

  initial begin
    string codes_path;
    string words_path;
    int codes_file;
    int words_file;
    int samples;
    int cycles;
    int calibrate_words;
    real amplitude;
    int code;

    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "pipeline_tb: no +samples=N");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "pipeline_tb: no +cycles=M");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "pipeline_tb: no +codes=<file>");
    if (!$value$plusargs("words=%s", words_path)) $fatal(1, "pipeline_tb: no +words=<file>");
    if (!$value$plusargs("calibrate=%d", calibrate_words)) calibrate_words = 1;
    if (samples < 16 || cycles < 1 || 2 * cycles >= samples)
      $fatal(1, "pipeline_tb: %0d cycles in %0d samples is no record below Nyquist", cycles, samples);
    foreach (sample[index]) sample[index] = 0;

    // ideal weights, 2^(9 - k) LSBs
    for (int index = 1; index <= STAGES; index++) word[index] = ONE << (STAGES + 1 - index);

    // parameters are read at time 0
    #1 rst_n = 0;
    tick();
    rst_n = 1;
    tick();
    if (calibrate_words != 0)
      for (int index = STAGES; index >= 1; index--) calibrate(index);

    words_file = $fopen(words_path, "w");
    if (words_file == 0) $fatal(1, "pipeline_tb: cannot write '%s'", words_path);
    for (int index = 1; index <= STAGES; index++) $fdisplay(words_file, "%0d", word[index]);
    $fclose(words_file);

    // COHERENT SINE
    amplitude = stages[1].model.vref * 10.0 ** (AMPLITUDE_DBFS / 20.0);
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "pipeline_tb: cannot write '%s'", codes_path);
    for (int count = 0; count < samples; count++) begin
      convert(1, amplitude * $sin(TWO_PI * real'(cycles) * real'(count) / real'(samples)), 0.0);
      code = backend_code(0);
      $fdisplay(codes_file, "%.6f", real'(code) / real'(ONE));
    end
    $fclose(codes_file);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
