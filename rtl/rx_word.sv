`timescale 1ps/1ps
// Final 1:2 of the receive path, two 16-bit halves into one 32-bit word
module rx_word #(
    parameter int ERR_INDEX = 0
) (
    input  logic        ck625,
    input  logic        rst_n,
    input  logic [15:0] rxd,
    input  logic        err,
    output logic [31:0] word,
    output logic        word_err
);

    logic [15:0] first_half;
    logic        first_err;

    // We take the earlier half on the falling edge of ck625. rxd changes on the rising edge of ck1g25 and
    // ck625 toggles on its falling edge, so both edges of ck625 land mid-window.
    always_ff @(negedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            first_half <= '0;
            first_err  <= 1'b0;
        end else begin
            first_half <= rxd;
            first_err  <= err;
        end
    end

    // word register and err
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            word     <= '0;
            word_err <= 1'b0;
        end else begin
            word     <= {rxd, first_half};
            word_err <= (ERR_INDEX < 16) ? first_err : err;
        end
    end

endmodule
