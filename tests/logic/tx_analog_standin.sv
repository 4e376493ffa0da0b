// Behavioural stand-in for the driver and comparator
`timescale 1ps / 1ps

module tx_analog_standin (
    input  logic       ck250,
    input  logic [7:0] msb,
    input  logic [7:0] lsb,
    input  logic       driver_en,
    input  logic [4:0] trim_m,
    input  logic [4:0] trim_l,
    input  logic       comp_en,
    input  logic       comp_sel,
    input  logic       comp_neg,
    input  logic       comp_swap,
    input  logic       comp_short,
    input  logic [4:0] comp_trim,
    input  logic       comp_clk,
    output logic       comp_out
);

    // Driver: levels linear in code, I = I_nom (0.75 + 0.5 code / 31)
    real load_ohm      = 50.7;
    real msb_current_a = 3.6e-3;
    real lsb_current_a = 1.8e-3;
    real negative_gain = 1.0;

    // Ladder taps
    real outer_tap_v = 0.25;
    real inner_tap_v = 0.25 / 3.0;

    // Comparator: offset, trim of 40 mV over 31 codes, per-state trip shifts
    real offset_v           = 0.0;
    real trim_step_v        = 0.040 / 31.0;
    real shift_swap_low_v   = 0.0;
    real shift_swap_high_v  = 0.0;
    real noise_rms_v        = 0.0;
    int  noise_seed         = 1;
    bit  swap_dead          = 1'b0;

    // Transport lag of the driver and comparator inputs, in ps
    real driver_lag_ps     = 1000.0;
    real comparator_lag_ps = 1000.0;

    // Comparator delay from the rising edge of comp_clk, in ps
    real decision_delay_ps = 3900.0;

    // Decisions taken, any taken on a mixed symbol, and the shortest waits seen
    int  decisions       = 0;
    int  mixed_decisions = 0;
    real last_driver_change_ps     = 0.0;
    real last_comparator_change_ps = 0.0;
    real shortest_driver_wait_ps     = 1.0e12;
    real shortest_comparator_wait_ps = 1.0e12;

    logic [7:0] msb_late;
    logic [7:0] lsb_late;
    logic [4:0] trim_m_late;
    logic [4:0] trim_l_late;
    logic       sel_late;
    logic       neg_late;
    logic       swap_late;
    logic       short_late;
    logic [4:0] comp_trim_late;

    // Delay the inputs as they reach the decision
    always @(msb)        msb_late       <= #(driver_lag_ps) msb;
    always @(lsb)        lsb_late       <= #(driver_lag_ps) lsb;
    always @(trim_m)     trim_m_late    <= #(driver_lag_ps) trim_m;
    always @(trim_l)     trim_l_late    <= #(driver_lag_ps) trim_l;
    always @(comp_sel)   sel_late       <= #(comparator_lag_ps) comp_sel;
    always @(comp_neg)   neg_late       <= #(comparator_lag_ps) comp_neg;
    always @(comp_swap)  swap_late      <= #(comparator_lag_ps) comp_swap;
    always @(comp_short) short_late     <= #(comparator_lag_ps) comp_short;
    always @(comp_trim)  comp_trim_late <= #(comparator_lag_ps) comp_trim;

    // Note the last change of each group of inputs
    always @(msb or lsb or trim_m or trim_l or driver_en)
        last_driver_change_ps = $realtime;
    always @(comp_en or comp_sel or comp_neg or comp_swap or comp_short or comp_trim)
        last_comparator_change_ps = $realtime;

    function automatic real current_scale(input logic [4:0] code);
        return 0.75 + 0.5 * real'(code) / 31.0;
    endfunction

    // Differential level of a symbol index (2 msb + lsb) at given codes
    function automatic real level(input int symbol, input int code_msb, input int code_lsb);
        real msb_part;
        real lsb_part;
        real value;
        msb_part = load_ohm * msb_current_a * current_scale(5'(code_msb));
        lsb_part = load_ohm * lsb_current_a * current_scale(5'(code_lsb));
        value = ((symbol & 2) != 0 ? msb_part : -msb_part) + ((symbol & 1) != 0 ? lsb_part : -lsb_part);
        return (value < 0.0) ? value * negative_gain : value;
    endfunction

    // Decide on the rising edge of comp_clk
    initial comp_out = 1'b0;

    always @(posedge comp_clk) begin
        real pad;
        real reference;
        real difference;
        real offset;
        real sigma;
        real trip;
        real noise;
        logic result;

        decisions = decisions + 1;
        if ($realtime - last_driver_change_ps < shortest_driver_wait_ps)
            shortest_driver_wait_ps = $realtime - last_driver_change_ps;
        if ($realtime - last_comparator_change_ps < shortest_comparator_wait_ps)
            shortest_comparator_wait_ps = $realtime - last_comparator_change_ps;
        if (msb_late != {8{msb_late[0]}} || lsb_late != {8{lsb_late[0]}})
            mixed_decisions = mixed_decisions + 1;

        pad        = driver_en ? level(2 * msb_late[0] + lsb_late[0], trim_m_late, trim_l_late) : 0.0;
        reference  = sel_late ? inner_tap_v : outer_tap_v;
        difference = neg_late ? pad + reference : pad - reference;
        offset     = offset_v - (real'(comp_trim_late) - 15.5) * trim_step_v;
        sigma      = (swap_late && !swap_dead) ? -1.0 : 1.0;
        trip       = sigma * offset;
        if (short_late) begin
            difference = 0.0;
        end else begin
            trip = trip + ((sigma > 0.0) ? shift_swap_low_v : shift_swap_high_v);
        end
        noise = 0.0;
        if (noise_rms_v > 0.0)
            noise = noise_rms_v * real'($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
        result = sigma * (difference - trip) + noise > 0.0;
        if (!comp_en) result = 1'bx;
        comp_out <= #(decision_delay_ps) result;
    end

endmodule
