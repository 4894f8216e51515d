module est_ctrl (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic [19:0] mon,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [1:0]  nsel,
    output logic [2:0]  band,
    output logic [4:0]  trim,
    output logic        bias_en,
    output logic        vctrl_hold,
    output logic        pump_en,
    output logic        locked,
    output logic        trimmed,
    output logic        lol,
    output logic        no_band,
    output logic        fail
);

    localparam logic [7:0] TARGET        = 8'd64;
    localparam logic [6:0] BIAS_CYCLES   = 7'd64;
    localparam logic [6:0] SETTLE_CYCLES = 7'd8;
    localparam logic [6:0] WINDOW_CYCLES = 7'd64;
    localparam logic [6:0] CLOSE_CYCLES  = 7'd32;
    localparam logic [9:0] ACQUIRE_CYCLES = 10'd512;
    localparam logic [1:0] MAX_RESTARTS  = 2'd3;
    localparam logic [3:0] END_CYCLES    = 4'd8;
    localparam logic signed [9:0] TRIM_THRESHOLD = 10'sd128;
    localparam logic [8:0] TRIM_STEPS    = 9'd256;
    localparam logic [1:0] RATIO_16      = 2'b10;

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_RATIO  = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_TRIM   = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_COUNT  = 3'd5;
    localparam logic [2:0] ADDR_CODE   = 3'd6;

    typedef enum logic [2:0] {
        S_OFF,
        S_BIAS,
        S_SEARCH,
        S_ACQUIRE,
        S_LOCKED,
        S_NO_BAND,
        S_FAIL
    } state_t;

    typedef enum logic [1:0] {
        M_IDLE,
        M_OPEN,
        M_CLOSE
    } measure_t;

    // reset release synchroniser
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // feedback edge counter
    // The fb_clk flops take rst_n directly, because fb_clk may be dead and a synchronised
    // release would never come. Their inputs are all low at release, so release is safe.
    (* async_reg = "true" *) logic window_meta;
    (* async_reg = "true" *) logic window_sync;
    logic       window_last;
    logic [7:0] fb_count;
    logic       window;

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
            window_last <= 1'b0;
            fb_count    <= 8'd0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
            window_last <= window_sync;
            if (window_sync) begin
                if (!window_last)          fb_count <= 8'd1;
                else if (fb_count != 8'hff) fb_count <= fb_count + 8'd1;
            end
        end

    // window acknowledge back to ref_clk
    (* async_reg = "true" *) logic ack_meta;
    (* async_reg = "true" *) logic ack_sync;
    logic ack_last;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
            ack_last <= 1'b0;
        end else begin
            ack_meta <= window_last;
            ack_sync <= ack_meta;
            ack_last <= ack_sync;
        end

    // monitor code
    logic [4:0] code;
    logic [4:0] ones;

    always_comb begin
        ones = 5'd0;
        for (int k = 0; k < 20; k++) ones = ones + {4'd0, mon[k]};
    end

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) code <= 5'd10;
        else          code <= ones;

    logic code_at_end;
    assign code_at_end = (code == 5'd0) || (code == 5'd20);

    // averaged code, free running over 64 cycles
    logic [5:0]  average_timer;
    logic [10:0] average_sum;
    logic [7:0]  code_average;
    logic [10:0] average_total;

    assign average_total = average_sum + {6'd0, code};

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            average_timer <= 6'd0;
            average_sum   <= 11'd0;
            code_average  <= 8'd84;
        end else begin
            average_timer <= average_timer + 6'd1;
            if (average_timer == 6'd63) begin
                code_average <= average_total[10:3];
                average_sum  <= 11'd0;
            end else begin
                average_sum <= average_sum + {6'd0, code};
            end
        end

    // sequencer and register state
    state_t      state;
    measure_t    measure;
    logic [9:0]  timer;
    logic [6:0]  measure_timer;
    logic        measure_start;
    logic        measure_done;
    logic [7:0]  measure_count;
    logic        seen_rise;
    logic [4:0]  code_min;
    logic [4:0]  code_max;
    logic [10:0] code_sum;
    logic [7:0]  last_count;
    logic        last_early;
    logic        last_late;

    logic        enable;
    logic        band_override;
    logic [2:0]  band_value;
    logic        trim_override;
    logic [1:0]  trial;
    logic [2:0]  best_band;
    logic [7:0]  best_error;
    logic [1:0]  restarts;

    logic signed [9:0] trim_sum;
    logic [8:0]  trim_steps;
    logic [1:0]  reversals;
    logic        have_direction;
    logic        last_up;
    logic        trim_done;
    logic [3:0]  end_run;

    // register writes
    logic write_ctrl, write_ratio, write_band, write_trim, write_status;
    logic ratio_valid;

    assign write_ctrl   = reg_we && (reg_addr == ADDR_CTRL);
    assign write_ratio  = reg_we && (reg_addr == ADDR_RATIO);
    assign write_band   = reg_we && (reg_addr == ADDR_BAND);
    assign write_trim   = reg_we && (reg_addr == ADDR_TRIM);
    assign write_status = reg_we && (reg_addr == ADDR_STATUS);
    assign ratio_valid  = reg_wdata[1:0] != 2'b11;

    logic restart_request;
    assign restart_request = (write_ratio && ratio_valid) || write_band
                           || (write_ctrl && reg_wdata[0] && !enable);

    // measurement result
    logic [7:0] result_count;
    logic       result_close_ok;
    assign result_close_ok = seen_rise && !ack_sync;
    assign result_count    = result_close_ok ? fb_count : 8'd0;

    logic [7:0] count_error;
    logic       better;
    assign count_error = (measure_count >= TARGET) ? measure_count - TARGET
                                                   : TARGET - measure_count;
    assign better      = (count_error < best_error)
                      || ((count_error == best_error) && (band < best_band));

    // lock test over one window
    logic        stationary;
    logic [10:0] max_scaled;
    logic [10:0] min_scaled;
    assign max_scaled = {code_max, 6'd0};
    assign min_scaled = {code_min, 6'd0};
    assign stationary = (measure_count >= TARGET - 8'd1) && (measure_count <= TARGET + 8'd1)
                      && (code_min != 5'd0) && (code_max < 5'd20)
                      && ({1'b0, max_scaled} <= {1'b0, code_sum} + 12'd64)
                      && ({1'b0, min_scaled} + 12'd64 >= {1'b0, code_sum});

    // An end band also counts as beyond when the code sat at either end for a whole window,
    // because the proportional path alone can hold the count near 64 with vctrl railed, and a
    // feedback more than half a period off pairs with the other reference edge and pins the
    // code at the far end.
    logic band_beyond;
    assign band_beyond = ((band == 3'd0) && ((last_count > TARGET + 8'd1) || last_early || last_late))
                      || ((band == 3'd7) && ((last_count < TARGET - 8'd1) || last_late || last_early));

    // trim step
    // The sum is kept in half steps (2 code - 21), so a threshold of 128 is 64 code-cycles.
    logic signed [9:0] code_error;
    logic signed [9:0] trim_next_sum;
    logic              step_down;
    logic              step_up;
    logic              trim_active;
    assign code_error    = $signed({4'd0, code, 1'b0}) - 10'sd21;
    assign trim_next_sum = trim_sum + code_error;
    assign step_down     = trim_next_sum >= TRIM_THRESHOLD;
    assign step_up       = trim_next_sum <= -TRIM_THRESHOLD;
    assign trim_active   = (state == S_LOCKED) && !trim_override && !trim_done;

    // attempt outcome
    logic lock_event;
    logic timeout;
    logic lol_armed;
    logic lol_event;
    logic attempt_failed;
    logic give_up;
    logic restart;
    logic disable_write;

    assign lock_event     = (state == S_ACQUIRE) && measure_done && stationary;
    assign timeout        = (state == S_ACQUIRE) && !lock_event
                          && (timer == ACQUIRE_CYCLES - 10'd1);
    assign lol_armed      = locked;
    assign lol_event      = lol_armed && code_at_end && (end_run == END_CYCLES - 4'd1);
    assign attempt_failed = (timeout && !band_beyond) || lol_event;
    assign give_up        = attempt_failed && (restarts == MAX_RESTARTS - 2'd1);
    assign disable_write  = write_ctrl && !reg_wdata[0];
    assign restart        = restart_request || (attempt_failed && !give_up);

    // loss-of-lock run length
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)                        end_run <= 4'd0;
        else if (!lol_armed || !code_at_end) end_run <= 4'd0;
        else if (end_run != 4'hf)            end_run <= end_run + 4'd1;

    // sequencer
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state          <= S_BIAS;
            timer          <= 10'd0;
            measure_start  <= 1'b0;
            trial          <= 2'd0;
            best_band      <= 3'd4;
            best_error     <= 8'hff;
            restarts       <= 2'd0;
            enable         <= 1'b1;
            nsel           <= RATIO_16;
            band_override  <= 1'b0;
            band_value     <= 3'd4;
            band           <= 3'd4;
            trim_override  <= 1'b0;
            trim           <= 5'd0;
            trim_sum       <= 10'sd0;
            trim_steps     <= 9'd0;
            reversals      <= 2'd0;
            have_direction <= 1'b0;
            last_up        <= 1'b0;
            trim_done      <= 1'b0;
            bias_en        <= 1'b1;
            vctrl_hold     <= 1'b1;
            pump_en        <= 1'b0;
            locked         <= 1'b0;
            trimmed        <= 1'b0;
            lol            <= 1'b0;
            no_band        <= 1'b0;
            fail           <= 1'b0;
        end else begin
            measure_start <= 1'b0;

            // register writes
            if (write_status && reg_wdata[2]) lol <= 1'b0;
            if (lol_event)                    lol <= 1'b1;
            if (write_trim) begin
                trim_override <= reg_wdata[7];
                trim          <= reg_wdata[4:0];
            end
            if (write_ratio && ratio_valid) nsel <= reg_wdata[1:0];
            if (write_band) begin
                band_override <= reg_wdata[7];
                band_value    <= reg_wdata[2:0];
            end
            if (write_ctrl) enable <= reg_wdata[0];

            // back to step 1, or off
            if (disable_write || restart || give_up) begin
                timer          <= 10'd0;
                vctrl_hold     <= 1'b1;
                pump_en        <= 1'b0;
                locked         <= 1'b0;
                trimmed        <= 1'b0;
                trim_done      <= 1'b0;
                trim_sum       <= 10'sd0;
                trim_steps     <= 9'd0;
                reversals      <= 2'd0;
                have_direction <= 1'b0;
            end

            if (disable_write) begin
                state    <= S_OFF;
                bias_en  <= 1'b0;
                no_band  <= 1'b0;
                fail     <= 1'b0;
                restarts <= 2'd0;
            end else if (restart) begin
                if (write_band)         band <= reg_wdata[7] ? reg_wdata[2:0] : 3'd4;
                else if (band_override) band <= band_value;
                else                    band <= 3'd4;
                if (enable || write_ctrl) begin
                    state   <= S_BIAS;
                    bias_en <= 1'b1;
                end else begin
                    state   <= S_OFF;
                end
                no_band  <= 1'b0;
                fail     <= 1'b0;
                restarts <= restart_request ? 2'd0 : restarts + 2'd1;
            end else if (give_up) begin
                state <= S_FAIL;
                fail  <= 1'b1;
            end else if (timeout) begin
                state   <= S_NO_BAND;
                no_band <= 1'b1;
            end else begin
                case (state)
                    S_OFF: ;

                    S_BIAS: begin
                        timer <= timer + 10'd1;
                        if (timer == {3'd0, BIAS_CYCLES} - 10'd1) begin
                            timer <= 10'd0;
                            if (band_override) begin
                                band       <= band_value;
                                state      <= S_ACQUIRE;
                                vctrl_hold <= 1'b0;
                                pump_en    <= 1'b1;
                            end else begin
                                band       <= 3'd4;
                                trial      <= 2'd0;
                                best_band  <= 3'd4;
                                best_error <= 8'hff;
                                state      <= S_SEARCH;
                            end
                        end
                    end

                    // each trial settles, then counts over one window
                    S_SEARCH: begin
                        if (timer != 10'h3ff) timer <= timer + 10'd1;
                        if (timer == {3'd0, SETTLE_CYCLES} - 10'd1) measure_start <= 1'b1;
                        if (measure_done) begin
                            timer <= 10'd0;
                            trial <= trial + 2'd1;
                            if (better) begin
                                best_band  <= band;
                                best_error <= count_error;
                            end
                            case (trial)
                                2'd0: band <= (measure_count < TARGET) ? 3'd6 : 3'd2;
                                2'd1: band <= (measure_count < TARGET) ? band + 3'd1 : band - 3'd1;
                                // fourth trial on the other neighbour, band 6 from the top
                                2'd2: begin
                                    if (measure_count >= TARGET) band <= band - 3'd1;
                                    else if (band == 3'd7)       band <= 3'd6;
                                    else                         band <= band + 3'd1;
                                end
                                default: begin
                                    if (!better) band <= best_band;
                                    state      <= S_ACQUIRE;
                                    vctrl_hold <= 1'b0;
                                    pump_en    <= 1'b1;
                                end
                            endcase
                        end
                    end

                    S_ACQUIRE: begin
                        timer <= timer + 10'd1;
                        if (measure == M_IDLE && !measure_start) measure_start <= 1'b1;
                        if (lock_event) begin
                            state    <= S_LOCKED;
                            locked   <= 1'b1;
                            restarts <= 2'd0;
                        end
                    end

                    S_LOCKED: begin
                        if (trim_active && !write_trim) begin
                            if (step_down || step_up) begin
                                trim_sum   <= 10'sd0;
                                trim_steps <= trim_steps + 9'd1;
                                if (step_down && trim != 5'b10000) trim <= trim - 5'd1;
                                if (step_up && trim != 5'b01111)   trim <= trim + 5'd1;
                                have_direction <= 1'b1;
                                last_up        <= step_up;
                                if (have_direction && (last_up != step_up)) begin
                                    reversals <= reversals + 2'd1;
                                    if (reversals == 2'd1) begin
                                        trimmed   <= 1'b1;
                                        trim_done <= 1'b1;
                                    end
                                end
                                if (trim_steps == TRIM_STEPS - 9'd1) trim_done <= 1'b1;
                            end else begin
                                trim_sum <= trim_next_sum;
                            end
                        end
                    end

                    S_NO_BAND: ;

                    S_FAIL: ;

                    default: state <= S_BIAS;
                endcase
            end
        end

    // counting window
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            measure       <= M_IDLE;
            measure_timer <= 7'd0;
            measure_done  <= 1'b0;
            measure_count <= 8'd0;
            last_count    <= 8'd0;
            last_early    <= 1'b0;
            last_late     <= 1'b0;
            seen_rise     <= 1'b0;
            window        <= 1'b0;
            code_min      <= 5'd20;
            code_max      <= 5'd0;
            code_sum      <= 11'd0;
        end else begin
            measure_done <= 1'b0;
            case (measure)
                M_IDLE: begin
                    if (measure_start && (state == S_SEARCH || state == S_ACQUIRE)) begin
                        measure       <= M_OPEN;
                        measure_timer <= 7'd0;
                        seen_rise     <= 1'b0;
                        window        <= 1'b1;
                        code_min      <= 5'd20;
                        code_max      <= 5'd0;
                        code_sum      <= 11'd0;
                    end
                end

                M_OPEN: begin
                    measure_timer <= measure_timer + 7'd1;
                    if (ack_sync && !ack_last) seen_rise <= 1'b1;
                    if (code < code_min) code_min <= code;
                    if (code > code_max) code_max <= code;
                    code_sum <= code_sum + {6'd0, code};
                    if (measure_timer == WINDOW_CYCLES - 7'd1) begin
                        measure       <= M_CLOSE;
                        measure_timer <= 7'd0;
                        window        <= 1'b0;
                    end
                end

                // read the count only once the far side has seen the window close
                M_CLOSE: begin
                    measure_timer <= measure_timer + 7'd1;
                    if (!ack_sync || (measure_timer == CLOSE_CYCLES - 7'd1)) begin
                        measure       <= M_IDLE;
                        measure_done  <= 1'b1;
                        measure_count <= result_count;
                        last_count    <= result_count;
                        last_early    <= code_max == 5'd0;
                        last_late     <= code_min == 5'd20;
                    end
                end

                default: measure <= M_IDLE;
            endcase

            // a restart abandons the window in flight
            if (restart || disable_write) begin
                measure      <= M_IDLE;
                measure_done <= 1'b0;
                window       <= 1'b0;
            end
        end

    // register read
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) reg_rdata <= 8'd0;
        else begin
            case (reg_addr)
                ADDR_CTRL:   reg_rdata <= {7'd0, enable};
                ADDR_RATIO:  reg_rdata <= {6'd0, nsel};
                ADDR_BAND:   reg_rdata <= {band_override, 4'd0, band};
                ADDR_TRIM:   reg_rdata <= {trim_override, 2'd0, trim};
                ADDR_STATUS: reg_rdata <= {1'b0, restarts, fail, no_band, lol, trimmed, locked};
                ADDR_COUNT:  reg_rdata <= last_count;
                ADDR_CODE:   reg_rdata <= code_average;
                default:     reg_rdata <= 8'd0;
            endcase
        end

    logic unused_bits;
    assign unused_bits = ^{reg_wdata[6:5], average_total[2:0]};

endmodule
