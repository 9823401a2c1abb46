`timescale 1ps/1ps
// Reset asserted asynchronously, released on the second rising edge
module reset_sync (
    input  logic ck625,
    input  logic rst_n,
    output logic reset_n
);

    logic first;

    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            first   <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            first   <= 1'b1;
            reset_n <= first;
        end
    end

endmodule
