`timescale 1ps/1ps
// The slice's logic at 625 MHz. The sequencer trains the codes through the termination search, the two
// trim searches and the two LMS loops, then hands the word to the PRBS checker. The registers can also
// load every code, override rterm and gain, and read back the codes, flags, state and counters. Every code
// leaves through a flop, so the analog inputs never glitch.
module rx_logic
    import rx_logic_pkg::*;
#(
    parameter int ERR_INDEX = 12
) (
    input  logic        ck625,
    input  logic        rst_n,
    input  logic [15:0] rxd,
    input  logic        err,
    input  logic [3:0]  reg_address,
    input  logic [31:0] reg_write_data,
    input  logic        reg_write,
    input  logic        rcal_hi,
    output logic [31:0] reg_read_data,
    output logic [3:0]  ctle,
    output logic [5:0]  tap,
    output logic [5:0]  thr,
    output logic [5:0]  trim_d,
    output logic [5:0]  trim_e,
    output logic        cal,
    output logic [3:0]  rterm,
    output logic        gain,
    output logic        chop,
    output logic        rcal_en,
    output logic        rterm_flag,
    output logic [31:0] word,
    output logic        word_err,
    output logic        lock,
    output logic [3:0]  flags,
    output logic [3:0]  state
);

    logic              reset_n;
    logic              prbs31;
    logic              start;
    logic              clear;
    logic              ctle_written;
    logic              codes_written;
    logic signed [5:0] tap_load;
    logic signed [5:0] thr_load;
    logic signed [5:0] trim_d_load;
    logic signed [5:0] trim_e_load;
    logic signed [5:0] tap_code;
    logic signed [5:0] thr_code;
    logic signed [5:0] trim_d_code;
    logic signed [5:0] trim_e_code;
    logic signed [5:0] thr_mean;
    logic signed [5:0] unused_tap_mean;
    logic              rterm_override;
    logic [3:0]        rterm_value;
    logic              gain_override;
    logic              gain_value;
    logic [3:0]        term_code;
    logic              term_chop;
    logic              term_done;
    logic              term_flag;
    logic              begin_term;
    logic              run_term;
    logic              sequencer_gain;
    logic              freeze;
    logic              trim_d_done;
    logic              trim_e_done;
    logic              tap_done;
    logic              thr_done;
    logic              trim_d_timeout;
    logic              trim_e_timeout;
    logic              tap_timeout;
    logic              thr_timeout;
    logic              begin_trim_d;
    logic              begin_trim_e;
    logic              begin_lms;
    logic              zero_lms;
    logic              run_trim_d;
    logic              run_trim_e;
    logic              run_lms;
    logic              accumulate;
    logic              update;
    logic signed [5:0] trim_d_sample;
    logic signed [5:0] trim_e_sample;
    logic signed [5:0] error_sample;
    logic signed [5:0] tap_sample;
    logic              mission;
    logic              clear_counters;
    logic [31:0]       bits;
    logic [31:0]       errors;

    reset_sync reset (
        .ck625  (ck625),
        .rst_n  (rst_n),
        .reset_n(reset_n)
    );

    rx_word #(.ERR_INDEX(ERR_INDEX)) final_demux (
        .ck625   (ck625),
        .rst_n   (reset_n),
        .rxd     (rxd),
        .err     (err),
        .word    (word),
        .word_err(word_err)
    );

    rx_registers registers (
        .ck625          (ck625),
        .rst_n          (reset_n),
        .address        (reg_address),
        .write_data     (reg_write_data),
        .write          (reg_write),
        .read_data      (reg_read_data),
        .ctle           (ctle),
        .prbs31         (prbs31),
        .start          (start),
        .clear          (clear),
        .ctle_written   (ctle_written),
        .codes_written  (codes_written),
        .tap_load       (tap_load),
        .thr_load       (thr_load),
        .trim_d_load    (trim_d_load),
        .trim_e_load    (trim_e_load),
        .rterm_override (rterm_override),
        .rterm_value    (rterm_value),
        .gain_override  (gain_override),
        .gain_value     (gain_value),
        .state          (state),
        .cal            (cal),
        .lock           (lock),
        .flags          (flags),
        .tap            (tap_code),
        .thr            (thr_code),
        .trim_d         (trim_d_code),
        .trim_e         (trim_e_code),
        .bits           (bits),
        .errors         (errors),
        .rterm          (rterm),
        .gain           (gain),
        .rterm_flag     (rterm_flag)
    );

    term_search termination (
        .ck625       (ck625),
        .rst_n       (reset_n),
        .begin_search(begin_term),
        .run         (run_term),
        .rcal_hi     (rcal_hi),
        .code        (term_code),
        .chop        (term_chop),
        .done        (term_done),
        .flag        (term_flag)
    );

    rx_sequencer #(.ERR_INDEX(ERR_INDEX)) sequencer (
        .ck625         (ck625),
        .rst_n         (reset_n),
        .start         (start),
        .ctle_written  (ctle_written),
        .term_done     (term_done),
        .word          (word),
        .word_err      (word_err),
        .trim_d_done   (trim_d_done),
        .trim_e_done   (trim_e_done),
        .tap_done      (tap_done),
        .thr_done      (thr_done),
        .thr_code      (thr_code),
        .thr_mean      (thr_mean),
        .state         (state),
        .cal           (cal),
        .gain          (sequencer_gain),
        .begin_term    (begin_term),
        .run_term      (run_term),
        .begin_trim_d  (begin_trim_d),
        .begin_trim_e  (begin_trim_e),
        .begin_lms     (begin_lms),
        .zero_lms      (zero_lms),
        .run_trim_d    (run_trim_d),
        .run_trim_e    (run_trim_e),
        .run_lms       (run_lms),
        .freeze        (freeze),
        .accumulate    (accumulate),
        .update        (update),
        .trim_d_sample (trim_d_sample),
        .trim_e_sample (trim_e_sample),
        .error_sample  (error_sample),
        .tap_sample    (tap_sample),
        .mission       (mission),
        .clear_counters(clear_counters)
    );

    // offset trims
    trim_search trim_d_search (
        .ck625       (ck625),
        .rst_n       (reset_n),
        .begin_search(begin_trim_d),
        .load        (codes_written),
        .load_code   (trim_d_load),
        .run         (run_trim_d),
        .sample      (trim_d_sample),
        .code        (trim_d_code),
        .done        (trim_d_done),
        .timeout     (trim_d_timeout)
    );

    trim_search trim_e_search (
        .ck625       (ck625),
        .rst_n       (reset_n),
        .begin_search(begin_trim_e),
        .load        (codes_written),
        .load_code   (trim_e_load),
        .run         (run_trim_e),
        .sample      (trim_e_sample),
        .code        (trim_e_code),
        .done        (trim_e_done),
        .timeout     (trim_e_timeout)
    );

    // sign-sign LMS codes
    code_loop #(.SUM_WIDTH(9)) thr_loop (
        .ck625          (ck625),
        .rst_n          (reset_n),
        .begin_search   (begin_lms),
        .zero           (zero_lms),
        .load           (codes_written),
        .load_code      (thr_load),
        .run            (run_lms),
        .accumulate     (accumulate),
        .update         (update),
        .count_reversals(1'b1),
        .freeze         (freeze),
        .sample         (error_sample),
        .code           (thr_code),
        .mean           (thr_mean),
        .done           (thr_done),
        .timeout        (thr_timeout)
    );

    // The tap counts its reversals only once the threshold is done, because while the threshold is
    // still far below h0 every err is 1 and the tap's steps reverse at random.
    code_loop #(.SUM_WIDTH(9)) tap_loop (
        .ck625          (ck625),
        .rst_n          (reset_n),
        .begin_search   (begin_lms),
        .zero           (zero_lms),
        .load           (codes_written),
        .load_code      (tap_load),
        .run            (run_lms),
        .accumulate     (accumulate),
        .update         (update),
        .count_reversals(thr_done),
        .freeze         (freeze),
        .sample         (tap_sample),
        .code           (tap_code),
        .mean           (unused_tap_mean),
        .done           (tap_done),
        .timeout        (tap_timeout)
    );

    prbs_check pattern_check (
        .ck625 (ck625),
        .rst_n (reset_n),
        .enable(mission),
        .prbs31(prbs31),
        .clear (clear || clear_counters),
        .word  (word),
        .lock  (lock),
        .bits  (bits),
        .errors(errors)
    );

    // DAC codes and flags
    always_ff @(posedge ck625 or negedge reset_n) begin
        if (!reset_n) begin
            tap    <= '0;
            thr    <= '0;
            trim_d <= '0;
            trim_e <= '0;
            flags  <= '0;
        end else begin
            tap    <= sign_magnitude(tap_code);
            thr    <= sign_magnitude(thr_code);
            trim_d <= sign_magnitude(trim_d_code);
            trim_e <= sign_magnitude(trim_e_code);
            flags  <= {thr_timeout, tap_timeout, trim_e_timeout, trim_d_timeout};
        end
    end

    // termination and gain step
    always_ff @(posedge ck625 or negedge reset_n) begin
        if (!reset_n) begin
            rterm      <= 4'd8;
            gain       <= 1'b0;
            chop       <= 1'b0;
            rcal_en    <= 1'b0;
            rterm_flag <= 1'b0;
        end else begin
            rterm      <= rterm_override ? rterm_value : term_code;
            gain       <= gain_override ? gain_value : sequencer_gain;
            chop       <= term_chop;
            rcal_en    <= run_term;
            rterm_flag <= term_flag;
        end
    end

endmodule
