// Self-checking testbench of the column logic against a cycle model of its phases and trim code.

`timescale 1ns / 1ps

// One column with its reference model. Every check runs at the falling clock edge, when the
// outputs of the last rising edge have settled and the inputs of the next one are stable.
module melca_logic_lane #(
    parameter int INT_CYCLES = 50
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       shift,
    input  logic       load,
    output logic       sdo,
    output logic [5:0] trim,
    output logic       rst,
    output logic       smp
);

    localparam int RESET_CYCLES  = 5;
    localparam int SAMPLE_CYCLES = 8;
    localparam int SYNC_CYCLES   = 2;
    localparam int FRAME_CYCLES  = RESET_CYCLES + INT_CYCLES + 1;
    localparam logic [5:0] RESET_CODE = 6'd32;

    logic [8:0] out;

    melca_logic #(.INT_CYCLES(INT_CYCLES)) dut (
        .in  ({load, shift, sdi, rst_n, clk}),
        .out (out)
    );

    assign {sdo, trim, smp, rst} = out;

    int failures = 0;
    int frames = 0;             // complete frames measured
    int clock = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 10)
            $display("mismatch: INT_CYCLES=%0d clock %0d: %s", INT_CYCLES, clock, what);
    endtask

    // REFERENCE MODEL
    // The frame is a sequence of phases, each with the clocks it has left. SMP covers the last
    // SAMPLE_CYCLES clocks of integration. The segment is kept as the bits shifted in, oldest
    // first, so its MSB is the earliest of the last six.
    typedef enum {RESET_PHASE, INTEGRATE_PHASE, IDLE_PHASE} phase_t;

    phase_t     phase;
    int         left;
    int         sync_edges;     // rising edges since rst_n rose
    bit         segment_bits[$];
    logic [5:0] model_trim;

    function automatic logic [5:0] model_segment();
        logic [5:0] value;
        for (int i = 0; i < 6; i++)
            value[5 - i] = segment_bits[i];
        return value;
    endfunction

    task automatic model_reset();
        phase = RESET_PHASE;
        left = RESET_CYCLES;
        sync_edges = 0;
        segment_bits.delete();
        for (int i = 5; i >= 0; i--)
            segment_bits.push_back(RESET_CODE[i]);
        model_trim = RESET_CODE;
    endtask

    task automatic model_clock(input bit edge_shift, input bit edge_load, input bit edge_sdi);
        // Both blocks stay in reset on the edge that releases the synchronizer.
        if (sync_edges < SYNC_CYCLES) begin
            sync_edges++;
            return;
        end

        if (edge_load)
            model_trim = model_segment();
        if (edge_shift) begin
            segment_bits.push_back(edge_sdi);
            void'(segment_bits.pop_front());
        end

        if (left > 1) begin
            left--;
        end else begin
            case (phase)
                RESET_PHASE:     begin phase = INTEGRATE_PHASE; left = INT_CYCLES; end
                INTEGRATE_PHASE: begin phase = IDLE_PHASE;      left = 1;          end
                default:         begin phase = RESET_PHASE;     left = RESET_CYCLES; end
            endcase
        end
    endtask

    // FRAME MEASUREMENT STATE
    int   released = -1;        // first clock with rst_n high, -1 while in reset
    int   rst_rose = -1;
    int   rst_fell = -1;
    int   smp_rose = -1;
    int   smp_fell = -1;
    logic last_rst = 1'b1;
    logic last_smp = 1'b0;

    // Inputs as they stood at the rising edge that follows this check
    bit edge_rst_n = 1'b0;
    bit edge_shift, edge_load, edge_sdi;

    initial model_reset();

    always @(negedge clk) begin
        clock++;

        // MODEL STEP
        if (edge_rst_n)
            model_clock(edge_shift, edge_load, edge_sdi);
        if (rst_n !== 1'b1)
            model_reset();

        // AGAINST THE MODEL
        if (rst !== (phase == RESET_PHASE))
            fail($sformatf("RST is %b", rst));
        if (smp !== (phase == INTEGRATE_PHASE && left <= SAMPLE_CYCLES))
            fail($sformatf("SMP is %b", smp));
        if (trim !== model_trim)
            fail($sformatf("TRIM is %0d, model %0d", trim, model_trim));
        if (sdo !== segment_bits[0])
            fail($sformatf("SDO is %b, segment MSB %b", sdo, segment_bits[0]));

        // FRAME MEASUREMENTS
        if (rst === 1'b1 && smp === 1'b1)
            fail("RST and SMP high together");

        if (rst_n !== 1'b1) begin
            released = -1;
            rst_rose = -1;
            rst_fell = -1;
            smp_rose = -1;
            smp_fell = -1;
        end else if (released < 0) begin
            released = clock;
        end

        if (rst_n === 1'b1 && last_rst === 1'b1 && rst === 1'b0) begin
            if (rst_rose >= 0 && clock - rst_rose != RESET_CYCLES)
                fail($sformatf("RST high for %0d clocks", clock - rst_rose));
            if (rst_rose < 0 && clock - released != SYNC_CYCLES + RESET_CYCLES)
                fail($sformatf("first RST fell %0d clocks after release", clock - released));
            rst_fell = clock;
        end

        if (rst_n === 1'b1 && last_smp === 1'b0 && smp === 1'b1) begin
            if (rst_fell < 0 || clock - rst_fell != INT_CYCLES - SAMPLE_CYCLES)
                fail("SMP rose outside its place in the integration");
            smp_rose = clock;
        end

        if (rst_n === 1'b1 && last_smp === 1'b1 && smp === 1'b0) begin
            if (smp_rose < 0 || clock - smp_rose != SAMPLE_CYCLES)
                fail($sformatf("SMP high for %0d clocks", clock - smp_rose));
            if (rst_fell < 0 || clock - rst_fell != INT_CYCLES)
                fail($sformatf("integration window of %0d clocks", clock - rst_fell));
            smp_fell = clock;
        end

        if (rst_n === 1'b1 && last_rst === 1'b0 && rst === 1'b1) begin
            if (smp_fell >= 0 && clock - smp_fell != 1)
                fail($sformatf("RST rose %0d clocks after SMP fell", clock - smp_fell));
            if (rst_rose >= 0) begin
                if (clock - rst_rose != FRAME_CYCLES)
                    fail($sformatf("frame of %0d clocks", clock - rst_rose));
                frames++;
            end
            rst_rose = clock;
        end

        last_rst = rst;
        last_smp = smp;
        edge_rst_n = rst_n === 1'b1;
        edge_shift = shift;
        edge_load = load;
        edge_sdi = sdi;
    end

endmodule


module melca_logic_tb;

    localparam int LANES = 4;
    localparam int CHAIN_BITS = 6 * LANES;
    localparam int DIRECTED_ROUNDS = 12;
    localparam int RANDOM_CLOCKS = 6000;
    localparam int MIN_FRAMES = 20;
    localparam logic [5:0] RESET_CODE = 6'd32;

    logic clk = 1'b0;
    logic rst_n;                        // x until the power-on reset asserts it
    logic sdi = 1'b0;
    logic shift = 1'b0;
    logic load = 1'b0;
    logic [LANES:0] chain;              // chain[0] is SDI, chain[k + 1] the SDO of lane k
    logic [5:0] trim [LANES];
    logic [LANES-1:0] rst, smp;

    int seed = 32'h4d454c43;
    int failures = 0;
    logic [CHAIN_BITS-1:0] chain_word;  // segments as they stand, lane 3 at the MSB
    logic [CHAIN_BITS-1:0] loaded;      // codes on TRIM, same order

    always #50 clk = ~clk;

    // FOUR COLUMNS ON ONE CHAIN
    // INT_CYCLES 8 puts the sample at the start of integration. Frames of 33 and 64 clocks
    // (INT_CYCLES 27 and 58) sit either side of a power of two in the counter width.
    melca_logic_lane #(.INT_CYCLES(50)) lane0 (
        .clk, .rst_n, .shift, .load, .sdi(chain[0]), .sdo(chain[1]),
        .trim(trim[0]), .rst(rst[0]), .smp(smp[0]));
    melca_logic_lane #(.INT_CYCLES(8)) lane1 (
        .clk, .rst_n, .shift, .load, .sdi(chain[1]), .sdo(chain[2]),
        .trim(trim[1]), .rst(rst[1]), .smp(smp[1]));
    melca_logic_lane #(.INT_CYCLES(27)) lane2 (
        .clk, .rst_n, .shift, .load, .sdi(chain[2]), .sdo(chain[3]),
        .trim(trim[2]), .rst(rst[2]), .smp(smp[2]));
    melca_logic_lane #(.INT_CYCLES(58)) lane3 (
        .clk, .rst_n, .shift, .load, .sdi(chain[3]), .sdo(chain[4]),
        .trim(trim[3]), .rst(rst[3]), .smp(smp[3]));

    assign chain[0] = sdi;

    task automatic fail(input string what);
        failures++;
        if (failures <= 10)
            $display("mismatch: chain at %0t ns: %s", $time, what);
    endtask

    // Inputs change a quarter period after the rising edge.
    task automatic next_clock();
        @(posedge clk);
        #25;
    endtask

    function automatic logic [CHAIN_BITS-1:0] trim_word();
        return {trim[3], trim[2], trim[1], trim[0]};
    endfunction

    task automatic check_trim(input string when);
        if (trim_word() !== loaded)
            fail($sformatf("TRIM %h after %s, expected %h", trim_word(), when, loaded));
    endtask

    task automatic apply_reset(input int clocks);
        rst_n = 1'b0;
        shift = 1'b0;
        load = 1'b0;
        #1;
        loaded = {LANES{RESET_CODE}};
        chain_word = {LANES{RESET_CODE}};
        check_trim("reset asserted");
        if (rst !== '1 || smp !== '0)
            fail($sformatf("RST %b SMP %b in reset", rst, smp));
        repeat (clocks) next_clock();
        rst_n = 1'b1;
        repeat (2) next_clock();
        check_trim("reset released");
    endtask

    // One code for every lane, MSB first, the last lane's code first. With load_on_last,
    // LOAD comes on the last shift edge and must take the segments as they stood before it.
    task automatic shift_codes(input logic [CHAIN_BITS-1:0] word, input bit load_on_last);
        logic [CHAIN_BITS-1:0] before_last;

        for (int i = CHAIN_BITS - 1; i >= 0; i--) begin
            if (chain[LANES] !== chain_word[CHAIN_BITS - 1])
                fail($sformatf("SDO %b, old chain bit %b", chain[LANES], chain_word[CHAIN_BITS - 1]));
            check_trim("a shift");
            if (i == 0)
                before_last = chain_word;
            sdi = word[i];
            shift = 1'b1;
            load = load_on_last && i == 0;
            chain_word = {chain_word[CHAIN_BITS-2:0], word[i]};
            next_clock();
        end
        shift = 1'b0;
        load = 1'b0;

        if (load_on_last)
            loaded = before_last;
        check_trim(load_on_last ? "LOAD with the last shift" : "the last shift");
        next_clock();
        check_trim("an idle clock");

        load = 1'b1;
        next_clock();
        load = 1'b0;
        loaded = chain_word;
        check_trim("LOAD");
    endtask

    function automatic logic [CHAIN_BITS-1:0] random_word();
        logic [CHAIN_BITS-1:0] word;
        for (int lane = 0; lane < LANES; lane++)
            word[6 * lane +: 6] = $random(seed);
        return word;
    endfunction

    initial begin
        int total;
        int reset_clocks;

        // POWER-ON RESET
        apply_reset(3);

        // CODES THROUGH THE CHAIN
        for (int round = 0; round < DIRECTED_ROUNDS; round++)
            shift_codes(random_word(), round % 2 == 1);

        // RESET DURING OPERATION
        // None of these codes is 32, so a TRIM that misses the reset shows.
        shift_codes({6'd21, 6'd42, 6'd63, 6'd0}, 1'b0);
        repeat (17) next_clock();
        apply_reset(1);
        shift_codes(random_word(), 1'b0);

        // RANDOM SHIFT, LOAD AND RESET
        // Resets come about every 600 clocks and last one to three clocks. The lane models
        // check every clock, so the chain itself is not tracked here.
        for (int count = 0; count < RANDOM_CLOCKS; count++) begin
            if ($unsigned($random(seed)) % 600 == 0) begin
                reset_clocks = 1 + $unsigned($random(seed)) % 3;
                rst_n = 1'b0;
                shift = 1'b0;
                load = 1'b0;
                repeat (reset_clocks) next_clock();
                rst_n = 1'b1;
            end
            sdi = $random(seed);
            shift = $random(seed);
            load = $unsigned($random(seed)) % 6 == 0;
            next_clock();
        end
        shift = 1'b0;
        load = 1'b0;
        repeat (2) next_clock();

        // TOTAL
        if (lane0.frames < MIN_FRAMES || lane1.frames < MIN_FRAMES ||
            lane2.frames < MIN_FRAMES || lane3.frames < MIN_FRAMES)
            fail($sformatf("too few frames measured: %0d %0d %0d %0d",
                           lane0.frames, lane1.frames, lane2.frames, lane3.frames));
        total = failures + lane0.failures + lane1.failures + lane2.failures + lane3.failures;
        $display("failures = %0d", total);
        $finish;
    end

endmodule
