// Binary search for one stage's reconstruction weight from the sign of the code jump at a sub-ADC threshold.
module gain_search #(
    parameter int WIDTH = 16,       // gain word, unsigned, FRACTION fraction bits of a back-end LSB
    parameter int CODE_WIDTH = 18,  // back-end codes, signed, same fraction bits as the word
    parameter int PAIRS_LOG2 = 6    // pairs summed for each step's sign
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         start,
    input  logic [WIDTH-1:0]             init_word,
    output logic                         pair_request,
    input  logic                         pair_valid,
    input  logic signed [CODE_WIDTH-1:0] code_below,
    input  logic signed [CODE_WIDTH-1:0] code_above,
    output logic                         busy,
    output logic                         done,
    output logic [WIDTH-1:0]             gain_word
);

  localparam int STEPS = WIDTH;
  localparam int SUM_WIDTH = CODE_WIDTH + PAIRS_LOG2 + 3;
  localparam logic [WIDTH:0] WORD_MAX = {1'b0, {WIDTH{1'b1}}};

  typedef enum logic [1:0] {IDLE, MEASURE, UPDATE} state_t;

  state_t                      state;
  logic [WIDTH-1:0]            step;
  logic [$clog2(STEPS)-1:0]    step_count;
  logic [PAIRS_LOG2-1:0]       pair_count;
  logic signed [SUM_WIDTH-1:0] jump_sum;

  // JUMP OF ONE PAIR
  // With the word right, the reconstructed code is continuous across the threshold:
  // word + code_above - code_below is zero, and its sign says which way the word is off.
  logic signed [SUM_WIDTH-1:0] jump;
  assign jump = $signed({{(SUM_WIDTH-WIDTH){1'b0}}, gain_word})
              + SUM_WIDTH'(code_above) - SUM_WIDTH'(code_below);

  // NEXT WORD, SATURATED
  logic [WIDTH:0]   word_up;
  logic [WIDTH-1:0] word_next;
  assign word_up = {1'b0, gain_word} + {1'b0, step};
  always_comb begin
    if (jump_sum > 0)
      word_next = (step > gain_word) ? '0 : gain_word - step;
    else
      word_next = word_up[WIDTH] ? WORD_MAX[WIDTH-1:0] : word_up[WIDTH-1:0];
  end

  assign pair_request = (state == MEASURE);
  assign busy = (state != IDLE);

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      step       <= '0;
      step_count <= '0;
      pair_count <= '0;
      jump_sum   <= '0;
      gain_word  <= '0;
      done       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            gain_word  <= init_word;
            step       <= {1'b1, {(WIDTH-1){1'b0}}};
            step_count <= '0;
            pair_count <= '0;
            jump_sum   <= '0;
            done       <= 1'b0;
            state      <= MEASURE;
          end
        end
        MEASURE: begin
          if (pair_valid) begin
            jump_sum   <= jump_sum + jump;
            pair_count <= pair_count + 1'b1;
            if (&pair_count)
              state <= UPDATE;
          end
        end
        UPDATE: begin
          gain_word <= word_next;
          step      <= step >> 1;
          jump_sum  <= '0;
          if (step_count == $bits(step_count)'(STEPS - 1)) begin
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            step_count <= step_count + 1'b1;
            state      <= MEASURE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
