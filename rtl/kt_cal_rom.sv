`timescale 1ns / 1ps

// Pump trim code by calibration count, read from the table that the model reads as well
module kt_cal_rom #(
    parameter TABLE = "rtl/kt_cal_table.memh"
) (
    input  logic [7:0] count,
    output logic [3:0] trim
);

    logic [3:0] codes [0:255];

    initial $readmemh(TABLE, codes);

    assign trim = codes[count];

endmodule
