// Start-up sequencer, band search and recovery

module spikel_sequencer (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       start,
    input  logic       soft_reset,
    input  logic       override,
    input  logic [2:0] override_band,
    input  logic [4:0] n,
    input  logic       above,
    input  logic       below,
    input  logic       meter_done,
    input  logic [7:0] meter_value,
    input  logic       detect_locked,
    input  logic       detect_loss,
    input  logic       step_up,
    input  logic       step_down,
    input  logic       limit,
    output logic       meter_restart,
    output logic       detect_clear,
    output logic       detect_run,
    output logic [2:0] state,
    output logic [2:0] band,
    output logic [6:0] band_t,
    output logic       pd,
    output logic       cal,
    output logic       band_fast,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       band_limit,
    output logic       lost_toggle
);

    localparam logic [2:0] OFF     = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] LOCKED  = 3'd4;
    localparam logic [2:0] PARK    = 3'd5;

    localparam logic [8:0] BIAS_LAST    = 9'd49;
    localparam logic [8:0] SETTLE_LAST  = 9'd15;
    localparam logic [8:0] ACQUIRE_LAST = 9'd255;
    localparam logic [7:0] TARGET       = 8'd32;
    localparam logic [7:0] REACH        = 8'd3;
    localparam logic [2:0] FIRST_TRIAL  = 3'd4;

    logic [2:0] state_next;
    logic [2:0] band_next;
    logic [8:0] timer;
    logic [8:0] timer_next;
    logic [1:0] bit_index;
    logic [1:0] bit_index_next;
    logic       settling;
    logic       settling_next;
    logic       neighbour;
    logic       neighbour_next;
    logic [2:0] last_band;
    logic [2:0] last_band_next;
    logic [7:0] last_count;
    logic [7:0] last_count_next;
    logic       failed_once;
    logic       failed_once_next;
    logic       cal_done_next;
    logic       cal_fail_next;
    logic       band_limit_next;
    logic       lost_next;
    logic [4:0] last_n;

    function automatic logic [7:0] distance(input logic [7:0] count);
        return count >= TARGET ? count - TARGET : TARGET - count;
    endfunction

    function automatic logic [6:0] thermometer(input logic [2:0] value);
        logic [6:0] code;
        for (int i = 0; i < 7; i++) code[i] = i < int'(value);
        return code;
    endfunction

    assign detect_clear = soft_reset || !enable || start;
    assign detect_run   = state == ACQUIRE || state == LOCKED;

    always_comb begin
        state_next       = state;
        band_next        = band;
        timer_next       = timer + 1'b1;
        bit_index_next   = bit_index;
        settling_next    = settling;
        neighbour_next   = neighbour;
        last_band_next   = last_band;
        last_count_next  = last_count;
        failed_once_next = failed_once;
        cal_done_next    = cal_done;
        cal_fail_next    = cal_fail;
        band_limit_next  = band_limit;
        lost_next        = lost_toggle;
        meter_restart    = 1'b0;

        if (soft_reset || !enable) begin
            state_next      = OFF;
            cal_done_next   = 1'b0;
            cal_fail_next   = 1'b0;
            band_limit_next = 1'b0;
            if (soft_reset) band_next = FIRST_TRIAL;
        end else if (start) begin
            state_next       = BIAS;
            band_next        = FIRST_TRIAL;
            timer_next       = '0;
            failed_once_next = 1'b0;
            cal_done_next    = 1'b0;
            cal_fail_next    = 1'b0;
            band_limit_next  = 1'b0;
        end else begin
            case (state)
                // precharge the filter to vmid while the bias settles
                BIAS: begin
                    if (timer == BIAS_LAST) begin
                        timer_next = '0;
                        if (override) begin
                            state_next    = ACQUIRE;
                            cal_done_next = 1'b1;
                        end else begin
                            state_next     = SEARCH;
                            band_next      = FIRST_TRIAL;
                            bit_index_next = 2'd2;
                            settling_next  = 1'b1;
                            neighbour_next = 1'b0;
                        end
                    end
                end

                // search the bands, then count the neighbour on the other side
                SEARCH: begin
                    if (override) begin
                        state_next    = ACQUIRE;
                        timer_next    = '0;
                        cal_done_next = 1'b1;
                    end else if (n != last_n) begin
                        band_next      = FIRST_TRIAL;
                        bit_index_next = 2'd2;
                        settling_next  = 1'b1;
                        neighbour_next = 1'b0;
                        timer_next     = '0;
                    end else if (settling) begin
                        if (timer == SETTLE_LAST) begin
                            settling_next = 1'b0;
                            meter_restart = 1'b1;
                        end
                    end else if (meter_done) begin
                        timer_next    = '0;
                        settling_next = 1'b1;
                        if (!neighbour) begin
                            if (meter_value > TARGET) band_next[bit_index] = 1'b0;
                            if (bit_index != 2'd0) begin
                                band_next[bit_index - 1'b1] = 1'b1;
                                bit_index_next = bit_index - 1'b1;
                            end else begin
                                last_band_next  = band;
                                last_count_next = meter_value;
                                neighbour_next  = 1'b1;
                                if (meter_value > TARGET) begin
                                    band_next = band - 1'b1;
                                end else if (band != 3'd7) begin
                                    band_next = band + 1'b1;
                                end else begin
                                    // no faster band to compare with
                                    neighbour_next  = 1'b0;
                                    last_count_next = meter_value;
                                    state_next      = distance(meter_value) > REACH ? PARK : ACQUIRE;
                                end
                            end
                        end else begin
                            neighbour_next = 1'b0;
                            if (distance(meter_value) < distance(last_count)) begin
                                last_band_next  = band;
                                last_count_next = meter_value;
                            end else begin
                                band_next = last_band;
                            end
                            if ((band_next == 3'd0 || band_next == 3'd7) &&
                                distance(last_count_next) > REACH) begin
                                state_next = PARK;
                            end else begin
                                state_next = ACQUIRE;
                            end
                        end
                        if (state_next == PARK) cal_fail_next = 1'b1;
                        if (state_next == ACQUIRE) cal_done_next = 1'b1;
                    end
                end

                // wait for lock, step the band once, then search again
                ACQUIRE: begin
                    if (detect_locked) begin
                        state_next       = LOCKED;
                        failed_once_next = 1'b0;
                    end else if (timer == ACQUIRE_LAST) begin
                        timer_next = '0;
                        if (override) begin
                            failed_once_next = 1'b0;
                        end else if (!failed_once) begin
                            failed_once_next = 1'b1;
                            if (above && band != 3'd7) band_next = band + 1'b1;
                            else if (below && band != 3'd0) band_next = band - 1'b1;
                        end else begin
                            state_next       = BIAS;
                            failed_once_next = 1'b0;
                            cal_done_next    = 1'b0;
                        end
                    end
                end

                // track drift and watch for loss
                LOCKED: begin
                    if (detect_loss) begin
                        state_next       = ACQUIRE;
                        timer_next       = '0;
                        failed_once_next = 1'b0;
                        lost_next        = ~lost_toggle;
                    end else if (step_up) begin
                        band_next       = band + 1'b1;
                        band_limit_next = 1'b0;
                    end else if (step_down) begin
                        band_next       = band - 1'b1;
                        band_limit_next = 1'b0;
                    end else if (limit) begin
                        band_limit_next = 1'b1;
                    end
                end

                OFF: timer_next = '0;

                default: timer_next = '0;
            endcase
        end

        if (override) band_next = override_band;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= OFF;
            band        <= FIRST_TRIAL;
            band_t      <= thermometer(FIRST_TRIAL);
            timer       <= '0;
            bit_index   <= 2'd2;
            settling    <= 1'b1;
            neighbour   <= 1'b0;
            last_band   <= '0;
            last_count  <= '0;
            failed_once <= 1'b0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            band_limit  <= 1'b0;
            lost_toggle <= 1'b0;
            last_n      <= '0;
            pd          <= 1'b1;
            cal         <= 1'b0;
            band_fast   <= 1'b0;
        end else begin
            state       <= state_next;
            band        <= band_next;
            band_t      <= thermometer(band_next);
            timer       <= timer_next;
            bit_index   <= bit_index_next;
            settling    <= settling_next;
            neighbour   <= neighbour_next;
            last_band   <= last_band_next;
            last_count  <= last_count_next;
            failed_once <= failed_once_next;
            cal_done    <= cal_done_next;
            cal_fail    <= cal_fail_next;
            band_limit  <= band_limit_next;
            lost_toggle <= lost_next;
            last_n      <= n;
            pd          <= state_next == OFF;
            cal         <= state_next == BIAS || state_next == SEARCH || state_next == PARK;
            band_fast   <= state_next == BIAS || state_next == SEARCH;
        end
    end

endmodule
