// rx_word on ck625, rxd and err captured from the transistor lane
`timescale 1ps/1ps
`ifndef ERR_INDEX
`define ERR_INDEX 0
`endif
module lane_word_tb;
    logic        ck625 = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] rxd = '0;
    logic        err = 1'b0;
    logic [31:0] word;
    logic        word_err;

    rx_word #(.ERR_INDEX(`ERR_INDEX)) dut (.*);

    integer      events, fields, count;
    longint      at;
    logic        next_ck, next_err, next_rst;
    logic [15:0] next_rxd;
    string       path;

    // replay, one event a line
    initial begin
        if (!$value$plusargs("events=%s", path)) $fatal(1, "no +events=FILE");
        events = $fopen(path, "r");
        if (events == 0) $fatal(1, "can't open %s", path);
        count = 0;
        while (!$feof(events)) begin
            fields = $fscanf(events, "%d %b %h %b %b\n", at, next_ck, next_rxd, next_err, next_rst);
            if (fields != 5) begin
                if ($feof(events)) break;
                $fatal(1, "bad line %0d in %s", count + 1, path);
            end
            if (at < $time) $fatal(1, "time goes back at line %0d", count + 1);
            #(at - $time);
            rxd   = next_rxd;
            err   = next_err;
            rst_n = next_rst;
            ck625 = next_ck;
            count++;
        end
        $fclose(events);
        #1;
        $display("events = %0d", count);
        $finish;
    end

    // word register loads
    always @(posedge ck625) begin
        #1 $display("word %0d %08h %b", $time - 1, word, word_err);
    end
endmodule
