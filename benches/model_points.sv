// Processes, supply points and temperature points of a model data package
`timescale 1ns / 1ps

module kalvault_model_points;

    import kalvault_model_data::*;

    initial begin
        $display("data_processes = %0d", PROCESSES);
        for (int process = 0; process < PROCESSES; process++)
            $display("data_process%0d = %s", process, process_name(process));
        $display("data_supplies = %0d", SUPPLIES);
        for (int s = 0; s < SUPPLIES; s++)
            $display("data_supply%0d = %.4f", s, supply(s));
        $display("data_temperatures = %0d", TEMPERATURES);
        for (int t = 0; t < TEMPERATURES; t++)
            $display("data_temperature%0d = %.4f", t, temperature(t));
        $finish;
    end

endmodule
