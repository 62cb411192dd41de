// The macro's control logic. We register the command on the rising edge of clk, decode the row
// during the high phase and open the selected word line, the write data lines and the strobe start
// in the low phase. Each low-phase output comes from its own clock-phase gate, a NOR of a clock and
// the inverted select, so that every select falls one gate after its clock rises, before the
// registers and the decoder have moved. Only what a read needs switches in a read cycle: the data
// registers take a clock gated by we, and the write gates a write clock that stays high outside
// the low phase of a write.
module kalvault_ctrl (
    input  logic        clk,
    input  logic        we,
    input  logic        re,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] wsel,
    output logic [15:0] rsel,
    output logic [15:0] w0,
    output logic [15:0] w1,
    output logic        pre,
    output logic        park,
    output logic        rd_start
);

    logic        we_q;
    logic        re_q;
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic        data_clk;
    logic        write_clk;

    // command registers
    always_ff @(posedge clk) begin
        we_q   <= we;
        re_q   <= re;
        addr_q <= addr;
    end

    // data registers, clocked in write cycles only
    kalvault_ctrl_clock_gate data_gate (.clk(clk), .enable(we), .gclk(data_clk));

    always_ff @(posedge data_clk)
        din_q <= din;

    // row decode, a write with re set being a read
    logic        write_q;
    logic [15:0] row;

    assign write_q = we_q & ~re_q;
    assign row     = 16'd1 << addr_q;

    // low-phase outputs
    kalvault_ctrl_write_clock write_clock (.clk(clk), .write(write_q), .write_clk(write_clk));

    for (genvar i = 0; i < 16; i++) begin : gates
        kalvault_ctrl_phase write_row (.clk(write_clk), .enable_n(~(row[i] & write_q)),    .y(wsel[i]));
        kalvault_ctrl_phase read_row  (.clk(clk),       .enable_n(~(row[i] & re_q)),       .y(rsel[i]));
        kalvault_ctrl_phase write_0   (.clk(write_clk), .enable_n(~(write_q & ~din_q[i])), .y(w0[i]));
        kalvault_ctrl_phase write_1   (.clk(write_clk), .enable_n(~(write_q & din_q[i])),  .y(w1[i]));
    end

    kalvault_ctrl_phase read_start (.clk(clk), .enable_n(~re_q), .y(rd_start));

    // read bitline precharge and park
    assign pre = re_q & clk;

    // park is !re_q, but taken through pre so that it rises only once pre has fallen: at the edge
    // that ends a read, pre pulses for a clock-to-output delay and must be off before park turns on
    kalvault_ctrl_park park_gate (.read(re_q), .pre(pre), .park(park));

endmodule

// Held apart from the decode so that synthesis keeps clk as the last input before the output
(* keep_hierarchy *)
module kalvault_ctrl_phase (
    input  logic clk,
    input  logic enable_n,
    output logic y
);
    assign y = ~(clk | enable_n);
endmodule

// The kit's clock gate, whose latch holds enable from the rising edge of clk through the high phase
(* keep_hierarchy *)
module kalvault_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_2 gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
    logic enable_held;

    always_latch
        if (!clk) enable_held = enable;

    assign gclk = clk & enable_held;
`endif
endmodule

// High except in the low phase of a write cycle. It drives the 48 write gates and their wire,
// about 0.2 pF, so it is the kit's or2b at four times drive, named here rather than left to the
// mapper's smallest cell.
(* keep_hierarchy *)
module kalvault_ctrl_write_clock (
    input  logic clk,
    input  logic write,
    output logic write_clk
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__or2b_4 gate (.A(clk), .B_N(write), .X(write_clk));
`else
    assign write_clk = clk | ~write;
`endif
endmodule

// Held apart so that synthesis cannot reduce it to an inverter on re_q
(* keep_hierarchy *)
module kalvault_ctrl_park (
    input  logic read,
    input  logic pre,
    output logic park
);
    assign park = ~(read | pre);
endmodule
