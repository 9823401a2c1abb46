`timescale 1ps/1ps
// A bang-bang loop on one signed LMS code (-31..+31). It sums samples while accumulate is high and on each
// update steps the code by one toward the sign of the sum, saturating at +-31; a zero or empty sum makes no
// step but still counts as an update. done rises after DITHER reversals of the step's direction (counted
// only while count_reversals is high) and timeout after LIMIT updates without them, but both only report,
// and the code keeps moving for as long as run is high. On freeze the code takes the rounded mean of the
// codes after the last HISTORY updates, so it ends in the middle of its dither.
module code_loop #(
    parameter int SAMPLE_WIDTH = 6,
    parameter int SUM_WIDTH    = 10,
    parameter int DITHER       = 8,
    parameter int LIMIT        = 127,
    parameter int HISTORY      = 16
) (
    input  logic                           ck625,
    input  logic                           rst_n,
    input  logic                           begin_search,
    input  logic                           zero,
    input  logic                           load,
    input  logic signed [5:0]              load_code,
    input  logic                           run,
    input  logic                           accumulate,
    input  logic                           update,
    input  logic                           count_reversals,
    input  logic                           freeze,
    input  logic signed [SAMPLE_WIDTH-1:0] sample,
    output logic signed [5:0]              code,
    output logic signed [5:0]              mean,
    output logic                           done,
    output logic                           timeout
);

    localparam logic [6:0] UPDATES_LAST   = 7'(LIMIT - 1);
    localparam logic [3:0] REVERSALS_LAST = 4'(DITHER - 1);
    localparam int         SHIFT          = $clog2(HISTORY);
    localparam int         TOTAL_WIDTH    = 6 + SHIFT;

    logic signed [SUM_WIDTH-1:0] total;
    logic signed [SUM_WIDTH-1:0] sum;
    logic [6:0]                  updates;
    logic [3:0]                  reversals;
    logic                        last_up;
    logic                        stepped;
    logic                        up;
    logic                        down;
    logic                        step;
    logic                        blocked;
    logic                        reversal;
    logic signed [5:0]           stepped_code;
    logic [HISTORY-1:0][5:0]     history;
    logic signed [TOTAL_WIDTH-1:0] history_total;
    logic signed [TOTAL_WIDTH-1:0] kept_total;
    logic signed [TOTAL_WIDTH-1:0] total_up;
    logic signed [TOTAL_WIDTH-1:0] total_down;

    assign sum      = accumulate ? total + SUM_WIDTH'(sample) : total;
    assign up       = (sum > 0);
    assign down     = (sum < 0);
    assign step     = run && update && (up || down);
    assign blocked  = (up && code == 6'sd31) || (down && code == -6'sd31);
    assign reversal = step && stepped && (up != last_up) && count_reversals;

    assign stepped_code = (step && !blocked) ? (up ? code + 6'sd1 : code - 6'sd1) : code;

    // history mean, rounded half up
    assign mean = 6'((history_total + TOTAL_WIDTH'(HISTORY / 2)) >>> SHIFT);

    // We form the next total from registers alone, for a step up, none and a step down, because the step
    // arrives late through the sum and its sign. It only picks one of the three.
    assign kept_total = history_total + TOTAL_WIDTH'(code) - TOTAL_WIDTH'(signed'(history[HISTORY-1]));
    assign total_up   = kept_total + TOTAL_WIDTH'(1);
    assign total_down = kept_total - TOTAL_WIDTH'(1);

    // code
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else if (zero)
            code <= '0;
        else if (load)
            code <= load_code;
        else if (freeze)
            code <= mean;
        else
            code <= stepped_code;
    end

    // code history and its total
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            history       <= '0;
            history_total <= '0;
        end else if (zero) begin
            history       <= '0;
            history_total <= '0;
        end else if (load) begin
            history       <= {HISTORY{load_code}};
            history_total <= TOTAL_WIDTH'(load_code) <<< SHIFT;
        end else if (begin_search) begin
            history       <= {HISTORY{code}};
            history_total <= TOTAL_WIDTH'(code) <<< SHIFT;
        end else if (run && update) begin
            history       <= {history[HISTORY-2:0], stepped_code};
            history_total <= (step && !blocked) ? (up ? total_up : total_down) : kept_total;
        end
    end

    // sum, direction and counts
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            total     <= '0;
            updates   <= '0;
            reversals <= '0;
            last_up   <= 1'b0;
            stepped   <= 1'b0;
            done      <= 1'b0;
            timeout   <= 1'b0;
        end else if (begin_search) begin
            total     <= '0;
            updates   <= '0;
            reversals <= '0;
            stepped   <= 1'b0;
            done      <= 1'b0;
            timeout   <= 1'b0;
        end else if (run && (accumulate || update)) begin
            total <= update ? '0 : sum;
            if (step) begin
                last_up <= up;
                stepped <= 1'b1;
            end
            if (reversal && reversals != REVERSALS_LAST)
                reversals <= reversals + 4'd1;
            if (update && !done) begin
                updates <= updates + 7'd1;
                if (reversal && reversals == REVERSALS_LAST) begin
                    done <= 1'b1;
                end else if (updates == UPDATES_LAST) begin
                    done    <= 1'b1;
                    timeout <= 1'b1;
                end
            end
        end
    end

endmodule
