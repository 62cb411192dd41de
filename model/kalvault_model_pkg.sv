// Real-number model of Kalvault's read path. A read is timed from its read word line (RWL). A
// stored 0 pulls the read bitline (RBL) through the cell's read stack past the sense stage's
// switching point in t_read0, and a stored 1 lets it leak there in t_leak, the charge above the
// switching point over the leakage of the column's 16 read stacks. The strobe comes t_strobe(code)
// after the clock's falling edge, a fixed part plus one unit a code, and the latch then takes t_cq
// to its output. The word line rises t_wl after the same edge; both are timed through the
// control's nor2_1 gates, which open rsel and rd_start together.
// Every quantity is measured by the block benches at points of supply and temperature for each
// process (kalvault_model_data), and we interpolate its logarithm between those points.
`timescale 1ns / 1ps

package kalvault_model_pkg;

    import kalvault_model_data::*;

    localparam real PERIOD_NS = 100.0;

    // measured quantity at a supply and temperature
    function automatic real quantity(input int process, input int name, input real vdd, input real temp);
        int  s, t;
        real ds, dt, low, high;
        s    = segment(vdd, SUPPLIES, 1);
        ds   = share(vdd, s, SUPPLIES, 1);
        t    = segment(temp, TEMPERATURES, 0);
        dt   = share(temp, t, TEMPERATURES, 0);
        low  = blend(process, name, s, t, dt);
        high = (SUPPLIES > 1) ? blend(process, name, s + 1, t, dt) : low;
        return $exp((1.0 - ds) * $ln(low) + ds * $ln(high));
    endfunction

    function automatic real blend(input int process, input int name, input int s, input int t, input real dt);
        real low, high;
        low  = measured(process, name, s, t);
        high = (TEMPERATURES > 1) ? measured(process, name, s, t + 1) : low;
        return $exp((1.0 - dt) * $ln(low) + dt * $ln(high));
    endfunction

    function automatic real grid(input int index, input bit is_supply);
        return is_supply ? supply(index) : temperature(index);
    endfunction

    // grid segment holding x, the last one beyond the end
    function automatic int segment(input real x, input int points, input bit is_supply);
        for (int i = 0; i < points - 2; i++)
            if (x <= grid(i + 1, is_supply)) return i;
        return (points < 2) ? 0 : points - 2;
    endfunction

    // share of the way along the segment, clamped at the ends of the grid
    function automatic real share(input real x, input int index, input int points, input bit is_supply);
        real along;
        if (points < 2) return 0.0;
        along = (x - grid(index, is_supply)) / (grid(index + 1, is_supply) - grid(index, is_supply));
        return (along < 0.0) ? 0.0 : (along > 1.0) ? 1.0 : along;
    endfunction

    // strobe delay from the clock's falling edge, and after the RWL
    function automatic real t_strobe(input int process, input int code, input real vdd, input real temp);
        return quantity(process, T_STROBE0, vdd, temp) + code * quantity(process, T_UNIT, vdd, temp);
    endfunction

    function automatic real t_after_rwl(input int process, input int code, input real vdd, input real temp);
        return t_strobe(process, code, vdd, temp) - quantity(process, T_WL, vdd, temp);
    endfunction

    // read access, RWL to the latch output
    function automatic real t_access(input int process, input int code, input real vdd, input real temp);
        return t_after_rwl(process, code, vdd, temp) + quantity(process, T_CQ, vdd, temp);
    endfunction

    // RBL leakage to the switching point, fC over nA in ns
    function automatic real t_leak(input int process, input real vdd, input real temp);
        return 1.0e3 * quantity(process, Q_TRIP, vdd, temp) / quantity(process, I_LEAK, vdd, temp);
    endfunction

    function automatic real t_read0(input int process, input real vdd, input real temp);
        return quantity(process, T_READ0, vdd, temp);
    endfunction

    // read window at a code: a stored 0 must be past the sense stage, and latched, before the
    // strobe, a stored 1 must not have leaked there, and q must settle before the next clock edge
    function automatic real margin_read0(input int process, input int code, input real vdd, input real temp);
        return t_after_rwl(process, code, vdd, temp) - t_read0(process, vdd, temp)
               - quantity(process, T_SETUP, vdd, temp);
    endfunction

    function automatic real margin_leak(input int process, input int code, input real vdd, input real temp);
        return t_leak(process, vdd, temp) - t_after_rwl(process, code, vdd, temp);
    endfunction

    function automatic real margin_edge(input int process, input int code, input real vdd, input real temp);
        return PERIOD_NS / 2.0 - t_strobe(process, code, vdd, temp) - quantity(process, T_CQ, vdd, temp);
    endfunction

    function automatic bit passes(input int process, input int code, input real vdd, input real temp);
        return margin_read0(process, code, vdd, temp) > 0.0 && margin_leak(process, code, vdd, temp) > 0.0
               && margin_edge(process, code, vdd, temp) > 0.0;
    endfunction

    function automatic real window_ratio(input int process, input real vdd, input real temp);
        return t_leak(process, vdd, temp) / t_read0(process, vdd, temp);
    endfunction

endpackage
