`timescale 1ps/1fs

module loop_standin (
    input  logic        ref_clk,
    input  logic [1:0]  nsel,
    input  logic [2:0]  band,
    input  logic [4:0]  trim,
    input  logic        bias_en,
    input  logic        vctrl_hold,
    input  logic        pump_en,
    output logic        fb_clk,
    output logic [19:0] mon
);

    // settings, written by the testbench between cases
    real band0_ghz;
    real band_step;
    real window_span;
    real mismatch;
    real overlap_ps;
    real tau_ps;
    real gain_p;
    real gain_i;
    bit  pump_dead;
    bit  fb_dead;
    bit  fb_stuck_level;

    // loop state
    real vctrl;
    real kick_ps;
    real ref_time;
    real fb_time;
    real pulse_start;
    int  pulse;
    int  code;
    bit  bad_ratio_seen;

    task automatic defaults;
        band0_ghz      = 3.9;
        band_step      = 1.1;
        window_span    = 2.3;
        mismatch       = 0.13;
        overlap_ps     = 40.0;
        tau_ps         = 10.0;
        gain_p         = 0.25;
        gain_i         = 4.8e-6;
        pump_dead      = 1'b0;
        fb_dead        = 1'b0;
        fb_stuck_level = 1'b0;
        vctrl          = 0.5;
        kick_ps        = 0.0;
        pulse          = 0;
        bad_ratio_seen = 1'b0;
    endtask

    initial defaults;

    function automatic int ratio;
        case (nsel)
            2'b00:   ratio = 12;
            2'b01:   ratio = 14;
            default: ratio = 16;
        endcase
    endfunction

    function automatic real ring_ghz;
        real control;
        control = vctrl_hold ? 0.5 : vctrl;
        ring_ghz = band0_ghz * $pow(band_step, band) * $pow(window_span, control - 0.5);
    endfunction

    function automatic real fb_period_ps;
        fb_period_ps = ratio() * 1000.0 / ring_ghz();
    endfunction

    // divided clock
    // Each half period follows the present vctrl, and the proportional kick of a pulse moves
    // the first rising edge that is scheduled after the pulse ends.
    initial begin : divided_clock
        real half;
        fb_clk = 1'b0;
        forever begin
            if (fb_dead || !bias_en) begin
                fb_clk = fb_stuck_level;
                @(posedge ref_clk);
            end else begin
                half = fb_period_ps() / 2.0 - kick_ps;
                kick_ps = 0.0;
                if (half < 20.0) half = 20.0;
                #(half) fb_clk = 1'b1;
                #(fb_period_ps() / 2.0) fb_clk = 1'b0;
            end
        end
    end

    always @(posedge ref_clk) if (bias_en && nsel == 2'b11) bad_ratio_seen = 1'b1;

    // ideal phase detector and both pumps, acting at the end of each pulse
    task automatic pulse_end(input real late_ps);
        real up_width;
        real dn_width;
        real dn_current;
        real net;
        up_width   = (late_ps > 0.0 ? late_ps : 0.0) + overlap_ps;
        dn_width   = (late_ps < 0.0 ? -late_ps : 0.0) + overlap_ps;
        dn_current = 1.0 + mismatch + 0.02 * $signed(trim);
        net        = up_width - dn_current * dn_width;
        if (!pump_dead && !vctrl_hold) begin
            kick_ps = kick_ps + gain_p * net;
            vctrl   = vctrl + gain_i * net;
            if (vctrl < 0.0) vctrl = 0.0;
            if (vctrl > 1.0) vctrl = 1.0;
        end
    endtask

    always @(posedge ref_clk) begin
        ref_time = $realtime;
        if (vctrl_hold) begin
            vctrl   = 0.5;
            kick_ps = 0.0;
        end
        if (!pump_en) pulse = 0;
        else if (pulse == 0) begin
            pulse       = 1;
            pulse_start = $realtime;
        end else if (pulse == -1) begin
            pulse_end(pulse_start - $realtime);
            pulse = 0;
        end
    end

    always @(posedge fb_clk) begin
        fb_time = $realtime;
        if (!pump_en) pulse = 0;
        else if (pulse == 0) begin
            pulse       = -1;
            pulse_start = $realtime;
        end else if (pulse == 1) begin
            pulse_end($realtime - pulse_start);
            pulse = 0;
        end
    end

    // monitor code from the skew, captured on the falling reference edge
    always @(negedge ref_clk) begin
        code = 11 + $rtoi($floor((fb_time - ref_time) / tau_ps));
        if (code < 0) code = 0;
        if (code > 20) code = 20;
        for (int k = 0; k < 20; k++) mon[k] <= (k < code);
    end

endmodule
