`timescale 1ps/1ps
// Register block on the host's synchronous port
module rx_registers
    import rx_logic_pkg::*;
(
    input  logic              ck625,
    input  logic              rst_n,
    input  logic [3:0]        address,
    input  logic [31:0]       write_data,
    input  logic              write,
    output logic [31:0]       read_data,
    output logic [3:0]        ctle,
    output logic              prbs31,
    output logic              start,
    output logic              clear,
    output logic              ctle_written,
    output logic              codes_written,
    output logic signed [5:0] tap_load,
    output logic signed [5:0] thr_load,
    output logic signed [5:0] trim_d_load,
    output logic signed [5:0] trim_e_load,
    output logic              rterm_override,
    output logic [3:0]        rterm_value,
    output logic              gain_override,
    output logic              gain_value,
    input  logic [3:0]        state,
    input  logic              cal,
    input  logic              lock,
    input  logic [3:0]        flags,
    input  logic signed [5:0] tap,
    input  logic signed [5:0] thr,
    input  logic signed [5:0] trim_d,
    input  logic signed [5:0] trim_e,
    input  logic [31:0]       bits,
    input  logic [31:0]       errors,
    input  logic [3:0]        rterm,
    input  logic              gain,
    input  logic              rterm_flag
);

    logic [31:0] selected;
    logic        unused_write_bits;

    assign unused_write_bits = ^{write_data[31:30], write_data[23:22], write_data[15:14], write_data[7:6]};

    // write strobes
    assign start         = write && address == REG_CONTROL && write_data[0];
    assign clear         = write && address == REG_CONTROL && write_data[2];
    assign ctle_written  = write && address == REG_CTLE;
    assign codes_written = write && address == REG_CODES;
    assign tap_load      = from_sign_magnitude(write_data[5:0]);
    assign thr_load      = from_sign_magnitude(write_data[13:8]);
    assign trim_d_load   = from_sign_magnitude(write_data[21:16]);
    assign trim_e_load   = from_sign_magnitude(write_data[29:24]);

    // register writes
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n) begin
            ctle           <= '0;
            prbs31         <= 1'b0;
            rterm_value    <= '0;
            rterm_override <= 1'b0;
            gain_value     <= 1'b0;
            gain_override  <= 1'b0;
        end else if (write) begin
            if (address == REG_CONTROL) prbs31 <= write_data[1];
            if (address == REG_CTLE) ctle <= write_data[3:0];
            if (address == REG_TERM) begin
                rterm_value    <= write_data[3:0];
                rterm_override <= write_data[4];
                gain_value     <= write_data[8];
                gain_override  <= write_data[9];
            end
        end
    end

    // read back
    always_comb begin
        case (address)
            REG_CONTROL: selected = {30'd0, prbs31, 1'b0};
            REG_CTLE:    selected = {28'd0, ctle};
            REG_CODES:   selected = {2'd0, sign_magnitude(trim_e), 2'd0, sign_magnitude(trim_d),
                                     2'd0, sign_magnitude(thr), 2'd0, sign_magnitude(tap)};
            REG_STATUS:  selected = {19'd0, cal, flags, 3'd0, lock, state};
            REG_BITS:    selected = bits;
            REG_ERRORS:  selected = errors;
            REG_TERM:    selected = {19'd0, rterm_flag, 2'd0, gain_override, gain, 3'd0, rterm_override, rterm};
            default:     selected = '0;
        endcase
    end

    // registered read data
    always_ff @(posedge ck625 or negedge rst_n) begin
        if (!rst_n)
            read_data <= '0;
        else
            read_data <= selected;
    end

endmodule
