`timescale 1ps/1ps
// Self-synchronising PRBS7 or PRBS31 checker. While seeking it seeds its own generator from one received
// word, skipping an all-zero word because neither pattern holds 32 zeros in a row, and then predicts every
// word, so an error counts once and never spreads into the prediction; LOCK_WORDS matching words in a row
// give lock. While locked each word adds 32 to the bit counter and its mismatches, a word later through a
// register, to the error counter, both saturating. More than WINDOW_ERRORS bit errors in one window of
// WINDOW_WORDS words, or a change of pattern, drop lock and start the search again.
module prbs_check
    import rx_logic_pkg::*;
#(
    parameter int LOCK_WORDS    = 3,
    parameter int WINDOW_WORDS  = 256,
    parameter int WINDOW_ERRORS = 16
) (
    input  logic        ck625,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        prbs31,
    input  logic        clear,
    input  logic [31:0] word,
    output logic        lock,
    output logic [31:0] bits,
    output logic [31:0] errors
);

    localparam logic [1:0] SEEK   = 2'd0;
    localparam logic [1:0] TEST   = 2'd1;
    localparam logic [1:0] LOCKED = 2'd2;
    localparam int WINDOW_WIDTH = $clog2(WINDOW_WORDS);
    localparam logic [WINDOW_WIDTH-1:0] WINDOW_LAST = WINDOW_WIDTH'(WINDOW_WORDS - 1);
    localparam logic [6:0] ERRORS_ALLOWED = 7'(WINDOW_ERRORS);
    localparam logic [1:0] GOOD_WORDS_NEEDED = 2'(LOCK_WORDS - 1);

    logic [1:0]              phase;
    logic [1:0]              good_words;
    logic [WINDOW_WIDTH-1:0] window;
    logic [6:0]              window_errors;
    logic                    last_prbs31;
    logic [31:0]             expected;
    logic [5:0]              wrong;
    logic                    matched;
    logic [6:0]              window_total;
    logic [32:0]             error_total;
    logic                    restart;

    prbs_gen generator (
        .ck625 (ck625),
        .rst_n (rst_n),
        .prbs31(prbs31),
        .load  (phase == SEEK),
        .seed  (word[31:1]),
        .word  (expected)
    );

    assign matched      = (word == expected);
    assign window_total = window_errors + {1'b0, wrong};
    assign error_total  = {1'b0, errors} + {27'd0, wrong};
    assign restart      = !enable || (prbs31 != last_prbs31);
    assign lock         = (phase == LOCKED);

    // search and lock
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= SEEK;
            good_words    <= '0;
            window        <= '0;
            window_errors <= '0;
            last_prbs31   <= 1'b0;
        end else begin
            last_prbs31 <= prbs31;
            if (restart) begin
                phase <= SEEK;
            end else begin
                case (phase)
                    SEEK: begin
                        good_words <= '0;
                        if (word != '0) phase <= TEST;
                    end
                    TEST: begin
                        if (!matched) begin
                            phase <= SEEK;
                        end else if (good_words == GOOD_WORDS_NEEDED) begin
                            phase         <= LOCKED;
                            window        <= '0;
                            window_errors <= '0;
                        end else begin
                            good_words <= good_words + 2'd1;
                        end
                    end
                    default: begin
                        window <= window + 1'b1;
                        if (window_total > ERRORS_ALLOWED)
                            phase <= SEEK;
                        window_errors <= (window == WINDOW_LAST) ? '0 : window_total;
                    end
                endcase
            end
        end
    end

    // We end the popcount in a flop because its carry chain is long at the slow corner. The words counted
    // in TEST all matched, so the first locked word adds no stale count.
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n)
            wrong <= '0;
        else
            wrong <= popcount(word ^ expected);
    end

    // saturating counters
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            bits   <= '0;
            errors <= '0;
        end else if (clear) begin
            bits   <= '0;
            errors <= '0;
        end else if (lock && !restart) begin
            bits   <= (bits >= 32'hFFFF_FFE0) ? '1 : bits + 32'd32;
            errors <= error_total[32] ? '1 : error_total[31:0];
        end
    end

endmodule
