// Power-on reset test of the column logic, counting unknown output bits after the release.

`timescale 1ns / 1ps

// The clock runs from power-up and rst_n is held low from time zero. Every flip-flop starts
// at x. SHIFT and LOAD are x for the first half of the reset, while the controller is not yet
// driving them, and low from then on. SDI stays x whenever SHIFT is low, because nothing
// drives it between codes. Inputs at x are the pessimistic case of a power-up.
module melca_logic_reset_tb;

    localparam int RESET_CLOCKS  = 6;
    localparam int SYNC_CYCLES   = 2;
    localparam int WINDOW_CLOCKS = 240;       // four frames of 56 clocks and more
    localparam int CODE_CLOCK    = 100;       // where a code is shifted in and loaded
    localparam logic [5:0] CODE  = 6'd45;

    logic clk = 1'b0;
    logic rst_n;
    logic sdi;
    logic shift;
    logic load;
    logic [8:0] out;                          // {sdo, trim[5:0], smp, rst}
    int unknown = 0;

    always #50 clk = ~clk;

    melca_logic dut (
        .in  ({load, shift, sdi, rst_n, clk}),
        .out (out)
    );

    task automatic next_clock();
        @(posedge clk);
        #25;
    endtask

    task automatic count_unknown(input int clock);
        int bits = 0;
        for (int i = 0; i < 9; i++)
            if (out[i] === 1'bx || out[i] === 1'bz)
                bits++;
        if (bits > 0 && unknown < 10)
            $display("unknown: clock %0d after release, out = %b", clock, out);
        unknown += bits;
    endtask

    initial begin
        // POWER-ON
        rst_n = 1'b0;
        sdi = 1'bx;
        shift = 1'bx;
        load = 1'bx;
        repeat (RESET_CLOCKS / 2) next_clock();
        shift = 1'b0;
        load = 1'b0;
        repeat (RESET_CLOCKS - RESET_CLOCKS / 2) next_clock();

        // RELEASE
        rst_n = 1'b1;
        repeat (SYNC_CYCLES) next_clock();

        // WINDOW
        // Outputs are sampled at the falling edge. One code is shifted and loaded halfway.
        for (int clock = 0; clock < WINDOW_CLOCKS; clock++) begin
            @(negedge clk);
            count_unknown(clock);
            if (clock >= CODE_CLOCK && clock < CODE_CLOCK + 6) begin
                sdi = CODE[CODE_CLOCK + 5 - clock];
                shift = 1'b1;
            end else begin
                sdi = 1'bx;
                shift = 1'b0;
            end
            load = clock == CODE_CLOCK + 6;
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
