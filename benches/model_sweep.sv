// Read access and read window against trim code, supply and temperature, as CSV
`timescale 1ns / 1ps

module kalvault_model_sweep;

    import kalvault_model_data::*;
    import kalvault_model_pkg::*;

    localparam int  STEPS_V = 5;
    localparam real VDD_LOW = 0.72;
    localparam real VDD_STEP = 0.04;
    localparam int  STEPS_T = 4;

    // Icarus has no unpacked array parameters.
    function automatic real temperature_point(input int index);
        case (index)
            0: return 0.0;
            1: return 27.0;
            2: return 50.0;
            default: return 70.0;
        endcase
    endfunction

    initial begin
        $display("process,vdd,temp,code,t_strobe_ns,t_access_ns,t_read0_ns,t_leak_ns,margin_read0_ns,margin_leak_ns,margin_edge_ns,passes");
        for (int process = 0; process < PROCESSES; process++)
            for (int s = 0; s < STEPS_V; s++)
                for (int t = 0; t < STEPS_T; t++)
                    for (int code = 0; code < 8; code++) begin
                        real vdd, temp;
                        vdd  = VDD_LOW + s * VDD_STEP;
                        temp = temperature_point(t);
                        $display("%s,%.2f,%.0f,%0d,%.4f,%.4f,%.4f,%.6g,%.4f,%.6g,%.4f,%0d",
                                 process_name(process), vdd, temp, code,
                                 t_strobe(process, code, vdd, temp), t_access(process, code, vdd, temp),
                                 t_read0(process, vdd, temp), t_leak(process, vdd, temp),
                                 margin_read0(process, code, vdd, temp), margin_leak(process, code, vdd, temp),
                                 margin_edge(process, code, vdd, temp), passes(process, code, vdd, temp));
                    end
        $finish;
    end

endmodule
