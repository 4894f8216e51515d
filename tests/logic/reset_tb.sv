`timescale 1ps/1fs

module reset_tb;

    localparam int ROUNDS       = 4;
    localparam int CHECK_CYCLES = 3000;
    localparam int OUTPUT_BITS  = 26;

    logic        ref_clk;
    logic        fb_clk;
    logic        rst_n;
    logic [19:0] mon;
    logic [2:0]  reg_addr;
    logic [7:0]  reg_wdata;
    logic        reg_we;
    logic [7:0]  reg_rdata;
    logic [1:0]  nsel;
    logic [2:0]  band;
    logic [4:0]  trim;
    logic        bias_en, vctrl_hold, pump_en;
    logic        locked, trimmed, lol, no_band, fail;

    est_ctrl dut (
        .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n), .mon(mon),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .nsel(nsel), .band(band), .trim(trim), .bias_en(bias_en), .vctrl_hold(vctrl_hold),
        .pump_en(pump_en), .locked(locked), .trimmed(trimmed), .lol(lol), .no_band(no_band),
        .fail(fail)
    );

    int seed = 7;
    int round;
    int cycles_checked;
    longint checked_bits = 0;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    logic [OUTPUT_BITS-1:0] outputs;

    assign outputs = {reg_rdata, nsel, band, trim, bias_en, vctrl_hold, pump_en, locked, trimmed,
                      lol, no_band, fail};

    function automatic string bit_name(input int index);
        if (index >= 18)      bit_name = $sformatf("reg_rdata[%0d]", index - 18);
        else if (index >= 16) bit_name = $sformatf("nsel[%0d]", index - 16);
        else if (index >= 13) bit_name = $sformatf("band[%0d]", index - 13);
        else if (index >= 8)  bit_name = $sformatf("trim[%0d]", index - 8);
        else case (index)
            7:       bit_name = "bias_en";
            6:       bit_name = "vctrl_hold";
            5:       bit_name = "pump_en";
            4:       bit_name = "locked";
            3:       bit_name = "trimmed";
            2:       bit_name = "lol";
            1:       bit_name = "no_band";
            default: bit_name = "fail";
        endcase
    endfunction

    // clocks
    bit  ref_running = 1'b0;
    int  fb_mode = 0;
    real fb_half_ps = 1250.0;
    logic fb_level = 1'bx;

    initial begin
        ref_clk = 1'bx;
        wait (ref_running);
        forever begin
            ref_clk = 1'b0;
            #1250;
            ref_clk = 1'b1;
            #1250;
        end
    end

    initial begin
        fb_clk = 1'bx;
        forever begin
            if (fb_mode == 0) begin
                fb_clk = fb_level;
                #500;
            end else begin
                #(fb_half_ps);
                fb_clk = (fb_clk === 1'b1) ? 1'b0 : 1'b1;
            end
        end
    end

    // input drive
    function automatic logic [31:0] unknown_or_random(input int width);
        logic [31:0] value;
        logic [31:0] unknown;
        value = $random(seed);
        unknown = $random(seed);
        for (int k = 0; k < 32; k++) if (unknown[k] || k >= width) value[k] = 1'bx;
        unknown_or_random = value;
    endfunction

    task automatic drive_unknown;
        mon       = 20'bx;
        reg_addr  = 3'bx;
        reg_wdata = 8'bx;
        reg_we    = 1'bx;
    endtask

    task automatic drive_mixed;
        mon       = unknown_or_random(20);
        reg_addr  = unknown_or_random(3);
        reg_wdata = unknown_or_random(8);
        reg_we    = unknown_or_random(1);
    endtask

    // valid inputs after release, with each round's monitor pattern and write rate
    task automatic drive_valid(input int mode);
        int code;
        case (mode)
            0: code = (({$random(seed)} % 4) == 0) ? 10 : 11;
            1: code = -1;
            default: code = {$random(seed)} % 21;
        endcase
        if (code < 0) mon = $random(seed);
        else for (int k = 0; k < 20; k++) mon[k] = (k < code);
        reg_addr  = $random(seed);
        reg_wdata = $random(seed);
        reg_we    = (mode == 1 || mode == 3) && (({$random(seed)} % 64) == 0);
    endtask

    task automatic check_outputs;
        for (int k = 0; k < OUTPUT_BITS; k++) begin
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                if (!unknown_seen[k])
                    $display("unknown: %s is %b in round %0d, %0d cycles after release",
                             bit_name(k), outputs[k], round, cycles_checked);
                unknown_seen[k] = 1'b1;
            end
        end
        checked_bits += OUTPUT_BITS;
    endtask

    task automatic run_round(input int mode);
        // reset with the clocks running and every input unknown or random
        @(negedge ref_clk);
        rst_n = 1'b0;
        repeat (8) begin
            @(negedge ref_clk);
            drive_mixed();
            if (mode == 2) fb_level = 1'bx;
        end

        // release away from the reference edge, with the feedback clock of the round
        case (mode)
            0: begin fb_mode = 1; fb_half_ps = 1250.0; end
            1: begin fb_mode = 1; fb_half_ps = 300.0 + ({$random(seed)} % 2700); end
            2: begin fb_mode = 0; fb_level = 1'b0; end
            default: begin fb_mode = 1; fb_half_ps = 350.0; end
        endcase
        #(200 + {$random(seed)} % 800);
        rst_n = 1'b1;
        drive_valid(mode);

        cycles_checked = 0;
        repeat (CHECK_CYCLES) begin
            @(negedge ref_clk);
            check_outputs();
            cycles_checked++;
            drive_valid(mode);
            if (mode == 1 && (cycles_checked % 200) == 0)
                fb_half_ps = 300.0 + ({$random(seed)} % 2700);
        end
    endtask

    initial begin
        // everything unknown before reset, clocks included
        rst_n = 1'bx;
        drive_unknown();
        #10000;
        rst_n = 1'b0;
        #5000;
        ref_running = 1'b1;
        fb_mode = 1;

        for (round = 0; round < ROUNDS; round++) begin
            if (round > 0) drive_unknown();
            run_round(round);
        end

        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("checked_bits = %0d", checked_bits);
        $finish;
    end

endmodule
