// Trim search driving the macro's cycle model, checked against a plain reference of the window
`timescale 1ns / 1ps

module trim_tb;

    import kalvault_model_data::*;
    import kalvault_model_pkg::*;

    localparam int SEARCH_CYCLES = 400;
    localparam int HOLD_CYCLES   = 32;
    localparam int RESET_CYCLES  = 3;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        we, re, din, done, fail;
    logic [3:0]  addr;
    logic [2:0]  trim, code;
    logic [15:0] dout;

    int failures = 0;
    int cases    = 0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    kalvault_trim search (
        .clk, .rst_n, .dout(dout[0]), .we, .re, .addr, .din, .trim, .done, .fail, .code
    );

    // data bit widened to the checkerboard word, as in kalvault_logic
    kalvault_model macro (
        .clk, .we, .re, .addr, .din(din ? 16'h5555 : 16'haaaa), .trim, .dout
    );

    // reference

    function automatic logic [7:0] passing_codes(input int process, input real vdd, input real temp,
                                                 input logic [7:0] broken);
        logic [7:0] passing;
        for (int c = 0; c < 8; c++)
            passing[c] = passes(process, c, vdd, temp) && !broken[c];
        return passing;
    endfunction

    // centre of the longest run rounded down, the first run on a tie, -1 with no passing code
    function automatic int expected_code(input logic [7:0] passing);
        int first, last, length, best_length, centre;
        best_length = 0;
        centre      = -1;
        first       = 0;
        while (first < 8) begin
            if (!passing[first]) begin
                first++;
                continue;
            end
            last = first;
            while (last < 7 && passing[last + 1]) last++;
            length = last - first + 1;
            if (length > best_length) begin
                best_length = length;
                centre      = (first + last) / 2;
            end
            first = last + 1;
        end
        return centre;
    endfunction

    // Corner conditions come from the specification's corner table as +vdd_NAME and +temp_NAME.
    task automatic corner_point(input string corner, output int process, output real vdd, output real temp);
        if (!$value$plusargs({"vdd_", corner, "=%f"}, vdd) || !$value$plusargs({"temp_", corner, "=%f"}, temp))
            $fatal(1, "trim_tb: no supply or temperature given for corner %s", corner);

        process = -1;
        for (int p = 0; p < PROCESSES; p++)
            if (process_name(p) == corner) process = p;
        if (process < 0)
            $fatal(1, "trim_tb: the model data hold no process %s", corner);
    endtask

    task automatic check(input string name, input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, what);
        end
    endtask

    // one search

    task automatic start_search(input int process, input real vdd, input real temp, input logic [7:0] broken);
        @(negedge clk);
        rst_n = 1'b0;
        macro.process      = process;
        macro.vdd          = vdd;
        macro.temp         = temp;
        macro.broken_codes = broken;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic run_case(input string name, input string corner, input logic [7:0] broken);
        logic [7:0] passing;
        logic [2:0] kept;
        logic       failed;
        int         process, expected, cycles;
        real        vdd, temp;
        bit         held;

        cases++;
        corner_point(corner, process, vdd, temp);
        passing  = passing_codes(process, vdd, temp, broken);
        expected = expected_code(passing);
        start_search(process, vdd, temp, broken);

        // Outputs are sampled at the falling edge, half a cycle from the edges that move them.
        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        $display("case %s: %s %.2f V %.0f C, broken %b, passing %b, expected %0d, code %0d, fail %b, done %b after %0d cycles",
                 name, process_name(process), vdd, temp, broken, passing, expected, code, fail, done, cycles);
        if (done !== 1'b1) begin
            check(name, 1'b0, $sformatf("done not raised in %0d cycles", SEARCH_CYCLES));
            return;
        end

        if (expected < 0) begin
            check(name, fail === 1'b1, $sformatf("fail is %b with no passing code", fail));
        end else begin
            check(name, fail === 1'b0, $sformatf("fail is %b with passing codes %b", fail, passing));
            check(name, code === 3'(expected), $sformatf("code %0d, expected %0d", code, expected));
        end
        check(name, trim === code, $sformatf("trim pins %0d at done, code %0d", trim, code));

        // result held
        kept   = code;
        failed = fail;
        held   = 1'b1;
        for (int cycle = 1; cycle <= HOLD_CYCLES && held; cycle++) begin
            @(negedge clk);
            if (done !== 1'b1 || fail !== failed || code !== kept || trim !== kept) begin
                held = 1'b0;
                check(name, 1'b0, $sformatf("%0d cycles after done: done %b, fail %b, code %0d, trim pins %0d",
                                            cycle, done, fail, code, trim));
            end
        end
    endtask

    // A search cut short by reset, then run again in full at another window.
    task automatic run_restart(input string name);
        int  process;
        real vdd, temp;
        corner_point("tt", process, vdd, temp);
        start_search(process, vdd, temp, 8'hff);
        repeat (80) @(negedge clk);
        run_case(name, "tt", 8'b0000_0111);
    endtask

    initial begin
        macro.broken_codes = '0;

        // corners as they are
        run_case("corner_tt", "tt", 8'b0000_0000);
        run_case("corner_ss", "ss", 8'b0000_0000);
        run_case("corner_ff", "ff", 8'b0000_0000);
        run_case("corner_fs", "fs", 8'b0000_0000);
        run_case("corner_sf", "sf", 8'b0000_0000);

        // windows at the ends of the code range
        run_case("low_end_pair", "tt", 8'b1111_1100);
        run_case("low_end_three", "tt", 8'b1111_1000);
        run_case("high_end_pair", "tt", 8'b0011_1111);
        run_case("high_end_four", "tt", 8'b0000_1111);
        run_case("code_7_alone", "tt", 8'b0111_1111);
        run_case("code_0_alone", "tt", 8'b1111_1110);
        run_case("code_4_alone", "tt", 8'b1110_1111);

        // two runs
        run_case("hole_longer_above", "tt", 8'b0000_0100);
        run_case("hole_longer_below", "tt", 8'b0010_0000);
        run_case("tie_of_three", "tt", 8'b0001_1000);
        run_case("tie_of_two", "tt", 8'b0011_1100);
        run_case("three_runs", "tt", 8'b0100_1001);
        run_case("hole_at_ss", "ss", 8'b0001_0000);

        // no passing code
        run_case("none_pass", "tt", 8'b1111_1111);
        run_case("none_pass_ff", "ff", 8'b1111_1111);

        run_restart("reset_mid_search");

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
