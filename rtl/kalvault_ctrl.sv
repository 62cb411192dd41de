// The macro's control logic. We register the command on the rising edge of clk, decode the row
// during the high phase and open the selected word line, the write data lines and the strobe start
// in the low phase. Each low-phase output comes from its own clock-phase gate, a NOR of clk and the
// inverted select, so that every select falls one gate after clk rises, before the registers and
// the decoder have moved.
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

    // command registers
    always_ff @(posedge clk) begin
        we_q   <= we;
        re_q   <= re;
        addr_q <= addr;
        din_q  <= din;
    end

    // row decode, a write with re set being a read
    logic        write_q;
    logic [15:0] row;

    assign write_q = we_q & ~re_q;
    assign row     = 16'd1 << addr_q;

    // low-phase outputs
    for (genvar i = 0; i < 16; i++) begin : gates
        kalvault_ctrl_phase write_row (.clk(clk), .enable_n(~(row[i] & write_q)),        .y(wsel[i]));
        kalvault_ctrl_phase read_row  (.clk(clk), .enable_n(~(row[i] & re_q)),           .y(rsel[i]));
        kalvault_ctrl_phase write_0   (.clk(clk), .enable_n(~(write_q & ~din_q[i])),     .y(w0[i]));
        kalvault_ctrl_phase write_1   (.clk(clk), .enable_n(~(write_q & din_q[i])),      .y(w1[i]));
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

// Held apart so that synthesis cannot reduce it to an inverter on re_q
(* keep_hierarchy *)
module kalvault_ctrl_park (
    input  logic read,
    input  logic pre,
    output logic park
);
    assign park = ~(read | pre);
endmodule
