// Outputs of the macro's logic that are still unknown after reset
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS     = 100.0;
    localparam int  RESET_CYCLES  = 4;
    localparam int  SAMPLE_CYCLES = 4;
    localparam int  SEARCH_CYCLES = 400;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        we    = 1'b0;
    logic        re    = 1'b0;
    logic [3:0]  addr  = '0;
    logic [15:0] din   = '0;
    logic        dout0 = 1'b0;
    logic [15:0] wsel, rsel, w0, w1;
    logic        pre, park, rd_start, done, fail;
    logic [2:0]  trim;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    kalvault_logic dut (
        .clk, .rst_n, .we, .re, .addr, .din, .dout0,
        .wsel, .rsel, .w0, .w1, .pre, .park, .rd_start, .trim, .done, .fail
    );

    // output bits in one word, and whether each has been seen unknown
    localparam int BITS = 16 * 4 + 3 + 3 + 2;

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;

    assign outputs = {wsel, rsel, w0, w1, pre, park, rd_start, trim, done, fail};

    function automatic string bit_name(input int index);
        if (index >= 56) return $sformatf("wsel[%0d]", index - 56);
        if (index >= 40) return $sformatf("rsel[%0d]", index - 40);
        if (index >= 24) return $sformatf("w0[%0d]", index - 24);
        if (index >= 8)  return $sformatf("w1[%0d]", index - 8);
        case (index)
            7: return "pre";
            6: return "park";
            5: return "rd_start";
            4: return "trim[2]";
            3: return "trim[1]";
            2: return "trim[0]";
            1: return "done";
            default: return "fail";
        endcase
    endfunction

    task automatic sample(input string point);
        for (int i = 0; i < BITS; i++)
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown %s at %.1f ns, %s", bit_name(i), $realtime, point);
            end
    endtask

    // each phase of a cycle, at its middle
    task automatic sample_cycles(input string point);
        for (int cycle = 1; cycle <= SAMPLE_CYCLES; cycle++) begin
            @(posedge clk);
            #(PERIOD_NS / 4.0) sample($sformatf("%s, cycle %0d, clk high", point, cycle));
            @(negedge clk);
            #(PERIOD_NS / 4.0) sample($sformatf("%s, cycle %0d, clk low", point, cycle));
        end
    endtask

    // The user's inputs stay idle and dout0 stays low, so the search ends with fail raised.
    initial begin
        int cycles;

        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        #(PERIOD_NS / 4.0) sample("low phase of release");
        sample_cycles("after release");

        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        if (done !== 1'b1)
            $display("search_done = 0");
        else
            $display("search_done = 1");
        sample_cycles("after done");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
