// The macro's logic as one block for the digital flow, the trim search joined to the control.
// From reset until done the search drives the control, and its one data bit is widened to a
// checkerboard word (0x5555 at even addresses, 0xAAAA at odd ones) so that column 0 gets its
// pattern and the whole array a checkerboard. Once done is raised the user's commands drive the
// control, and the trim pins hold the code kept.
module kalvault_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic        re,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        dout0,
    output logic [15:0] wsel,
    output logic [15:0] rsel,
    output logic [15:0] w0,
    output logic [15:0] w1,
    output logic        pre,
    output logic        park,
    output logic        rd_start,
    output logic [2:0]  trim,
    output logic        done,
    output logic        fail
);

    logic       search_we;
    logic       search_re;
    logic [3:0] search_addr;
    logic       search_din;

    // The kept code also stands on the trim pins from the edge that raises done, so code is left open.
    kalvault_trim search (
        .clk, .rst_n, .dout(dout0),
        .we(search_we), .re(search_re), .addr(search_addr), .din(search_din),
        .trim, .done, .fail, .code()
    );

    // command source
    logic        command_we;
    logic        command_re;
    logic [3:0]  command_addr;
    logic [15:0] command_din;

    assign command_we   = done ? we   : search_we;
    assign command_re   = done ? re   : search_re;
    assign command_addr = done ? addr : search_addr;
    assign command_din  = done ? din  : (search_din ? 16'h5555 : 16'haaaa);

    kalvault_ctrl control (
        .clk, .we(command_we), .re(command_re), .addr(command_addr), .din(command_din),
        .wsel, .rsel, .w0, .w1, .pre, .park, .rd_start
    );

endmodule
