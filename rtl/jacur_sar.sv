// Successive-approximation search that sets the output trim of jacur.
module jacur_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       cmp,
    input  logic       act,      // range request, asynchronous and static
    output logic [5:0] trim,
    output logic       cal,
    output logic       eq,
    output logic       cal_done,
    output logic       cal_sat,
    output logic       act_eff   // range in use
);

  localparam logic [5:0] MID_CODE = 6'b100000;

  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] SETTLE1  = 3'd1;
  localparam logic [2:0] SETTLE2  = 3'd2;
  localparam logic [2:0] EQUALISE = 3'd3;  // trial bit set, comparator equalised
  localparam logic [2:0] WINDOW1  = 3'd4;  // first half of the decision window
  localparam logic [2:0] WINDOW2  = 3'd5;  // second half, decided on the next edge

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

  // STATE ON BOTH EDGES
  // A trial takes three half periods: the bit is set with eq high on one edge, eq falls on the next,
  // and the comparator is sampled a whole period after that, on the edge that sets the next bit. So
  // the trials alternate between rising and falling edges. Each register is the XOR of a rising-edge
  // flop and a falling-edge flop, and only one of them changes on an edge, so every output is a flop
  // output passed through one XOR gate and is glitch free.
  logic [2:0] state, state_nx, state_r, state_f;
  logic [5:0] bit_sel, bit_sel_nx, bit_sel_r, bit_sel_f;  // one-hot: the bit under trial
  logic [5:0] trim_nx, trim_r, trim_f, decided;
  logic       cal_nx, cal_r, cal_f;
  logic       eq_nx, eq_r, eq_f;
  logic       done_nx, done_r, done_f;
  logic       sat_nx, sat_r, sat_f;

  assign state    = state_r ^ state_f;
  assign bit_sel  = bit_sel_r ^ bit_sel_f;
  assign trim     = trim_r ^ trim_f;
  assign cal      = cal_r ^ cal_f;
  assign eq       = eq_r ^ eq_f;
  assign cal_done = done_r ^ done_f;
  assign cal_sat  = sat_r ^ sat_f;

  // cmp high means the output exceeds the reference
  assign decided = trim & ~(bit_sel & {6{cmp}});

  // the step taken on either edge; the request and the settling clocks act on rising edges only
  always_comb begin
    state_nx   = state;
    bit_sel_nx = bit_sel;
    trim_nx    = trim;
    cal_nx     = cal;
    eq_nx      = eq;
    done_nx    = cal_done;
    sat_nx     = cal_sat;
    case (state)
      EQUALISE: begin
        state_nx = WINDOW1;
        eq_nx    = 1'b0;
      end
      WINDOW1: state_nx = WINDOW2;
      WINDOW2: begin
        if (bit_sel == 6'b000001) begin
          state_nx   = IDLE;
          bit_sel_nx = 6'b000000;
          trim_nx    = decided;
          cal_nx     = 1'b0;
          done_nx    = 1'b1;
          sat_nx     = (decided == 6'b000000) | (decided == 6'b111111);
        end else begin
          state_nx   = EQUALISE;
          bit_sel_nx = bit_sel >> 1;
          trim_nx    = decided | (bit_sel >> 1);
          eq_nx      = 1'b1;
        end
      end
      default: ;
    endcase
  end

  logic [2:0] state_rise;
  logic [5:0] bit_sel_rise, trim_rise;
  logic       cal_rise, eq_rise, done_rise, sat_rise;

  always_comb begin
    state_rise   = state_nx;
    bit_sel_rise = bit_sel_nx;
    trim_rise    = trim_nx;
    cal_rise     = cal_nx;
    eq_rise      = eq_nx;
    done_rise    = done_nx;
    sat_rise     = sat_nx;
    if (start) begin
      state_rise   = SETTLE1;
      bit_sel_rise = 6'b000000;
      trim_rise    = trim;
      cal_rise     = 1'b1;
      eq_rise      = 1'b0;
      done_rise    = 1'b0;
      sat_rise     = 1'b0;
    end else if (state == SETTLE1) begin
      state_rise = SETTLE2;
    end else if (state == SETTLE2) begin
      state_rise   = EQUALISE;
      bit_sel_rise = 6'b100000;
      trim_rise    = MID_CODE;
      eq_rise      = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_r   <= IDLE;
      bit_sel_r <= 6'b000000;
      trim_r    <= MID_CODE;
      cal_r     <= 1'b0;
      eq_r      <= 1'b0;
      done_r    <= 1'b0;
      sat_r     <= 1'b0;
    end else begin
      state_r   <= state_rise ^ state_f;
      bit_sel_r <= bit_sel_rise ^ bit_sel_f;
      trim_r    <= trim_rise ^ trim_f;
      cal_r     <= cal_rise ^ cal_f;
      eq_r      <= eq_rise ^ eq_f;
      done_r    <= done_rise ^ done_f;
      sat_r     <= sat_rise ^ sat_f;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_f   <= 3'd0;
      bit_sel_f <= 6'b000000;
      trim_f    <= 6'b000000;
      cal_f     <= 1'b0;
      eq_f      <= 1'b0;
      done_f    <= 1'b0;
      sat_f     <= 1'b0;
    end else begin
      state_f   <= state_nx ^ state_r;
      bit_sel_f <= bit_sel_nx ^ bit_sel_r;
      trim_f    <= trim_nx ^ trim_r;
      cal_f     <= cal_nx ^ cal_r;
      eq_f      <= eq_nx ^ eq_r;
      done_f    <= done_nx ^ done_r;
      sat_f     <= sat_nx ^ sat_r;
    end
  end

  // RANGE
  // A range request is held off while cal is high and takes effect as cal falls at cal_done. With
  // the clock stopped, in reset and during the ramp cal is low, so the range follows act. Keep this
  // a single gate after the glitch-free cal.
  assign act_eff = act & ~cal;

endmodule
