// Frame timer and trim register of one column, on flat vectors for d_cosim.

`timescale 1ns / 1ps

// d_cosim takes one vector each way and maps its first instance pin to the
// MSB, so the SPICE pin lists read in the order of these concatenations.
module melca_logic #(
    parameter int INT_CYCLES = 50
) (
    input  logic [4:0] in,   // {load, shift, sdi, rst_n, clk}
    output logic [8:0] out   // {sdo, trim[5:0], smp, rst}
);

    logic clk, rst_n, sdi, shift, load;
    logic rst, smp, sdo;
    logic [5:0] trim;
    logic [1:0] reset_sync;
    logic reset_n;

    assign {load, shift, sdi, rst_n, clk} = in;
    assign out = {sdo, trim, smp, rst};

    // RESET SYNCHRONIZER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // BLOCKS
    frame_timer #(.INT_CYCLES(INT_CYCLES)) timer (
        .clk   (clk),
        .rst_n (reset_n),
        .rst   (rst),
        .smp   (smp)
    );

    trim_reg trim_register (
        .clk   (clk),
        .rst_n (reset_n),
        .sdi   (sdi),
        .shift (shift),
        .load  (load),
        .sdo   (sdo),
        .trim  (trim)
    );

endmodule
