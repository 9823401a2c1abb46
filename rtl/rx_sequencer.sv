`timescale 1ps/1ps
// Bring-up sequencer. It searches the termination code, loads the CTLE code, trims both latches with cal
// high, settles, adapts the tap and threshold by sign-sign LMS and freezes them for the PRBS check; if the
// threshold ends at +31 with the gain step off, we turn the gain step on and go back to load once. The trim
// searches keep their own rhythm and take their samples from flops here, a word after their word: the data
// word's ones less its zeros over two, or +-1 from err. An LMS update comes HOLD_WORDS words after a step,
// for the codes to reach the slice and its decisions to come back, plus LMS_WORDS words in which only words
// with d[ERR_INDEX] = 1 add a sample (+-1 from err for thr, (2e-1)*dp for the tap).
module rx_sequencer
    import rx_logic_pkg::*;
#(
    parameter int ERR_INDEX    = 12,
    parameter int HOLD_WORDS   = 8,
    parameter int LMS_WORDS    = 128,
    parameter int LOAD_WORDS   = 16,
    parameter int SETTLE_WORDS = 64,
    parameter int PINNED_LIMIT = 16
) (
    input  logic              ck625,
    input  logic              rst_n,
    input  logic              start,
    input  logic              ctle_written,
    input  logic              term_done,
    input  logic [31:0]       word,
    input  logic              word_err,
    input  logic              trim_d_done,
    input  logic              trim_e_done,
    input  logic              tap_done,
    input  logic              thr_done,
    input  logic signed [5:0] thr_code,
    input  logic signed [5:0] thr_mean,
    output logic [3:0]        state,
    output logic              cal,
    output logic              gain,
    output logic              begin_term,
    output logic              run_term,
    output logic              begin_trim_d,
    output logic              begin_trim_e,
    output logic              begin_lms,
    output logic              zero_lms,
    output logic              run_trim_d,
    output logic              run_trim_e,
    output logic              run_lms,
    output logic              freeze,
    output logic              accumulate,
    output logic              update,
    output logic signed [5:0] trim_d_sample,
    output logic signed [5:0] trim_e_sample,
    output logic signed [5:0] error_sample,
    output logic signed [5:0] tap_sample,
    output logic              mission,
    output logic              clear_counters
);

    localparam logic [7:0] HOLD_LAST   = 8'(HOLD_WORDS - 1);
    localparam logic [7:0] LMS_UPDATE  = 8'(HOLD_WORDS + LMS_WORDS - 1);
    localparam logic [7:0] LOAD_LAST   = 8'(LOAD_WORDS - 1);
    localparam logic [7:0] SETTLE_LAST = 8'(SETTLE_WORDS - 1);
    localparam logic [4:0] PINNED_LAST = 5'(PINNED_LIMIT);

    logic [3:0] next;
    logic [7:0] count;
    logic       restart;
    logic       adapting;
    logic       holding;
    logic       pinned_out;
    logic       adapt_over;
    logic       step_gain;
    logic [4:0] pinned;
    logic [6:0] ones;

    // samples
    assign ones         = {1'b0, popcount(word)};
    assign error_sample = word_err ? 6'sd1 : -6'sd1;
    assign tap_sample   = (word_err == word[ERR_INDEX - 1]) ? 6'sd1 : -6'sd1;

    // The popcount is a long carry chain at the slow corner, so the trim samples come from flops.
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            trim_d_sample <= '0;
            trim_e_sample <= '0;
        end else begin
            trim_d_sample <= 6'(signed'(ones) - 7'sd16);
            trim_e_sample <= error_sample;
        end
    end

    // LMS rhythm
    assign adapting   = (state == STATE_ADAPT);
    assign holding    = (count <= HOLD_LAST);
    assign accumulate = adapting && !holding && word[ERR_INDEX];
    assign update     = adapting && (count == LMS_UPDATE);

    assign run_term       = (state == STATE_TERM);
    assign run_trim_d     = (state == STATE_CAL_D);
    assign run_trim_e     = (state == STATE_CAL_E);
    assign run_lms        = (state == STATE_ADAPT);
    assign freeze         = (state == STATE_FREEZE);
    assign mission        = (state == STATE_MISSION);
    assign clear_counters = (state == STATE_FREEZE);

    // We end the first adapt once the threshold has stood at +31 for PINNED_LIMIT updates in a row rather
    // than wait for its time-out. The rounded mean of its last codes is then +31 too.
    assign pinned_out = !gain && (pinned == PINNED_LAST);
    assign adapt_over = adapting && (pinned_out || (tap_done && thr_done));
    assign step_gain  = adapt_over && !gain && (thr_mean == 6'sd31);

    // next state
    assign restart = start || (ctle_written && state != STATE_IDLE && state != STATE_TERM);
    always_comb begin
        next = state;
        case (state)
            STATE_TERM:   if (term_done) next = STATE_LOAD;
            STATE_LOAD:   if (count == LOAD_LAST) next = STATE_CAL_D;
            STATE_CAL_D:  if (trim_d_done) next = STATE_CAL_E;
            STATE_CAL_E:  if (trim_e_done) next = STATE_SETTLE;
            STATE_SETTLE: if (count == SETTLE_LAST) next = STATE_ADAPT;
            STATE_ADAPT:  if (adapt_over) next = step_gain ? STATE_LOAD : STATE_FREEZE;
            STATE_FREEZE: next = STATE_MISSION;
            default:      next = state;
        endcase
        if (start) next = STATE_TERM;
        else if (restart) next = STATE_LOAD;
    end

    // search starts
    assign begin_term   = start;
    assign begin_trim_d = (next == STATE_CAL_D) && (state != STATE_CAL_D);
    assign begin_trim_e = (next == STATE_CAL_E) && (state != STATE_CAL_E);
    assign begin_lms    = (next == STATE_ADAPT) && (state != STATE_ADAPT);
    assign zero_lms     = (next == STATE_LOAD) || (next == STATE_TERM);

    // state and word count
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            state <= STATE_IDLE;
            count <= '0;
            cal   <= 1'b0;
        end else begin
            state <= next;
            cal   <= (next == STATE_LOAD) || (next == STATE_CAL_D) || (next == STATE_CAL_E);
            if (restart || next != state || update)
                count <= '0;
            else if (state == STATE_LOAD || state == STATE_SETTLE || adapting)
                count <= count + 8'd1;
        end
    end

    // gain step
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            gain   <= 1'b0;
            pinned <= '0;
        end else begin
            if (start)
                gain <= 1'b0;
            else if (step_gain && !restart)
                gain <= 1'b1;
            if (begin_lms)
                pinned <= '0;
            else if (update && thr_code != 6'sd31)
                pinned <= '0;
            else if (update && pinned != PINNED_LAST)
                pinned <= pinned + 5'd1;
        end
    end

endmodule
