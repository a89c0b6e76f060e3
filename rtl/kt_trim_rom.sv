`timescale 1ns / 1ps

// Pump trim code by band, read from the table that the model reads as well
module kt_trim_rom #(
    parameter TABLE = "rtl/kt_trim_table.memh"
) (
    input  logic [2:0] band,
    output logic [3:0] trim
);

    logic [3:0] codes [0:7];

    initial $readmemh(TABLE, codes);

    assign trim = codes[band];

endmodule
