// Cycle model of the Kalvault macro on the read-path model. Commands are registered on the rising
// clock edge as in the macro, a write stores its word in the low phase, and a read drives dout
// t_strobe(code) + t_cq after the falling edge with the word that the read window lets through:
// a stored 0 read with the strobe ahead of the read-0 time reads 1, a stored 1 read after its
// bitline has leaked to the switching point reads 0. The level shifter's delay is not modelled.
`timescale 1ns / 1ps

module kalvault_model #(
    parameter int  PROCESS = 0,
    parameter real VDD     = 0.8,
    parameter real TEMP    = 27.0
) (
    input  logic        clk,
    input  logic        we,
    input  logic        re,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [2:0]  trim,
    output logic [15:0] dout
);

    import kalvault_model_data::*;
    import kalvault_model_pkg::*;

    logic [15:0] memory [16];
    logic        we_q, re_q;
    logic [3:0]  addr_q;
    logic [15:0] din_q;

    // codes that the testbench marks as failing, to build windows that the corners do not give
    logic [7:0]  broken_codes = '0;

    // conditions of the run, which a testbench may change between searches
    int  process = PROCESS;
    real vdd     = VDD;
    real temp    = TEMP;

    initial dout = '0;

    always_ff @(posedge clk) begin
        we_q   <= we;
        re_q   <= re;
        addr_q <= addr;
        din_q  <= din;
    end

    always @(negedge clk) begin
        if (we_q && !re_q)
            memory[addr_q] <= din_q;
        if (re_q)
            read(memory[addr_q], trim);
    end

    task automatic read(input logic [15:0] stored, input logic [2:0] code);
        logic [15:0] word;
        real         delay;
        word = stored;
        if (margin_read0(process, code, vdd, temp) <= 0.0)
            word = '1;
        else if (margin_leak(process, code, vdd, temp) <= 0.0)
            word = '0;
        if (broken_codes[code])
            word = ~stored;
        delay = t_strobe(process, code, vdd, temp) + quantity(process, T_CQ, vdd, temp);
        dout <= #(delay) word;
    endtask

endmodule
