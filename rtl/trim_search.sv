`timescale 1ps/1ps
// Offset trim search for a latch that holds its last decision over a band about its threshold, with its
// input shorted. Each probe sets the latch's state with the trim at a far end, steps to the code probed
// and sums the decisions there, and is taken twice. The latch counts as having left its state only if it
// left in both trials. Two bisections find where it leaves a zero (the lower edge) and a one (the upper
// edge), and the search ends midway between them, or stops with the time-out flag at a far end that
// does not flip the latch.
module trim_search #(
    parameter int SAMPLE_WIDTH = 6,
    parameter int SUM_WIDTH    = 10,
    parameter int HOLD_WORDS   = 8,
    parameter int SAMPLES      = 16
) (
    input  logic                           ck625,
    input  logic                           rst_n,
    input  logic                           begin_search,
    input  logic                           load,
    input  logic signed [5:0]              load_code,
    input  logic                           run,
    input  logic signed [SAMPLE_WIDTH-1:0] sample,
    output logic signed [5:0]              code,
    output logic                           done,
    output logic                           timeout
);

    localparam logic [5:0] SAMPLE_FIRST = 6'(HOLD_WORDS);
    localparam logic [5:0] STEP_LAST    = 6'(HOLD_WORDS + SAMPLES - 1);
    localparam logic signed [5:0] TOP    = 6'sd31;
    localparam logic signed [5:0] BOTTOM = -6'sd31;

    typedef enum logic [1:0] {CHECK, LOWER, UPPER} phase_t;

    phase_t                      phase;
    logic [1:0]                  check;
    logic                        probing;
    logic                        second;
    logic                        first_left;
    logic signed [5:0]           low;
    logic signed [5:0]           high;
    logic signed [5:0]           lower_edge;
    logic [5:0]                  count;
    logic signed [SUM_WIDTH-1:0] total;
    logic signed [SUM_WIDTH-1:0] sum;
    logic                        decision;
    logic                        wanted;
    logic                        held;
    logic                        left;
    logic                        probe_decision;
    logic signed [5:0]           far_end;
    logic signed [5:0]           middle;
    logic signed [5:0]           centre;
    logic signed [5:0]           next_low;
    logic signed [5:0]           next_high;

    assign sum      = total + SUM_WIDTH'(sample);
    assign decision = (sum > 0);
    // a far end of +31 must leave the latch at zero, one of -31 at one
    assign wanted   = (code == BOTTOM);

    // A probe counts as leaving only when both of its trials left. One noise event can flip a latch that
    // should stay, and its memory then holds the new state for the rest of the step, while a latch past
    // its edge leaves in every trial.
    assign held           = (phase == UPPER);
    assign far_end        = held ? BOTTOM : TOP;
    assign left           = (decision != held);
    assign probe_decision = (left && first_left) != held;
    assign next_low       = probe_decision ? code : low;
    assign next_high      = probe_decision ? high : code;
    // the bracket's middle, and the middle of the two edges, each of which lies half a code above the
    // last code that decided one, rounded
    assign middle   = 6'((7'(low) + 7'(high)) >>> 1);
    assign centre   = 6'((7'(lower_edge) + 7'(next_low) + 7'sd2) >>> 1);

    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            code       <= '0;
            phase      <= CHECK;
            check      <= '0;
            probing    <= 1'b0;
            second     <= 1'b0;
            first_left <= 1'b0;
            low        <= BOTTOM;
            high       <= TOP;
            lower_edge <= '0;
            count      <= '0;
            total      <= '0;
            done       <= 1'b0;
            timeout    <= 1'b0;
        end else if (begin_search) begin
            code       <= TOP;
            phase      <= CHECK;
            check      <= '0;
            probing    <= 1'b0;
            second     <= 1'b0;
            first_left <= 1'b0;
            low        <= BOTTOM;
            high       <= TOP;
            count      <= '0;
            total      <= '0;
            done       <= 1'b0;
            timeout    <= 1'b0;
        end else if (load) begin
            code <= load_code;
        end else if (run && !done) begin
            if (count < SAMPLE_FIRST) begin
                count <= count + 6'd1;
            end else if (count != STEP_LAST) begin
                count <= count + 6'd1;
                total <= sum;
            end else begin
                count <= '0;
                total <= '0;
                if (!probing && decision != wanted) begin
                    // no flip at the far end: the code stays there
                    done    <= 1'b1;
                    timeout <= 1'b1;
                end else if (phase == CHECK) begin
                    check <= check + 2'd1;
                    if (check == 2'd2)
                        phase <= LOWER;
                    else
                        code <= (check == 2'd0) ? BOTTOM : TOP;
                end else if (!probing) begin
                    probing <= 1'b1;
                    code    <= middle;
                end else if (!second) begin
                    probing    <= 1'b0;
                    second     <= 1'b1;
                    first_left <= left;
                    code       <= far_end;
                end else begin
                    probing <= 1'b0;
                    second  <= 1'b0;
                    low     <= next_low;
                    high    <= next_high;
                    if (7'(next_high) - 7'(next_low) != 7'sd1) begin
                        code <= far_end;
                    end else if (phase == LOWER) begin
                        lower_edge <= next_low;
                        phase      <= UPPER;
                        low        <= BOTTOM;
                        high       <= TOP;
                        code       <= BOTTOM;
                    end else begin
                        code <= centre;
                        done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
