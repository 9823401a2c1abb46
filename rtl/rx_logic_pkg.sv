`timescale 1ps/1ps
// Shared constants and functions of the receive logic
package rx_logic_pkg;

    // sequencer state codes
    localparam logic [3:0] STATE_IDLE    = 4'd0;
    localparam logic [3:0] STATE_LOAD    = 4'd1;
    localparam logic [3:0] STATE_CAL_D   = 4'd2;
    localparam logic [3:0] STATE_CAL_E   = 4'd3;
    localparam logic [3:0] STATE_SETTLE  = 4'd4;
    localparam logic [3:0] STATE_ADAPT   = 4'd5;
    localparam logic [3:0] STATE_FREEZE  = 4'd6;
    localparam logic [3:0] STATE_MISSION = 4'd7;
    localparam logic [3:0] STATE_TERM    = 4'd8;

    // register addresses
    localparam logic [3:0] REG_CONTROL = 4'd0;
    localparam logic [3:0] REG_CTLE    = 4'd1;
    localparam logic [3:0] REG_CODES   = 4'd2;
    localparam logic [3:0] REG_STATUS  = 4'd3;
    localparam logic [3:0] REG_BITS    = 4'd4;
    localparam logic [3:0] REG_ERRORS  = 4'd5;
    localparam logic [3:0] REG_TERM    = 4'd6;

    // next 32 pattern bits after a 31-bit history (bit 30 the latest), bit 0 first in time
    //   PRBS7:  b(n) = b(n-6) ^ b(n-7)    (x^7 + x^6 + 1), from the latest seven bits alone
    //   PRBS31: b(n) = b(n-28) ^ b(n-31)  (x^31 + x^28 + 1)
    function automatic logic [31:0] prbs_next(input logic [30:0] history, input logic prbs31);
        logic [62:0] bits;
        bits = {32'd0, history};
        for (int n = 31; n < 63; n++)
            bits[n] = prbs31 ? (bits[n - 28] ^ bits[n - 31]) : (bits[n - 6] ^ bits[n - 7]);
        return bits[62:31];
    endfunction

    function automatic logic [5:0] popcount(input logic [31:0] bits);
        logic [5:0] total;
        total = '0;
        for (int i = 0; i < 32; i++)
            total = total + {5'd0, bits[i]};
        return total;
    endfunction

    // two's complement to sign-magnitude
    function automatic logic [5:0] sign_magnitude(input logic signed [5:0] code);
        logic       negative;
        logic [4:0] magnitude;
        negative  = (code < 0);
        magnitude = 5'(negative ? -code : code);
        return {negative, magnitude};
    endfunction

    function automatic logic signed [5:0] from_sign_magnitude(input logic [5:0] bus);
        logic signed [5:0] magnitude;
        magnitude = {1'b0, bus[4:0]};
        return bus[5] ? -magnitude : magnitude;
    endfunction

endpackage
