`timescale 1ps/1fs

module est_ctrl_tb;

    localparam real REF_PS = 2500.0;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic [2:0]  reg_addr;
    logic [7:0]  reg_wdata;
    logic        reg_we;
    logic [7:0]  reg_rdata;
    logic [1:0]  nsel;
    logic [2:0]  band;
    logic [4:0]  trim;
    logic        bias_en, vctrl_hold, pump_en;
    logic        locked, trimmed, lol, no_band, fail;
    logic        fb_clk;
    logic [19:0] mon;

    always #(REF_PS / 2.0) ref_clk = ~ref_clk;

    loop_standin loop (
        .ref_clk(ref_clk), .nsel(nsel), .band(band), .trim(trim), .bias_en(bias_en),
        .vctrl_hold(vctrl_hold), .pump_en(pump_en), .fb_clk(fb_clk), .mon(mon)
    );

    est_ctrl dut (
        .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n), .mon(mon),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .nsel(nsel), .band(band), .trim(trim), .bias_en(bias_en), .vctrl_hold(vctrl_hold),
        .pump_en(pump_en), .locked(locked), .trimmed(trimmed), .lol(lol), .no_band(no_band),
        .fail(fail)
    );

    // bookkeeping
    int    failures = 0;
    int    cases = 0;
    int    case_failures;
    string misses = "";
    string case_name;
    int    cycle = 0;
    int    releases;
    int    holds;
    bit    seen_locked, seen_lol, seen_no_band, seen_fail, seen_trimmed;
    bit    released_band_valid;
    int    released_band;

    always @(posedge ref_clk) cycle++;
    always @(posedge pump_en) begin
        releases++;
        released_band = band;
        released_band_valid = 1'b1;
    end
    always @(posedge vctrl_hold) holds++;
    always @(posedge ref_clk) begin
        if (locked)  seen_locked  = 1'b1;
        if (trimmed) seen_trimmed = 1'b1;
        if (lol)     seen_lol     = 1'b1;
        if (no_band) seen_no_band = 1'b1;
        if (fail)    seen_fail    = 1'b1;
    end

    task automatic clear_seen;
        releases = 0;
        holds = 0;
        seen_locked = 1'b0;
        seen_trimmed = 1'b0;
        seen_lol = 1'b0;
        seen_no_band = 1'b0;
        seen_fail = 1'b0;
        released_band_valid = 1'b0;
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("  check failed: %s (cycle %0d)", what, cycle);
        end
    endtask

    task automatic start_case(input string name);
        case_name = name;
        case_failures = 0;
        cases++;
        $display("case %s", name);
    endtask

    task automatic end_case(input string summary);
        if (case_failures == 0) $display("  pass: %s", summary);
        else begin
            $display("  miss: %s", summary);
            misses = {misses, " ", case_name};
        end
    endtask

    // reset with the stand-in at its defaults
    task automatic reset_all;
        rst_n = 1'b0;
        reg_we = 1'b0;
        reg_addr = 3'd0;
        reg_wdata = 8'd0;
        loop.defaults();
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        wait_cycles(4);
        clear_seen();
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic reg_write(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic reg_read(input logic [2:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        data = reg_rdata;
    endtask

    // cycles waited, or -1 after limit cycles
    task automatic wait_locked(input int limit, output int waited);
        waited = 0;
        while (!locked && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
        if (!locked) waited = -1;
    endtask

    task automatic wait_trimmed(input int limit, output int waited);
        waited = 0;
        while (!trimmed && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
        if (!trimmed) waited = -1;
    endtask

    task automatic wait_flag(input int limit, output int waited);
        waited = 0;
        while (!(fail || no_band) && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
        if (!(fail || no_band)) waited = -1;
    endtask

    function automatic int ratio_of(input logic [1:0] code);
        case (code)
            2'b00:   ratio_of = 12;
            2'b01:   ratio_of = 14;
            default: ratio_of = 16;
        endcase
    endfunction

    // band whose centre counts nearest 64, ties to the lower band
    function automatic int nearest_band(input int ratio);
        real target_ghz;
        real error;
        real best;
        nearest_band = 0;
        best = 1.0e9;
        target_ghz = ratio * 0.4;
        for (int b = 0; b < 8; b++) begin
            error = 64.0 * loop.band0_ghz * $pow(loop.band_step, b) / target_ghz - 64.0;
            if (error < 0.0) error = -error;
            if (error < best) begin
                best = error;
                nearest_band = b;
            end
        end
    endfunction

    function automatic int trim_value;
        trim_value = $signed(trim);
    endfunction

    // cold start
    task automatic cold_start(input logic [1:0] ratio_code, input real mismatch);
        int lock_cycles;
        int trim_cycles;
        real ideal;
        start_case($sformatf("cold_start_n%0d", ratio_of(ratio_code)));
        reset_all();
        loop.mismatch = mismatch;
        if (ratio_code != 2'b10) reg_write(3'd1, {6'd0, ratio_code});
        clear_seen();
        wait_locked(1200, lock_cycles);
        check(lock_cycles >= 0, "locked within 3 us");
        check(released_band_valid && released_band == nearest_band(ratio_of(ratio_code)),
              $sformatf("released in band %0d, nearest is %0d", released_band,
                        nearest_band(ratio_of(ratio_code))));
        wait_trimmed(40000, trim_cycles);
        check(trim_cycles >= 0, "trimmed within 100 us of lock");
        ideal = -mismatch / 0.02;
        check(trim_value() >= ideal - 1.0 && trim_value() <= ideal + 1.0,
              $sformatf("trim %0d within one step of %.1f", trim_value(), ideal));
        wait_cycles(500);
        check(locked && trimmed, "still locked and trimmed 500 cycles later");
        check(!seen_lol && !seen_no_band && !seen_fail, "no lol, no_band or fail");
        check(releases == 1 && holds == 0, $sformatf("one release (%0d), no restart (%0d)",
              releases, holds));
        check(nsel == ratio_code, "divider ratio as written");
        check(!loop.bad_ratio_seen, "ratio code 11 never driven");
        end_case($sformatf("band %0d, locked after %0d cycles, trimmed %0d cycles later at trim %0d",
                           band, lock_cycles, trim_cycles, trim_value()));
    endtask

    // target beyond an end band
    task automatic beyond_end(input string name, input real band0_ghz, input int end_band);
        int flag_cycles;
        int releases_at_flag;
        int holds_at_flag;
        logic [7:0] count;
        start_case(name);
        reset_all();
        loop.band0_ghz = band0_ghz;
        wait_flag(3000, flag_cycles);
        reg_read(3'd5, count);
        check(flag_cycles >= 0 && no_band, "no_band within 3000 cycles");
        check(band == end_band, $sformatf("band %0d, expected %0d", band, end_band));
        releases_at_flag = releases;
        holds_at_flag = holds;
        wait_cycles(4000);
        check(no_band && !fail && !seen_locked && !seen_lol, "no_band alone, never locked");
        check(releases == 1 && releases_at_flag == 1 && holds == holds_at_flag && holds == 0,
              $sformatf("no restart (releases %0d, holds %0d)", releases, holds));
        end_case($sformatf("no_band after %0d cycles in band %0d, last count %0d", flag_cycles, band,
                           count));
    endtask

    // target near the edge of an end band's window
    task automatic edge_of_end(input string name, input real band0_ghz, input int end_band);
        int lock_cycles;
        start_case(name);
        reset_all();
        loop.band0_ghz = band0_ghz;
        wait_locked(1200, lock_cycles);
        check(lock_cycles >= 0, "locked within 3 us");
        check(band == end_band, $sformatf("band %0d, expected %0d", band, end_band));
        wait_cycles(1000);
        check(locked && !seen_no_band && !seen_fail && !seen_lol, "locked, no flag");
        check(releases == 1, $sformatf("one release (%0d)", releases));
        end_case($sformatf("locked in band %0d after %0d cycles, vctrl %.3f", band, lock_cycles,
                           loop.vctrl));
    endtask

    task automatic ratio_change;
        int lock_cycles;
        int relock_cycles;
        int trim_cycles;
        start_case("ratio_16_to_12");
        reset_all();
        wait_locked(1200, lock_cycles);
        check(lock_cycles >= 0 && nsel == 2'b10, "locked at N = 16");
        wait_trimmed(40000, trim_cycles);
        reg_write(3'd1, 8'h00);
        @(posedge ref_clk);
        check(!locked && !trimmed && vctrl_hold && !pump_en, "restarted from step 1");
        wait_locked(1200, relock_cycles);
        check(relock_cycles >= 0, "locked again within 3 us");
        check(nsel == 2'b00 && band == nearest_band(12),
              $sformatf("N = 12 in band %0d, nearest %0d", band, nearest_band(12)));
        wait_cycles(500);
        check(locked && !seen_lol && !seen_no_band && !seen_fail, "locked, no flag");
        check(releases == 2 && holds == 1, $sformatf("two releases (%0d), one restart (%0d)",
              releases, holds));
        end_case($sformatf("locked in band %0d, again in band %0d after %0d cycles", nearest_band(16),
                           band, relock_cycles));
    endtask

    task automatic dead_pump;
        int flag_cycles;
        start_case("dead_pump");
        reset_all();
        loop.band0_ghz = 3.8;
        loop.pump_dead = 1'b1;
        wait_flag(4000, flag_cycles);
        check(flag_cycles >= 0 && fail && !no_band, "fail within 4000 cycles");
        check(releases == 3 && holds == 3, $sformatf("three timeouts (releases %0d, holds %0d)",
              releases, holds));
        wait_cycles(2000);
        check(fail && !pump_en && vctrl_hold && !seen_locked, "stopped, pumps off, vctrl held");
        check(releases == 3, "no attempt after fail");
        end_case($sformatf("fail after %0d cycles and %0d releases", flag_cycles, releases));
    endtask

    task automatic dead_feedback(input bit level);
        int flag_cycles;
        logic [7:0] count;
        start_case($sformatf("dead_feedback_%0d", level));
        reset_all();
        loop.fb_dead = 1'b1;
        loop.fb_stuck_level = level;
        wait_flag(4000, flag_cycles);
        check(flag_cycles >= 0, "a flag within 4000 cycles");
        reg_read(3'd5, count);
        check(count == 8'd0, $sformatf("last count %0d", count));
        wait_cycles(2000);
        check(!seen_locked && (fail || no_band), "never locked, flag held");
        end_case($sformatf("fail %0d, no_band %0d after %0d cycles", fail, no_band, flag_cycles));
    endtask

    task automatic reset_in_search;
        int lock_cycles;
        int trim_cycles;
        int waited;
        start_case("reset_in_search");
        reset_all();
        loop.mismatch = -0.09;
        waited = 0;
        while (!(vctrl_hold && bias_en && band != 3'd4) && waited < 1000) begin
            @(posedge ref_clk);
            waited++;
        end
        check(waited < 1000, "search reached its second trial");
        wait_cycles(20);
        #(REF_PS / 3.0) rst_n = 1'b0;
        #1;
        check(!locked && !trimmed && !lol && !no_band && !fail && bias_en && vctrl_hold
              && !pump_en && band == 3'd4 && nsel == 2'b10 && trim == 5'd0
              && reg_rdata == 8'd0, "outputs at their reset values during reset");
        wait_cycles(3);
        @(negedge ref_clk);
        rst_n = 1'b1;
        clear_seen();
        wait_locked(1200, lock_cycles);
        check(lock_cycles >= 0 && band == nearest_band(16), "locked after reset");
        wait_trimmed(40000, trim_cycles);
        check(trim_cycles >= 0 && releases == 1 && !seen_lol && !seen_fail && !seen_no_band,
              "trimmed, one release, no flag");
        end_case($sformatf("reset after %0d cycles of search, locked %0d cycles after release",
                           waited + 20, lock_cycles));
    endtask

    logic [7:0] registers_before [0:7];
    logic [7:0] registers_after [0:7];

    task automatic read_all(input bit after);
        logic [2:0] address;
        logic [7:0] value;
        for (int a = 0; a < 8; a++) begin
            address = a;
            reg_read(address, value);
            if (after) registers_after[a] = value;
            else       registers_before[a] = value;
        end
    endtask

    task automatic unused_writes;
        int lock_cycles;
        int trim_cycles;
        logic [25:0] pins_before;
        start_case("unused_ratio_and_address");
        reset_all();
        wait_locked(1200, lock_cycles);
        wait_trimmed(40000, trim_cycles);
        check(trim_cycles >= 0, "locked and trimmed");
        read_all(1'b0);
        pins_before = {nsel, band, trim, bias_en, vctrl_hold, pump_en, locked, trimmed, lol,
                       no_band, fail, reg_rdata};
        clear_seen();
        reg_write(3'd1, 8'h03);
        wait_cycles(100);
        reg_write(3'd7, 8'hff);
        wait_cycles(100);
        read_all(1'b1);
        check({nsel, band, trim, bias_en, vctrl_hold, pump_en, locked, trimmed, lol, no_band,
               fail, reg_rdata} == pins_before, "outputs unchanged");
        // the averaged code is a live figure and may move by a step
        for (int a = 0; a < 8; a++)
            if (a != 6) check(registers_after[a] == registers_before[a],
                  $sformatf("register %0d %h, was %h", a, registers_after[a], registers_before[a]));
        check(registers_after[7] == 8'h00, "address 7 reads 0");
        check(holds == 0 && releases == 0 && !loop.bad_ratio_seen, "no restart, ratio kept");
        end_case("both writes ignored");
    endtask

    // loss of lock after a 25% step of the ring's frequency
    task automatic loss_of_lock;
        int lock_cycles;
        int relock_cycles;
        int waited;
        logic [7:0] status;
        start_case("loss_of_lock");
        reset_all();
        wait_locked(1200, lock_cycles);
        check(lock_cycles >= 0, "locked");
        loop.band0_ghz = loop.band0_ghz * 1.25;
        waited = 0;
        while (!lol && waited < 200) begin
            @(posedge ref_clk);
            waited++;
        end
        check(lol && !locked, "lol set, lock dropped");
        @(posedge ref_clk);
        check(vctrl_hold && !pump_en, "restarted from step 1");
        wait_locked(1200, relock_cycles);
        check(relock_cycles >= 0 && band == nearest_band(16), "locked again in the nearest band");
        check(lol, "lol held until cleared");
        reg_write(3'd4, 8'h04);
        reg_read(3'd4, status);
        check(!lol && status[2] == 1'b0 && status[0] == 1'b1, "lol cleared by writing 1");
        end_case($sformatf("lol after %0d cycles, locked again in band %0d after %0d cycles",
                           waited, band, relock_cycles));
    endtask

    initial begin
        rst_n = 1'b0;
        reg_we = 1'b0;
        reg_addr = 3'd0;
        reg_wdata = 8'd0;

        cold_start(2'b00, 0.13);
        cold_start(2'b01, -0.09);
        cold_start(2'b10, 0.21);
        beyond_end("no_band_slow_end", 10.24, 0);
        beyond_end("no_band_fast_end", 2.0, 7);
        beyond_end("no_band_far_slow_end", 13.6, 0);
        beyond_end("no_band_far_fast_end", 1.55, 7);
        edge_of_end("edge_of_band_0", 8.0, 0);
        edge_of_end("edge_of_band_7", 2.627, 7);
        ratio_change();
        dead_pump();
        dead_feedback(1'b0);
        dead_feedback(1'b1);
        reset_in_search();
        unused_writes();
        loss_of_lock();

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "listed misses:%s", misses);
        $finish;
    end

endmodule
