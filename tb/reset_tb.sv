`timescale 1ps/1ps
// rx_logic's outputs in reset, under Icarus
module reset_tb;
    import rx_logic_pkg::*;

    localparam int OUTPUTS = 32 + 4 + 4 * 6 + 1 + 4 + 1 + 1 + 1 + 1 + 32 + 1 + 1 + 4 + 4;

    logic        ck625 = 1'b0;
    logic        rst_n;
    logic [15:0] rxd;
    logic        err;
    logic [3:0]  reg_address;
    logic [31:0] reg_write_data;
    logic        reg_write;
    logic        rcal_hi;
    logic [31:0] reg_read_data;
    logic [3:0]  ctle;
    logic [5:0]  tap;
    logic [5:0]  thr;
    logic [5:0]  trim_d;
    logic [5:0]  trim_e;
    logic        cal;
    logic [3:0]  rterm;
    logic        gain;
    logic        chop;
    logic        rcal_en;
    logic        rterm_flag;
    logic [31:0] word;
    logic        word_err;
    logic        lock;
    logic [3:0]  flags;
    logic [3:0]  state;

    rx_logic #(.ERR_INDEX(12)) dut (.*);

    wire [OUTPUTS-1:0] outputs = {reg_read_data, ctle, tap, thr, trim_d, trim_e, cal, rterm, gain, chop, rcal_en, rterm_flag,
                                  word, word_err, lock, flags, state};
    // expected reset values
    wire [OUTPUTS-1:0] reset_values = {32'd0, 4'd0, 24'd0, 1'b0, 4'd8, 1'b0, 1'b0, 1'b0, 1'b0, 32'd0, 1'b0, 1'b0, 4'd0, 4'd0};
    logic [OUTPUTS-1:0] unknown = '0;
    logic [OUTPUTS-1:0] wrong = '0;
    integer checks = 0;
    integer active = 0;

    function automatic integer ones(input logic [OUTPUTS-1:0] bits);
        integer total = 0;
        for (int i = 0; i < OUTPUTS; i++) total += (bits[i] === 1'b1);
        return total;
    endfunction

    // bits off their reset values
    function automatic integer active_bits(input logic [OUTPUTS-1:0] bits);
        integer total = 0;
        for (int i = 0; i < OUTPUTS; i++) total += (bits[i] !== reset_values[i]);
        return total;
    endfunction

    task automatic check(input string when);
        integer now = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown[i] = 1'b1;
                now++;
            end else if (outputs[i] !== reset_values[i]) begin
                wrong[i] = 1'b1;
            end
        end
        checks++;
        $display("check %0d, %s: %0d bits unknown, outputs %h", checks, when, now, outputs);
    endtask

    task automatic write(input logic [3:0] address, input logic [31:0] data);
        @(negedge ck625);
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        @(negedge ck625);
        reg_write = 1'b0;
    endtask

    always #800 ck625 = ~ck625;

    initial begin
        // reset, no clock, inputs unknown
        rxd            = 'x;
        err            = 1'bx;
        rcal_hi        = 1'bx;
        reg_address    = 'x;
        reg_write_data = 'x;
        reg_write      = 1'bx;
        #100 rst_n = 1'b0;
        #1 check("reset asserted, no clock yet, inputs unknown");
        repeat (4) @(posedge ck625);
        #1 check("four clocks in reset, inputs unknown");

        rxd            = 16'h0000;
        err            = 1'b0;
        rcal_hi        = 1'b0;
        reg_address    = REG_STATUS;
        reg_write_data = '0;
        reg_write      = 1'b0;
        repeat (4) @(posedge ck625);
        #1 check("four more clocks in reset, inputs known");

        // release, start, reset between edges
        @(negedge ck625) rst_n = 1'b1;
        repeat (2) @(posedge ck625);
        write(REG_CTLE, 32'd7);
        write(REG_CODES, 32'h0305_2a11);
        write(REG_CONTROL, 32'd1);
        repeat (200) begin
            @(negedge ck625);
            rxd = 16'($urandom);
            err = 1'($urandom);
            rcal_hi = 1'($urandom);
        end
        // The outputs must be active here, or the next check proves nothing.
        active = active_bits(outputs);
        $display("before the second reset: outputs %h", outputs);
        #300 rst_n = 1'b0;
        #1 check("reset asserted between clock edges after 200 clocks");
        repeat (2) @(posedge ck625);
        #1 check("two clocks later, reset held");

        $display("checks = %0d", checks);
        $display("x_outputs = %0d", ones(unknown));
        $display("wrong_reset_values = %0d", ones(wrong));
        $display("bits_checked = %0d", OUTPUTS);
        $display("active_bits_before_reset = %0d", active);
        $finish;
    end
endmodule
