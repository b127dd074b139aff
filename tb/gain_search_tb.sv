// Self-checking bench of the gain-search engine around one model stage and an ideal back end.
`timescale 1ns / 1ps
module gain_search_tb;

  localparam int WIDTH = 16;
  localparam int CODE_WIDTH = 18;
  localparam int FRACTION = 6;
  localparam int PAIRS_LOG2 = 6;
  localparam int PAIRS = 1 << PAIRS_LOG2;
  localparam int ONE = 1 << FRACTION;
  localparam int BACKEND_BITS = 9;
  localparam real NUDGE = 1.0e-7;                        // V either side of the threshold
  localparam int REPORTS_MAX = 20;

  // MODEL STAGE
  logic sample = 0;
  real stage_in = 0.0;
  int decision;
  real stage_out;

  stage #(.INDEX(1)) model (.sample(sample), .vin(stage_in), .decision(decision), .vout(stage_out));

  // ENGINE
  logic clk = 0;
  logic rst_n;
  logic start;
  logic [WIDTH-1:0] init_word;
  logic pair_request;
  logic pair_valid;
  logic signed [CODE_WIDTH-1:0] code_below;
  logic signed [CODE_WIDTH-1:0] code_above;
  logic busy;
  logic done;
  logic [WIDTH-1:0] gain_word;

  gain_search #(.WIDTH(WIDTH), .CODE_WIDTH(CODE_WIDTH), .PAIRS_LOG2(PAIRS_LOG2)) dut (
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

  // CHECKS
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= REPORTS_MAX) $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  task automatic tick();
    #5 clk = 1;
    #5 clk = 0;
  endtask

  // PAIR TABLE
  // With noise off every pair is fixed, so the pairs are converted once and the best word is exact.
  int below_code[PAIRS];
  int above_code[PAIRS];
  real best_word;

  function automatic int backend(real residue);
    real lsb = 2.0 * model.vref / real'(1 << BACKEND_BITS);
    return int'($floor(residue / lsb)) * ONE;
  endfunction

  task automatic convert(input real vin);
    stage_in = vin;
    #1 sample = 1;
    #1 sample = 0;
  endtask

  task automatic build_pairs();
    real upper = model.threshold + model.offset_high;
    real lsb = 2.0 * model.vref / real'(1 << BACKEND_BITS);
    real dither;
    longint jump_total = 0;
    for (int index = 0; index < PAIRS; index++) begin
      dither = ((real'(index) + 0.5) / real'(PAIRS) - 0.5) * lsb;
      convert(upper - NUDGE);
      check(decision == 0, "the model decides 0 just below its threshold");
      below_code[index] = backend(stage_out + dither);
      convert(upper + NUDGE);
      check(decision == 1, "the model decides 1 just above its threshold");
      above_code[index] = backend(stage_out + dither);
      jump_total += longint'(below_code[index]) - longint'(above_code[index]);
    end
    // the summed jump 64 w + sum(above - below) changes sign here
    best_word = real'(jump_total) / real'(PAIRS);
  endtask

  // SEARCH
  // valid_every: answer a request on one cycle in valid_every; stray: drive pair_valid with wrong
  // codes whenever no pair is requested; restart_at: pulse start at that cycle of the search.
  task automatic search(input logic [WIDTH-1:0] start_word, input int valid_every, input bit stray,
                        input int restart_at, input string name);
    int cycles_max = WIDTH * (valid_every * PAIRS + 2) + 8;
    int cycles = 0;
    int accepted = 0;
    int step_pairs = 0;
    int steps = 0;
    int done_rises = 0;
    bit request_before;
    bit done_before;
    logic [WIDTH-1:0] word_before;
    real distance;

    init_word = start_word;
    start = 1;
    tick();
    start = 0;
    init_word = ~start_word;
    check(busy && !done, {name, ": busy and not done after start"});
    check(gain_word == start_word, {name, ": the word is loaded from init_word"});

    while (busy && cycles <= cycles_max) begin
      pair_valid = 0;
      code_below = '0;
      code_above = '0;
      if (pair_request && cycles % valid_every == 0) begin
        pair_valid = 1;
        code_below = CODE_WIDTH'(below_code[accepted % PAIRS]);
        code_above = CODE_WIDTH'(above_code[accepted % PAIRS]);
      end else if (!pair_request && stray) begin
        pair_valid = 1;
        code_below = CODE_WIDTH'(-40000);
        code_above = CODE_WIDTH'(40000);
      end
      start = (cycles == restart_at);
      request_before = pair_request;
      done_before = done;
      word_before = gain_word;

      tick();
      cycles++;
      if (request_before && pair_valid) begin
        accepted++;
        step_pairs++;
      end
      if (done && !done_before) done_rises++;

      check(!pair_request || busy, {name, ": pair_request only while busy"});
      check(!(done && busy), {name, ": done and busy never together"});
      if (request_before && pair_request)
        check(gain_word == word_before, {name, ": the word holds while pairs are measured"});
      if (request_before && !pair_request) begin
        steps++;
        check(step_pairs == PAIRS, $sformatf("%s: step %0d took %0d pairs", name, steps, step_pairs));
        step_pairs = 0;
      end
    end
    start = 0;
    pair_valid = 0;

    check(cycles <= cycles_max, {name, ": the search ends"});
    check(steps == WIDTH, $sformatf("%s: %0d steps", name, steps));
    check(accepted == WIDTH * PAIRS, $sformatf("%s: %0d pairs", name, accepted));
    check(done && done_rises == 1, {name, ": done rises once, as busy falls"});
    distance = real'(gain_word) - best_word;
    check(distance <= 1.0 && distance >= -1.0,
          $sformatf("%s: word %0d against the best word %.3f", name, gain_word, best_word));

    // idle: the result and done hold, nothing is requested
    word_before = gain_word;
    repeat (3) begin
      pair_valid = 1;
      tick();
      check(done && !busy && !pair_request && gain_word == word_before, {name, ": idle after the search"});
    end
    pair_valid = 0;
  endtask

  // RESET
  task automatic count_unknown_outputs();
    unknown_outputs = 0;
    if ($isunknown(pair_request)) unknown_outputs++;
    if ($isunknown(busy)) unknown_outputs++;
    if ($isunknown(done)) unknown_outputs++;
    if ($isunknown(gain_word)) unknown_outputs++;
  endtask

  task automatic check_idle(input string what);
    check(!busy && !done && !pair_request && gain_word == '0, what);
  endtask

  task automatic reset_during_search();
    init_word = 16'd1000;
    start = 1;
    tick();
    start = 0;
    repeat (5 * (PAIRS + 1) + 7) begin
      pair_valid = pair_request;
      code_below = CODE_WIDTH'(below_code[0]);
      code_above = CODE_WIDTH'(above_code[0]);
      tick();
    end
    check(busy, "the search runs before the reset");
    #2 rst_n = 0;
    #1 check_idle("the reset clears the engine at once");
    start = 1;
    repeat (2) begin
      tick();
      check_idle("the engine stays idle in reset, start held");
    end
    start = 0;
    pair_valid = 0;
    #2 rst_n = 1;
    repeat (3) begin
      tick();
      check_idle("the engine stays idle after the reset");
    end
  endtask

  // MAIN
  initial begin
    logic [WIDTH-1:0] near;

    // inputs unknown while the reset is applied, as from a logic block that is not yet reset
    rst_n = 0;
    start = 'x;
    init_word = 'x;
    pair_valid = 'x;
    code_below = 'x;
    code_above = 'x;
    repeat (3) tick();
    count_unknown_outputs();
    check(unknown_outputs == 0, "every output known in reset");
    check_idle("the engine is idle in reset");
    start = 0;
    pair_valid = 0;
    code_below = '0;
    code_above = '0;
    init_word = '0;
    #2 rst_n = 1;
    tick();
    check_idle("the engine is idle after reset");

    if (model.noise != 0.0) $fatal(1, "gain_search_tb: the bench needs a stage without noise");
    build_pairs();
    $display("best word %.3f (%.4f LSB)", best_word, best_word / real'(ONE));

    near = WIDTH'(int'(best_word) + 3);
    search('0, 1, 0, -1, "from 0");
    search(16'h8000, 1, 0, -1, "from mid-scale");
    search(16'hffff, 1, 0, -1, "from full scale");
    search(near, 1, 0, -1, "from near the answer");
    search(16'h8000, 3, 1, -1, "with gaps and stray valids");
    search('0, 2, 0, 200, "with a start while busy");
    reset_during_search();
    search(16'h4000, 1, 0, -1, "after a reset during a search");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
