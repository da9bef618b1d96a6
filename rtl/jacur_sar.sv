// Successive-approximation search that sets the output trim of jacur.
module jacur_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       eq,
    output logic       cal_done,
    output logic       cal_sat
);

  localparam logic [5:0] MID_CODE = 6'b100000;

  typedef enum logic [1:0] {
    IDLE    = 2'd0,
    SETTLE1 = 2'd1,
    SETTLE2 = 2'd2,
    TRIAL   = 2'd3
  } state_t;

  // REQUEST SYNCHRONISER
  // The flops are cleared while cal_req is low, so each wake gives exactly one search even with the
  // clock stopped between wakes. start is taken from the first stage after a whole clock period.
  logic req_clr_n;  // low while cal_req is low or in reset
  logic req_s1;     // synchroniser, first stage
  logic req_s2;     // synchroniser, second stage and edge-detect flop
  logic start;

  assign req_clr_n = rst_n & cal_req;

  always_ff @(posedge clk or negedge req_clr_n) begin
    if (!req_clr_n) begin
      req_s1 <= 1'b0;
      req_s2 <= 1'b0;
    end else begin
      req_s1 <= cal_req;
      req_s2 <= req_s1;
    end
  end

  assign start = req_s1 & ~req_s2;

  // SEARCH
  state_t     state, state_nx;
  logic [5:0] bit_sel, bit_sel_nx;  // one-hot: the bit under trial
  logic [5:0] trim_nx, decided;
  logic       cal_nx, done_nx, sat_nx, trial_nx;

  // cmp high means the output exceeds the reference
  assign decided = trim & ~(bit_sel & {6{cmp}});

  always_comb begin
    state_nx   = state;
    bit_sel_nx = bit_sel;
    trim_nx    = trim;
    cal_nx     = cal;
    done_nx    = cal_done;
    sat_nx     = cal_sat;
    trial_nx   = 1'b0;  // a trial bit is set on this edge
    if (start) begin
      state_nx   = SETTLE1;
      bit_sel_nx = 6'b000000;
      cal_nx     = 1'b1;
      done_nx    = 1'b0;
      sat_nx     = 1'b0;
    end else begin
      case (state)
        IDLE: ;
        SETTLE1: state_nx = SETTLE2;
        SETTLE2: begin
          state_nx   = TRIAL;
          bit_sel_nx = 6'b100000;
          trim_nx    = MID_CODE;
          trial_nx   = 1'b1;
        end
        TRIAL: begin
          if (bit_sel == 6'b000001) begin
            state_nx   = IDLE;
            bit_sel_nx = 6'b000000;
            trim_nx    = decided;
            cal_nx     = 1'b0;
            done_nx    = 1'b1;
            sat_nx     = (decided == 6'b000000) | (decided == 6'b111111);
          end else begin
            bit_sel_nx = bit_sel >> 1;
            trim_nx    = decided | (bit_sel >> 1);
            trial_nx   = 1'b1;
          end
        end
      endcase
    end
  end

  // EQUALISE
  // eq is the XOR of a rising-edge token and its falling-edge copy, so it is glitch free.
  logic eq_tok;  // toggles on each rising edge that sets a trial bit
  logic eq_neg;  // copies eq_tok on each falling edge

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      bit_sel  <= 6'b000000;
      trim     <= MID_CODE;
      cal      <= 1'b0;
      cal_done <= 1'b0;
      cal_sat  <= 1'b0;
      eq_tok   <= 1'b0;
    end else begin
      state    <= state_nx;
      bit_sel  <= bit_sel_nx;
      trim     <= trim_nx;
      cal      <= cal_nx;
      cal_done <= done_nx;
      cal_sat  <= sat_nx;
      eq_tok   <= eq_tok ^ trial_nx;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) eq_neg <= 1'b0;
    else eq_neg <= eq_tok;
  end

  assign eq = eq_tok ^ eq_neg;

endmodule
