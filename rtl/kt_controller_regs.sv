`timescale 1ns / 1ps

// Controller register block. Its clock gate opens only for a write or for a lock_lost or cal_fail
// event, so its flops cost nothing between accesses.
module kt_controller_regs #(
    parameter logic [7:0] BIAS_CYCLES = 8'd36,
    parameter logic [7:0] PRESET_CYCLES = 8'd28,
    parameter logic [7:0] LOCK_CYCLES = 8'd80,
    parameter logic [7:0] LOCK_LIMIT = 8'd24
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       set_lock_lost,
    input  logic       set_cal_fail,
    output logic       standby_request,
    output logic       restart,
    output logic [7:0] bias_cycles,
    output logic [7:0] preset_cycles,
    output logic [7:0] lock_cycles,
    output logic [7:0] lock_limit,
    output logic       lock_lost,
    output logic       cal_fail
);

    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_STATUS = 4'h1;
    localparam logic [3:0] ADDR_BIAS = 4'h3;
    localparam logic [3:0] ADDR_PRESET = 4'h4;
    localparam logic [3:0] ADDR_LOCK = 4'h5;
    localparam logic [3:0] ADDR_LIMIT = 4'h6;

    logic gated_clk;
    logic write_control;
    logic clear_lock_lost;
    logic clear_cal_fail;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(reg_we | set_lock_lost | set_cal_fail),
        .GCLK(gated_clk)
    );

    // decoded strobes
    assign write_control = reg_we && reg_addr == ADDR_CONTROL;
    assign restart = write_control && reg_wdata[1];
    assign clear_lock_lost = restart || (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1]);
    assign clear_cal_fail = restart || (reg_we && reg_addr == ADDR_STATUS && reg_wdata[3]);

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            standby_request <= 1'b0;
            bias_cycles <= BIAS_CYCLES;
            preset_cycles <= PRESET_CYCLES;
            lock_cycles <= LOCK_CYCLES;
            lock_limit <= LOCK_LIMIT;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CONTROL: standby_request <= reg_wdata[0];
                ADDR_BIAS: bias_cycles <= reg_wdata;
                ADDR_PRESET: preset_cycles <= reg_wdata;
                ADDR_LOCK: lock_cycles <= reg_wdata;
                ADDR_LIMIT: lock_limit <= reg_wdata;
                default: ;
            endcase
        end
    end

    // sticky until cleared, a new event wins over a clear in the same cycle
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            lock_lost <= 1'b0;
        else if (set_lock_lost)
            lock_lost <= 1'b1;
        else if (clear_lock_lost)
            lock_lost <= 1'b0;
    end

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            cal_fail <= 1'b0;
        else if (set_cal_fail)
            cal_fail <= 1'b1;
        else if (clear_cal_fail)
            cal_fail <= 1'b0;
    end

endmodule
