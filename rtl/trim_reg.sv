// Trim code shift segment with a shadow register that drives the DAC.

`timescale 1ns / 1ps

module trim_reg #(
    parameter int WIDTH = 6,
    parameter logic [WIDTH-1:0] RESET_CODE = 6'd32
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             sdi,
    input  logic             shift,
    input  logic             load,
    output logic             sdo,
    output logic [WIDTH-1:0] trim
);

    logic [WIDTH-1:0] segment;

    // Shift segment, MSB first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            segment <= RESET_CODE;
        else if (shift)
            segment <= {segment[WIDTH-2:0], sdi};
    end

    // LOAD takes the segment as it stood before the same edge, so a code
    // shifted in on one clock can be loaded on the next.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= RESET_CODE;
        else if (load)
            trim <= segment;
    end

    assign sdo = segment[WIDTH-1];

endmodule
