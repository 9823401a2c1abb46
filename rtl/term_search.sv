`timescale 1ps/1ps
// Termination search on the replica's comparator. We run a successive approximation on the 4-bit code,
// MSB first, once with the comparator's inputs straight and once swapped by chop, and end on the rounded
// mean of the two answers, since the comparator's offset moves them in opposite directions. Each step
// waits SETTLE_WORDS words for the trial code to reach the replica and then keeps its bit when most of
// SAMPLES un-chopped decisions say the impedance is above the target.
module term_search #(
    parameter int SETTLE_WORDS = 16,
    parameter int SAMPLES      = 7
) (
    input  logic       ck625,
    input  logic       rst_n,
    input  logic       begin_search,
    input  logic       run,
    input  logic       rcal_hi,
    output logic [3:0] code,
    output logic       chop,
    output logic       done,
    output logic       flag
);

    localparam logic [4:0] SAMPLE_FIRST = 5'(SETTLE_WORDS);
    localparam logic [4:0] STEP_LAST    = 5'(SETTLE_WORDS + SAMPLES - 1);
    localparam logic [2:0] MAJORITY     = 3'((SAMPLES + 1) / 2);
    localparam logic [3:0] NOMINAL      = 4'd8;

    logic [1:0] sync;
    logic       raw;
    logic       high;
    logic [4:0] count;
    logic [2:0] ones;
    logic [2:0] ones_next;
    logic [3:0] mask;
    logic [3:0] kept;
    logic [3:0] first_pass;
    logic [3:0] result;
    logic       seen_high;
    logic       seen_low;
    logic       stuck;

    // rcal_hi synchroniser
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n)
            sync <= '0;
        else
            sync <= {sync[0], rcal_hi};
    end

    // step decision
    assign raw       = sync[1];
    assign high      = raw ^ chop;
    assign ones_next = ones + {2'd0, high};
    assign kept      = (ones_next >= MAJORITY) ? code : (code & ~mask);

    // A comparator whose raw output never changed is stuck: its two passes end at 15 and 0, and their
    // mean would look like a good answer, so we keep the straight pass's end code and flag it.
    assign stuck  = !((seen_high || raw) && (seen_low || !raw));
    assign result = stuck ? first_pass : 4'(({1'b0, first_pass} + {1'b0, kept} + 5'd1) >> 1);

    // successive approximation, two passes
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            code       <= NOMINAL;
            chop       <= 1'b0;
            done       <= 1'b0;
            flag       <= 1'b0;
            count      <= '0;
            ones       <= '0;
            mask       <= NOMINAL;
            first_pass <= '0;
            seen_high  <= 1'b0;
            seen_low   <= 1'b0;
        end else if (begin_search) begin
            code      <= NOMINAL;
            chop      <= 1'b0;
            done      <= 1'b0;
            flag      <= 1'b0;
            count     <= '0;
            ones      <= '0;
            mask      <= NOMINAL;
            seen_high <= 1'b0;
            seen_low  <= 1'b0;
        end else if (run && !done) begin
            if (count < SAMPLE_FIRST) begin
                count <= count + 5'd1;
            end else if (count != STEP_LAST) begin
                count     <= count + 5'd1;
                ones      <= ones_next;
                seen_high <= seen_high || raw;
                seen_low  <= seen_low || !raw;
            end else begin
                count     <= '0;
                ones      <= '0;
                seen_high <= seen_high || raw;
                seen_low  <= seen_low || !raw;
                if (mask != 4'd1) begin
                    mask <= mask >> 1;
                    code <= kept | (mask >> 1);
                end else if (!chop) begin
                    first_pass <= kept;
                    chop       <= 1'b1;
                    mask       <= NOMINAL;
                    code       <= NOMINAL;
                end else begin
                    chop <= 1'b0;
                    done <= 1'b1;
                    code <= result;
                    flag <= stuck && (result == 4'd0 || result == 4'd15);
                end
            end
        end
    end

endmodule
