// Trim search and the macro's control, run inside ngspice by d_cosim on the trim slice. Ports are
// scalars because d_cosim connects them in order, inputs first.
`timescale 1ns / 1ps

module kalvault_trim_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic dout,
    output logic wsel0, wsel1, wsel2, wsel3, wsel4, wsel5, wsel6, wsel7,
    output logic wsel8, wsel9, wsel10, wsel11, wsel12, wsel13, wsel14, wsel15,
    output logic rsel0, rsel1, rsel2, rsel3, rsel4, rsel5, rsel6, rsel7,
    output logic rsel8, rsel9, rsel10, rsel11, rsel12, rsel13, rsel14, rsel15,
    output logic w0,
    output logic w1,
    output logic pre,
    output logic park,
    output logic rd_start,
    output logic trim0, trim1, trim2,
    output logic done,
    output logic fail
);

    logic        we, re, din;
    logic [3:0]  addr;
    logic [2:0]  trim, code;
    logic [15:0] wsel, rsel, w0_word, w1_word;

    kalvault_trim search (
        .clk, .rst_n, .dout, .we, .re, .addr, .din, .trim, .done, .fail, .code
    );

    // The slice carries column 0 alone, so the other data bits are tied to the same value.
    kalvault_ctrl control (
        .clk, .we, .re, .addr, .din({16{din}}),
        .wsel, .rsel, .w0(w0_word), .w1(w1_word), .pre, .park, .rd_start
    );

    assign {wsel15, wsel14, wsel13, wsel12, wsel11, wsel10, wsel9, wsel8,
            wsel7, wsel6, wsel5, wsel4, wsel3, wsel2, wsel1, wsel0} = wsel;
    assign {rsel15, rsel14, rsel13, rsel12, rsel11, rsel10, rsel9, rsel8,
            rsel7, rsel6, rsel5, rsel4, rsel3, rsel2, rsel1, rsel0} = rsel;
    assign w0 = w0_word[0];
    assign w1 = w1_word[0];
    assign {trim2, trim1, trim0} = trim;

    // result for the bench's log
    always @(posedge done)
        $display("trim: code = %0d fail = %0d passed = %b", code, fail, search.passed);

endmodule
