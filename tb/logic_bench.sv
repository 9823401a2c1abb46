`timescale 1ps/1ps
// rx_logic and the transmitting PRBS generator, for the Verilator harness
module logic_bench (
    input  logic        ck625,
    input  logic        rst_n,
    input  logic [15:0] rxd,
    input  logic        err,
    input  logic [3:0]  reg_address,
    input  logic [31:0] reg_write_data,
    input  logic        reg_write,
    input  logic        rcal_hi,
    input  logic        tx_prbs31,
    output logic [31:0] reg_read_data,
    output logic [3:0]  ctle,
    output logic [5:0]  tap,
    output logic [5:0]  thr,
    output logic [5:0]  trim_d,
    output logic [5:0]  trim_e,
    output logic        cal,
    output logic [3:0]  rterm,
    output logic        gain,
    output logic        chop,
    output logic        rcal_en,
    output logic        rterm_flag,
    output logic [31:0] word,
    output logic        word_err,
    output logic        lock,
    output logic [3:0]  flags,
    output logic [3:0]  state,
    output logic [31:0] tx_word
);

    rx_logic #(.ERR_INDEX(12)) dut (.*);

    prbs_gen transmitter (
        .ck625 (ck625),
        .rst_n (rst_n),
        .prbs31(tx_prbs31),
        .load  (1'b0),
        .seed  (31'd0),
        .word  (tx_word)
    );

endmodule
