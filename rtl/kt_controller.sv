`timescale 1ns / 1ps

// Controller of the kuntap loop, clocked by the reference. After reset it waits for the bias,
// holds vctrl at v_preset and searches the bands by the window flags, then releases the preset
// and calls the loop locked after a run of flag-free cycles. The first lock after reset or a
// restart is followed by a calibration, which stops the pump, raises cal and counts reference
// cycles until vunder, then sets the trim from the count and locks again. In track, four flagged
// cycles in a row raise lock_lost and restart the search at the preset. Standby keeps band and
// trim and comes back through bias wait and preset, searching again only if the kept band no
// longer fits, and neither standby nor a lock loss calibrates again.
module kt_controller #(
    parameter CAL_TABLE = "rtl/kt_cal_table.memh",
    parameter logic [3:0] TRIM_START = 4'd8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic       vunder,
    input  logic       vover,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic       preset,
    output logic       pump_en,
    output logic       cal,
    output logic       standby,
    output logic       locked,
    output logic       lock_lost,
    output logic       band_fail
);

    typedef enum logic [3:0] {
        RESET     = 4'd0,
        BIAS_WAIT = 4'd1,
        PRESET    = 4'd2,
        SEARCH    = 4'd3,
        LOCK_WAIT = 4'd4,
        TRACK     = 4'd5,
        DRAIN     = 4'd6,
        STANDBY   = 4'd7,
        FAILED    = 4'd8,
        CAL       = 4'd9
    } state_t;

    // window flag samples, {vover, vunder}
    localparam logic [1:0] CLEAR = 2'b00;
    localparam logic [1:0] UNDER = 2'b01;
    localparam logic [1:0] OVER = 2'b10;
    localparam logic [1:0] BOTH = 2'b11;

    localparam logic [1:0] STEP_NONE = 2'd0;
    localparam logic [1:0] STEP_UP = 2'd1;
    localparam logic [1:0] STEP_DOWN = 2'd2;

    localparam logic [7:0] LOSS_CYCLES = 8'd4;
    localparam logic [7:0] DRAIN_CYCLES = 8'd3;
    localparam logic [2:0] MID_BAND = 3'd3;
    localparam logic [7:0] CAL_LIMIT = 8'd255;

    // reset synchroniser
    logic reset_gated_clk;
    logic reset_meta;
    logic reset_n;

    sky130_fd_sc_hd__dlclkp_1 reset_clock_gate (
        .CLK (clk),
        .GATE(~reset_n),
        .GCLK(reset_gated_clk)
    );

    always_ff @(posedge reset_gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // register block
    logic       standby_request;
    logic       restart;
    logic [7:0] bias_cycles;
    logic [7:0] preset_cycles;
    logic [7:0] lock_cycles;
    logic [7:0] lock_limit;
    logic       set_lock_lost;
    logic       set_cal_fail;
    logic       cal_fail;

    kt_controller_regs registers (
        .clk            (clk),
        .reset_n        (reset_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_we         (reg_we),
        .set_lock_lost  (set_lock_lost),
        .set_cal_fail   (set_cal_fail),
        .standby_request(standby_request),
        .restart        (restart),
        .bias_cycles    (bias_cycles),
        .preset_cycles  (preset_cycles),
        .lock_cycles    (lock_cycles),
        .lock_limit     (lock_limit),
        .lock_lost      (lock_lost),
        .cal_fail       (cal_fail)
    );

    // sequencer state
    logic [7:0] cal_count;
    logic [7:0] cal_count_next;
    logic [3:0] cal_trim;
    logic [3:0] trim_next;
    logic       calibrated;
    logic       calibrated_next;

    kt_cal_rom #(
        .TABLE(CAL_TABLE)
    ) cal_table (
        .count(cal_count),
        .trim (cal_trim)
    );

    state_t     state;
    state_t     state_next;
    logic [7:0] count;
    logic [7:0] count_next;
    logic [11:0] elapsed;
    logic [11:0] elapsed_next;
    logic [2:0] band_next;
    logic [1:0] sample_last;
    logic [1:0] sample_last_next;
    logic       sample_seen;
    logic       sample_seen_next;
    logic [1:0] last_step;
    logic [1:0] last_step_next;
    logic       end_try;
    logic       end_try_next;
    logic       under_meta;
    logic       under_sync;
    logic       over_meta;
    logic       over_sync;

    // The sequencer sleeps in standby and after band_fail, and a register write wakes it for
    // the edge that takes the write.
    logic sequencer_gated_clk;
    logic sequencer_idle;

    assign sequencer_idle = state == STANDBY || state == FAILED;

    sky130_fd_sc_hd__dlclkp_1 sequencer_clock_gate (
        .CLK (clk),
        .GATE(~sequencer_idle | reg_we),
        .GCLK(sequencer_gated_clk)
    );

    // flag synchronisers
    always_ff @(posedge sequencer_gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            under_meta <= 1'b0;
            under_sync <= 1'b0;
            over_meta <= 1'b0;
            over_sync <= 1'b0;
        end else begin
            under_meta <= vunder;
            under_sync <= under_meta;
            over_meta <= vover;
            over_sync <= over_meta;
        end
    end

    // decisions
    logic [1:0] sample;
    logic       standby_next;
    logic       toward_up;
    logic       at_end_band;
    logic       reverses;

    assign sample = {over_sync, under_sync};

    // the control register as it will be after this edge
    assign standby_next = (reg_we && reg_addr == 4'h0) ? reg_wdata[0] : standby_request;

    assign toward_up = sample == UNDER;
    assign at_end_band = toward_up ? band == 3'd7 : band == 3'd0;
    assign reverses = toward_up ? last_step == STEP_DOWN : last_step == STEP_UP;

    function automatic logic reached(input logic [7:0] value, input logic [7:0] limit);
        return {1'b0, value} + 9'd1 >= {1'b0, limit};
    endfunction

    always_comb begin
        state_next = state;
        count_next = count;
        elapsed_next = elapsed;
        band_next = band;
        sample_last_next = sample_last;
        sample_seen_next = sample_seen;
        last_step_next = last_step;
        end_try_next = end_try;
        cal_count_next = cal_count;
        trim_next = trim;
        calibrated_next = calibrated;
        set_lock_lost = 1'b0;
        set_cal_fail = 1'b0;

        case (state)
            RESET: begin
                state_next = BIAS_WAIT;
                count_next = 8'd0;
            end

            BIAS_WAIT: begin
                if (reached(count, bias_cycles)) begin
                    state_next = PRESET;
                    count_next = 8'd0;
                end else begin
                    count_next = count + 8'd1;
                end
            end

            PRESET: begin
                if (reached(count, preset_cycles)) begin
                    state_next = SEARCH;
                    sample_seen_next = 1'b0;
                end else begin
                    count_next = count + 8'd1;
                end
            end

            // a decision needs two equal samples in a row
            SEARCH: begin
                if (sample == BOTH) begin
                    sample_seen_next = 1'b0;
                end else if (!sample_seen || sample != sample_last) begin
                    sample_seen_next = 1'b1;
                    sample_last_next = sample;
                end else if (sample == CLEAR) begin
                    state_next = LOCK_WAIT;
                    count_next = 8'd0;
                    elapsed_next = 12'd0;
                    end_try_next = 1'b0;
                end else if (at_end_band) begin
                    // The end band still points outward, so we let the loop try its whole
                    // vctrl range before giving up.
                    state_next = LOCK_WAIT;
                    count_next = 8'd0;
                    elapsed_next = 12'd0;
                    end_try_next = 1'b1;
                end else if (reverses) begin
                    state_next = FAILED;
                end else begin
                    state_next = PRESET;
                    count_next = 8'd0;
                    band_next = toward_up ? band + 3'd1 : band - 3'd1;
                    last_step_next = toward_up ? STEP_UP : STEP_DOWN;
                end
            end

            LOCK_WAIT: begin
                elapsed_next = elapsed + 12'd1;
                if (sample == CLEAR)
                    count_next = count == 8'hff ? count : count + 8'd1;
                else if (sample != BOTH)
                    count_next = 8'd0;

                if (sample == CLEAR && reached(count, lock_cycles)) begin
                    count_next = 8'd0;
                    if (calibrated) begin
                        state_next = TRACK;
                    end else begin
                        state_next = CAL;
                        cal_count_next = 8'd0;
                    end
                end else if ({1'b0, elapsed} + 13'd1 >= {1'b0, lock_limit, 4'd0}) begin
                    if (end_try || sample == CLEAR || sample == BOTH || at_end_band || reverses) begin
                        state_next = FAILED;
                    end else begin
                        state_next = PRESET;
                        count_next = 8'd0;
                        band_next = toward_up ? band + 3'd1 : band - 3'd1;
                        last_step_next = toward_up ? STEP_UP : STEP_DOWN;
                    end
                end
            end

            // The pump is off and cal pulls vctrl up, so the line shortens until vunder. The count
            // at that sample picks the trim, and a count that runs out keeps the trim we have.
            CAL: begin
                if (sample == UNDER || cal_count == CAL_LIMIT) begin
                    state_next = LOCK_WAIT;
                    count_next = 8'd0;
                    elapsed_next = 12'd0;
                    end_try_next = 1'b0;
                    calibrated_next = 1'b1;
                    if (sample == UNDER)
                        trim_next = cal_trim;
                    else
                        set_cal_fail = 1'b1;
                end else begin
                    cal_count_next = cal_count + 8'd1;
                end
            end

            TRACK: begin
                if (sample == CLEAR) begin
                    count_next = 8'd0;
                end else if (sample != BOTH) begin
                    if (reached(count, LOSS_CYCLES)) begin
                        set_lock_lost = 1'b1;
                        state_next = PRESET;
                        count_next = 8'd0;
                        last_step_next = STEP_NONE;
                    end else begin
                        count_next = count + 8'd1;
                    end
                end
            end

            // The analog has one standby pin, which gates the reference and cuts the bias
            // together. We stop the pump and open the preset three periods before raising it,
            // so no correction is in flight, and the reference-first order inside the macro is
            // left to the analog.
            DRAIN: begin
                if (reached(count, DRAIN_CYCLES))
                    state_next = STANDBY;
                else
                    count_next = count + 8'd1;
            end

            STANDBY: begin
                if (!standby_next) begin
                    state_next = BIAS_WAIT;
                    count_next = 8'd0;
                    last_step_next = STEP_NONE;
                end
            end

            FAILED: ;

            default: begin
                state_next = RESET;
            end
        endcase

        // register requests
        if (standby_next && state != DRAIN && state != STANDBY) begin
            state_next = DRAIN;
            count_next = 8'd0;
        end else if (restart && state != RESET && state != BIAS_WAIT && state != DRAIN &&
                     state != STANDBY) begin
            state_next = PRESET;
            count_next = 8'd0;
            last_step_next = STEP_NONE;
        end

        if (restart)
            calibrated_next = 1'b0;
    end

    always_ff @(posedge sequencer_gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= RESET;
            count <= 8'd0;
            elapsed <= 12'd0;
            band <= MID_BAND;
            sample_last <= CLEAR;
            sample_seen <= 1'b0;
            last_step <= STEP_NONE;
            end_try <= 1'b0;
            cal_count <= 8'd0;
            trim <= TRIM_START;
            calibrated <= 1'b0;
            preset <= 1'b1;
            pump_en <= 1'b0;
            cal <= 1'b0;
            standby <= 1'b0;
            locked <= 1'b0;
            band_fail <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            elapsed <= elapsed_next;
            band <= band_next;
            sample_last <= sample_last_next;
            sample_seen <= sample_seen_next;
            last_step <= last_step_next;
            end_try <= end_try_next;
            cal_count <= cal_count_next;
            trim <= trim_next;
            calibrated <= calibrated_next;
            preset <= state_next == RESET || state_next == BIAS_WAIT || state_next == PRESET ||
                      state_next == SEARCH || state_next == FAILED;
            pump_en <= state_next == LOCK_WAIT || state_next == TRACK;
            cal <= state_next == CAL;
            standby <= state_next == STANDBY;
            locked <= state_next == TRACK;
            band_fail <= state_next == FAILED;
        end
    end

    // register reads
    always_comb begin
        case (reg_addr)
            4'h0: reg_rdata = {7'd0, standby_request};
            4'h1: reg_rdata = {4'd0, cal_fail, band_fail, lock_lost, locked};
            4'h2: reg_rdata = {trim, 1'b0, band};
            4'h3: reg_rdata = bias_cycles;
            4'h4: reg_rdata = preset_cycles;
            4'h5: reg_rdata = lock_cycles;
            4'h6: reg_rdata = lock_limit;
            4'h7: reg_rdata = {4'd0, state};
            4'h8: reg_rdata = cal_count;
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
