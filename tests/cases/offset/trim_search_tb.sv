`timescale 1ps/1ps
// rtl/trim_search.sv with its default parameters, fed one total a step from the file named by +totals.
// The hold words carry the opposite sign, which the search must leave out. After each step it prints
// the code, done and timeout.
module trim_search_tb;

    localparam int HOLD_WORDS = 8;
    localparam int SAMPLES    = 16;

    logic              ck625 = 1'b0;
    logic              rst_n = 1'b0;
    logic              begin_search = 1'b0;
    logic              run = 1'b0;
    logic signed [5:0] sample = '0;
    logic signed [5:0] code;
    logic              done;
    logic              timeout;
    int                file;
    int                total;
    int                left;
    int                part;
    string             path;

    trim_search #(.HOLD_WORDS(HOLD_WORDS), .SAMPLES(SAMPLES)) search (
        .ck625       (ck625),
        .rst_n       (rst_n),
        .begin_search(begin_search),
        .load        (1'b0),
        .load_code   (6'sd0),
        .run         (run),
        .sample      (sample),
        .code        (code),
        .done        (done),
        .timeout     (timeout)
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
        run = 1'b1;
        while ($fscanf(file, "%d\n", total) == 1) begin
            // hold words: the opposite sign, at full scale
            repeat (HOLD_WORDS) begin
                sample = (total > 0) ? -6'sd16 : 6'sd16;
                @(negedge ck625);
            end
            // sampled words: the total, at most 16 a word, the rest zero
            left = total;
            repeat (SAMPLES) begin
                part = (left > 16) ? 16 : (left < -16) ? -16 : left;
                sample = 6'(part);
                left -= part;
                @(negedge ck625);
            end
            sample = '0;
            $display("%0d %0d %0d", code, done, timeout);
        end
        $finish;
    end

endmodule
