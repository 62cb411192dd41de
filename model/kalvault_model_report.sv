// Read access and read window against trim code at one process, supply and temperature
`timescale 1ns / 1ps

module kalvault_model_report;

    import kalvault_model_data::*;
    import kalvault_model_pkg::*;

    int  process;
    real vdd, temp;

    initial begin
        if (!$value$plusargs("process=%d", process) || !$value$plusargs("vdd=%f", vdd)
            || !$value$plusargs("temp=%f", temp)) begin
            $display("model: give +process=N +vdd=V +temp=C");
            $fatal(1);
        end
        if (process < 0 || process >= PROCESSES) begin
            $display("model: no process %0d", process);
            $fatal(1);
        end

        $display("model_process = %s", process_name(process));
        $display("model_vdd = %.4f", vdd);
        $display("model_temp = %.2f", temp);
        $display("model_t_read0_ns = %.6g", t_read0(process, vdd, temp));
        $display("model_t_leak_ns = %.6g", t_leak(process, vdd, temp));
        $display("model_ratio = %.6g", window_ratio(process, vdd, temp));
        for (int code = 0; code < 8; code++) begin
            $display("model_t_strobe_code%0d_ns = %.6g", code, t_strobe(process, code, vdd, temp));
            $display("model_t_access_code%0d_ns = %.6g", code, t_access(process, code, vdd, temp));
            $display("model_margin_read0_code%0d_ns = %.6g", code, margin_read0(process, code, vdd, temp));
            $display("model_margin_leak_code%0d_ns = %.6g", code, margin_leak(process, code, vdd, temp));
            $display("model_margin_edge_code%0d_ns = %.6g", code, margin_edge(process, code, vdd, temp));
            $display("model_passes_code%0d = %0d", code, passes(process, code, vdd, temp));
        end
        $finish;
    end

endmodule
