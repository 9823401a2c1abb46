`timescale 1ps/1ps
// PRBS7 or PRBS31 generator, 32 bits a clock, bit 0 first in time
module prbs_gen
    import rx_logic_pkg::*;
(
    input  logic        ck625,
    input  logic        rst_n,
    input  logic        prbs31,
    input  logic        load,
    input  logic [30:0] seed,
    output logic [31:0] word
);

    logic [30:0] history;

    assign word = prbs_next(history, prbs31);

    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n)
            history <= '1;
        else
            history <= load ? seed : word[31:1];
    end

endmodule
