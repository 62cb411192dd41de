// Strobe trim search. We write a checkerboard into one column, then read its 16 rows at each of
// the eight trim codes, one full pass per code, and mark a code as passing when all 16 reads come
// back right. The code kept is the centre of the longest run of passing codes, rounded down, and
// fail is raised when no code passes. Commands leave here one cycle ahead of the macro's own
// registers, so the trim code and the expected data are delayed to match the cycle that uses them.
// From the edge that raises done, the trim pins carry the code kept.
module kalvault_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic       we,
    output logic       re,
    output logic [3:0] addr,
    output logic       din,
    output logic [2:0] trim,
    output logic       done,
    output logic       fail,
    output logic [2:0] code
);

    typedef enum logic [1:0] {WRITE, READ, DRAIN} state_t;

    state_t     state;
    logic [3:0] row;
    logic [2:0] read_code;
    logic [2:0] issue_code;
    logic [7:0] passed;

    // column 0 of the checkerboard, 0x5555 at even addresses
    function automatic logic pattern(input logic [3:0] a);
        return ~a[0];
    endfunction

    // command issue
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WRITE;
            row       <= '0;
            read_code  <= '0;
            issue_code <= '0;
            we        <= 1'b0;
            re        <= 1'b0;
            addr      <= '0;
            din       <= 1'b0;
        end else begin
            we   <= 1'b0;
            re   <= 1'b0;
            case (state)
                WRITE: begin
                    we   <= 1'b1;
                    addr <= row;
                    din  <= pattern(row);
                    row  <= row + 4'd1;
                    if (row == 4'd15) state <= READ;
                end
                READ: begin
                    re   <= 1'b1;
                    addr <= row;
                    issue_code <= read_code;
                    row  <= row + 4'd1;
                    if (row == 4'd15) begin
                        read_code <= read_code + 3'd1;
                        if (read_code == 3'd7) state <= DRAIN;
                    end
                end
                default: ;
            endcase
        end
    end

    // Pipeline that follows each read: the macro takes a command one edge after it leaves here,
    // and the data it reads are ready at the edge after that.
    logic       taken_read;
    logic [2:0] taken_code;
    logic       taken_expect;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            taken_read   <= 1'b0;
            taken_code   <= '0;
            taken_expect <= 1'b0;
        end else begin
            taken_read   <= re;
            taken_code   <= issue_code;
            taken_expect <= pattern(addr);
        end
    end

    // pass marks, a code passes until one of its reads is wrong
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            passed <= 8'hff;
        else if (taken_read && dout != taken_expect)
            passed[taken_code] <= 1'b0;
    end

    // longest run of passing codes
    logic [2:0] best_start, best_end;
    logic       any_pass;

    always_comb begin
        logic [3:0] run, best;
        logic [2:0] start;
        run        = '0;
        best       = '0;
        start      = '0;
        best_start = '0;
        best_end   = '0;
        for (int i = 0; i < 8; i++) begin
            if (passed[i]) begin
                if (run == 0) start = 3'(i);
                run = run + 4'd1;
                if (run > best) begin
                    best       = run;
                    best_start = start;
                    best_end   = 3'(i);
                end
            end else begin
                run = '0;
            end
        end
        any_pass = (best != 0);
    end

    logic [2:0] centre;
    logic       finish;

    assign centre = 3'((4'(best_start) + 4'(best_end)) >> 1);
    assign finish = state == DRAIN && !re && !taken_read && !done;

    // result, once the last read has been sampled
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done <= 1'b0;
            fail <= 1'b0;
            code <= '0;
        end else if (finish) begin
            done <= 1'b1;
            fail <= !any_pass;
            code <= centre;
        end
    end

    // trim pins, the code of the read under way, then the code kept
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= '0;
        else if (finish)
            trim <= centre;
        else if (!done)
            trim <= issue_code;
    end

endmodule
