// Spikel control logic

module spikel_ctrl (
    input  logic        rst_n,
    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        above,
    input  logic        below,
    output logic [3:0]  m,
    output logic [3:0]  cp_code,
    output logic [6:0]  band_t,
    output logic        band_fast,
    output logic        cal,
    output logic        pd
);

    localparam int CONFIG_WIDTH = 13;
    localparam int STATUS_WIDTH = 19;
    localparam logic [CONFIG_WIDTH-1:0] CONFIG_RESET = {2'b00, 3'd0, 1'b0, 5'd20, 1'b0, 1'b0};
    localparam logic [2:0] LOCKED = 3'd4;

    logic pclk_rst_n;
    logic ref_rst_n;
    logic fb_rst_n;

    // register side
    logic       reg_enable;
    logic       reg_track_en;
    logic [4:0] reg_n;
    logic       reg_override;
    logic [2:0] reg_override_band;
    logic       reg_start_toggle;
    logic       reg_soft_reset_toggle;
    logic       reg_locked;
    logic       reg_cal_done;
    logic       reg_cal_fail;
    logic       reg_band_limit;
    logic [2:0] reg_state;
    logic [2:0] reg_band;
    logic [7:0] reg_count;
    logic       reg_lost_toggle;

    // control side
    logic       enable;
    logic       track_en;
    logic [4:0] n;
    logic       override;
    logic [2:0] override_band;
    logic       start_toggle;
    logic       soft_reset_toggle;
    logic       last_start_toggle;
    logic       last_soft_reset_toggle;
    logic       start;
    logic       soft_reset;
    logic       above_seen;
    logic       below_seen;
    logic [7:0] fb_gray;
    logic [7:0] fb_count;
    logic       meter_restart;
    logic       meter_done;
    logic [7:0] meter_value;
    logic [7:0] count;
    logic       detect_clear;
    logic       detect_run;
    logic       detect_locked;
    logic       detect_loss;
    logic       step_up;
    logic       step_down;
    logic       limit;
    logic [2:0] state;
    logic [2:0] band;
    logic       cal_done;
    logic       cal_fail;
    logic       band_limit;
    logic       lost_toggle;

    // reset synchronisers
    spikel_reset_sync u_pclk_reset (.clk(pclk),    .rst_n(rst_n), .rst_n_sync(pclk_rst_n));
    spikel_reset_sync u_ref_reset  (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    spikel_reset_sync u_fb_reset   (.clk(fb),      .rst_n(rst_n), .rst_n_sync(fb_rst_n));

    spikel_apb_regs u_regs (
        .pclk              (pclk),
        .rst_n             (pclk_rst_n),
        .psel              (psel),
        .penable           (penable),
        .pwrite            (pwrite),
        .paddr             (paddr),
        .pwdata            (pwdata),
        .prdata            (prdata),
        .pready            (pready),
        .pslverr           (pslverr),
        .enable            (reg_enable),
        .track_en          (reg_track_en),
        .n                 (reg_n),
        .override          (reg_override),
        .override_band     (reg_override_band),
        .start_toggle      (reg_start_toggle),
        .soft_reset_toggle (reg_soft_reset_toggle),
        .locked            (reg_locked),
        .cal_done          (reg_cal_done),
        .cal_fail          (reg_cal_fail),
        .band_limit        (reg_band_limit),
        .state             (reg_state),
        .band              (reg_band),
        .count             (reg_count),
        .lost_toggle       (reg_lost_toggle)
    );

    // registers to the control side, as one word so that a write lands whole
    spikel_word_sync #(.WIDTH(CONFIG_WIDTH), .RESET(CONFIG_RESET)) u_config_sync (
        .source_clk   (pclk),
        .source_rst_n (pclk_rst_n),
        .source_word  ({reg_soft_reset_toggle, reg_start_toggle, reg_override_band, reg_override,
                        reg_n, reg_track_en, reg_enable}),
        .target_clk   (ref_clk),
        .target_rst_n (ref_rst_n),
        .target_word  ({soft_reset_toggle, start_toggle, override_band, override,
                        n, track_en, enable})
    );

    // status back to the registers
    spikel_word_sync #(.WIDTH(STATUS_WIDTH), .RESET('0)) u_status_sync (
        .source_clk   (ref_clk),
        .source_rst_n (ref_rst_n),
        .source_word  ({lost_toggle, count, band, state, band_limit, cal_fail, cal_done,
                        state == LOCKED}),
        .target_clk   (pclk),
        .target_rst_n (pclk_rst_n),
        .target_word  ({reg_lost_toggle, reg_count, reg_band, reg_state, reg_band_limit,
                        reg_cal_fail, reg_cal_done, reg_locked})
    );

    // turn the toggles into pulses and register the comparators
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            last_start_toggle      <= 1'b0;
            last_soft_reset_toggle <= 1'b0;
            above_seen             <= 1'b0;
            below_seen             <= 1'b0;
        end else begin
            last_start_toggle      <= start_toggle;
            last_soft_reset_toggle <= soft_reset_toggle;
            above_seen             <= above;
            below_seen             <= below;
        end
    end

    assign start      = start_toggle != last_start_toggle;
    assign soft_reset = soft_reset_toggle != last_soft_reset_toggle;

    // feedback count
    spikel_fb_counter u_fb_counter (
        .fb    (fb),
        .rst_n (fb_rst_n),
        .gray  (fb_gray)
    );

    spikel_fb_sense u_fb_sense (
        .ref_clk (ref_clk),
        .rst_n   (ref_rst_n),
        .gray    (fb_gray),
        .count   (fb_count)
    );

    spikel_freq_meter u_meter (
        .ref_clk  (ref_clk),
        .rst_n    (ref_rst_n),
        .restart  (meter_restart),
        .fb_count (fb_count),
        .done     (meter_done),
        .value    (meter_value)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            count <= '0;
        end else if (meter_done) begin
            count <= meter_value;
        end
    end

    spikel_lock_detect u_lock_detect (
        .ref_clk  (ref_clk),
        .rst_n    (ref_rst_n),
        .clear    (detect_clear),
        .run      (detect_run),
        .fb_count (fb_count),
        .above    (above_seen),
        .below    (below_seen),
        .end_band (band == 3'd0 || band == 3'd7),
        .locked   (detect_locked),
        .loss     (detect_loss)
    );

    spikel_tracker u_tracker (
        .ref_clk   (ref_clk),
        .rst_n     (ref_rst_n),
        .run       (state == LOCKED && track_en && !override),
        .above     (above_seen),
        .below     (below_seen),
        .band      (band),
        .step_up   (step_up),
        .step_down (step_down),
        .limit     (limit)
    );

    spikel_sequencer u_sequencer (
        .ref_clk       (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (enable),
        .start         (start),
        .soft_reset    (soft_reset),
        .override      (override),
        .override_band (override_band),
        .n             (n),
        .above         (above_seen),
        .below         (below_seen),
        .meter_done    (meter_done),
        .meter_value   (meter_value),
        .detect_locked (detect_locked),
        .detect_loss   (detect_loss),
        .step_up       (step_up),
        .step_down     (step_down),
        .limit         (limit),
        .meter_restart (meter_restart),
        .detect_clear  (detect_clear),
        .detect_run    (detect_run),
        .state         (state),
        .band          (band),
        .band_t        (band_t),
        .pd            (pd),
        .cal           (cal),
        .band_fast     (band_fast),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail),
        .band_limit    (band_limit),
        .lost_toggle   (lost_toggle)
    );

    assign m       = n[4:1];
    assign cp_code = n[4:1];

endmodule
