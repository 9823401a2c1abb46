`timescale 1ps/1ps
// rtl/code_loop.sv with the trim loops' parameters, fed one summed sample an update from the file named
// by +totals; after each update it prints the code, done and timeout.
module code_loop_tb;

    logic              ck625 = 1'b0;
    logic              rst_n = 1'b0;
    logic              begin_search = 1'b0;
    logic              update = 1'b0;
    logic signed [5:0] sample = '0;
    logic signed [5:0] code;
    logic              done;
    logic              timeout;
    int                file;
    int                total;
    string             path;

    code_loop #(.SUM_WIDTH(10)) loop (
        .ck625          (ck625),
        .rst_n          (rst_n),
        .begin_search   (begin_search),
        .zero           (1'b0),
        .load           (1'b0),
        .load_code      (6'sd0),
        .run            (1'b1),
        .accumulate     (update),
        .update         (update),
        .count_reversals(1'b1),
        .sample         (sample),
        .code           (code),
        .done           (done),
        .timeout        (timeout)
    );

    always #800 ck625 = ~ck625;

    initial begin
        if (!$value$plusargs("totals=%s", path))
            $fatal(1, "no +totals file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        repeat (2) @(negedge ck625);
        rst_n = 1'b1;
        @(negedge ck625) begin_search = 1'b1;
        @(negedge ck625) begin_search = 1'b0;
        while ($fscanf(file, "%d\n", total) == 1) begin
            sample = 6'(total);
            update = 1'b1;
            @(negedge ck625) update = 1'b0;
            $display("%0d %0d %0d", code, done, timeout);
            @(negedge ck625);
        end
        $finish;
    end

endmodule
