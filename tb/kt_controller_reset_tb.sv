`timescale 1ns / 1ps

// Reset test: every controller output must be known from reset on
module kt_controller_reset_tb;

    parameter CAL_TABLE = "rtl/kt_cal_table.memh";

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic       vunder = 1'b0;
    logic       vover = 1'b0;
    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [3:0] trim;
    logic       preset;
    logic       pump_en;
    logic       cal;
    logic       standby;
    logic       locked;
    logic       lock_lost;
    logic       band_fail;

    kt_controller #(
        .CAL_TABLE(CAL_TABLE)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we   (reg_we),
        .reg_rdata(reg_rdata),
        .vunder   (vunder),
        .vover    (vover),
        .band     (band),
        .trim     (trim),
        .preset   (preset),
        .pump_en  (pump_en),
        .cal      (cal),
        .standby  (standby),
        .locked   (locked),
        .lock_lost(lock_lost),
        .band_fail(band_fail)
    );

    // 75 MHz reference
    always #6.667 if (clock_on) clk = ~clk;

    // one flag a port, set when any bit was ever unknown
    logic [9:0] unknown = '0;

    task automatic check(input string point);
        logic [9:0] now;
        now = {$isunknown(reg_rdata), $isunknown(band), $isunknown(trim), $isunknown(preset),
               $isunknown(pump_en), $isunknown(cal), $isunknown(standby), $isunknown(locked),
               $isunknown(lock_lost), $isunknown(band_fail)};
        if (now != 0)
            $display("unknown outputs at %s: rdata=%b band=%b trim=%b preset=%b pump_en=%b cal=%b standby=%b locked=%b lock_lost=%b band_fail=%b",
                     point, reg_rdata, band, trim, preset, pump_en, cal, standby, locked, lock_lost,
                     band_fail);
        unknown = unknown | now;
    endtask

    // every register address, read back combinationally
    task automatic check_reads(input string point);
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            #0.1;
            check($sformatf("%s, address %0d", point, address));
        end
        reg_addr = 4'h0;
    endtask

    int count;

    initial begin
        // reset with the clock stopped
        #1 rst_n = 1'b0;
        #5 check_reads("reset without clock");

        // reset with the clock running
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #1 check_reads("reset with clock");

        // release away from the edge, then watch the sequence start
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check_reads("three cycles after release");
        repeat (600) begin
            @(posedge clk);
            #1 check("sequence");
        end
        check_reads("600 cycles after release");

        count = 0;
        for (int port = 0; port < 10; port++)
            count += unknown[port];
        $display("reset test: %0d unknown outputs", count);
        $finish;
    end

endmodule
