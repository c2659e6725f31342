// Reset and sample phases of the column, one frame after another.

`timescale 1ns / 1ps

module frame_timer #(
    parameter int RESET_CYCLES  = 5,
    parameter int INT_CYCLES    = 50,
    parameter int SAMPLE_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    output logic rst,
    output logic smp
);

    // One idle clock after the sample keeps RST and SMP apart.
    localparam int FRAME_CYCLES = RESET_CYCLES + INT_CYCLES + 1;
    localparam int SAMPLE_START = RESET_CYCLES + INT_CYCLES - SAMPLE_CYCLES;
    localparam int SAMPLE_END   = RESET_CYCLES + INT_CYCLES;
    localparam int WIDTH        = $clog2(FRAME_CYCLES);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign count_next = (count == WIDTH'(FRAME_CYCLES - 1)) ? '0 : count + 1'b1;

    // Both phases come straight from flip-flops, so they never glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            rst   <= 1'b1;
            smp   <= 1'b0;
        end else begin
            count <= count_next;
            rst   <= count_next < WIDTH'(RESET_CYCLES);
            smp   <= count_next >= WIDTH'(SAMPLE_START) && count_next < WIDTH'(SAMPLE_END);
        end
    end

endmodule
