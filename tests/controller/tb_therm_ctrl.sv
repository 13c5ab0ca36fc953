`timescale 1ns / 1ps

// Self-checking testbench for therm_ctrl. Outputs and the gated clock are checked at every
// falling clock edge, half a period after the rising edge that set them.
module tb_therm_ctrl;

    localparam int PERIOD_NS = 1000;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       START = 1'b0;
    logic [6:0] SETTLE = 7'd20;
    logic       OT_RAW = 1'b0;
    wire        PD, SAMPLE, OT_FLAG, READY;

    int failures = 0;
    int unknown_outputs = 0;
    int mismatches = 0;
    int model_conversions = 0;
    int gated_edges = 0;
    int cycle_gated_edges = 0;
    bit gate_open = 1'b0;
    bit watching = 1'b0;
    integer seed = 7;

    therm_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .SETTLE(SETTLE), .OT_RAW(OT_RAW),
        .PD(PD), .SAMPLE(SAMPLE), .OT_FLAG(OT_FLAG), .READY(READY)
    );

    always #(PERIOD_NS / 2) CLK = !CLK;

    // Unknown outputs
    // Counted on every output change and every falling edge once reset has had 1 ns to act.
    // The XOR reduction is used because Icarus 13 returns wrong results for $isunknown
    // on a concatenation.
    always @(PD or SAMPLE or OT_FLAG or READY or negedge CLK) begin
        if (watching && (^{PD, SAMPLE, OT_FLAG, READY}) === 1'bx) begin
            unknown_outputs++;
            $display("%t: unknown output PD=%b SAMPLE=%b OT_FLAG=%b READY=%b",
                     $time, PD, SAMPLE, OT_FLAG, READY);
        end
    end

    // Reference model
    // An explicit state machine runs beside the design and is compared at every falling edge.
    // WAKE is the cycle after the edge that sees START, still with PD high. The clock gate
    // passes every edge out of WAKE, SETTLE, SAMPLE and LATCH, and none out of SLEEP.
    typedef enum logic [2:0] {
        MODEL_SLEEP, MODEL_WAKE, MODEL_SETTLE, MODEL_SAMPLE, MODEL_LATCH
    } model_state_t;
    model_state_t model_state;
    logic [7:0]   model_left;
    logic [1:0]   model_sync;
    logic         model_flag;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            model_state <= MODEL_SLEEP;
            model_left  <= 8'd0;
            model_sync  <= 2'b00;
            model_flag  <= 1'b0;
        end else begin
            model_sync <= {model_sync[0], OT_RAW};
            case (model_state)
                MODEL_SLEEP:
                    if (START)
                        model_state <= MODEL_WAKE;
                MODEL_WAKE: begin
                    model_state <= MODEL_SETTLE;
                    model_left  <= (SETTLE == 7'd0) ? 8'd1 : {1'b0, SETTLE};
                end
                MODEL_SETTLE:
                    if (model_left == 8'd1) begin
                        model_state <= MODEL_SAMPLE;
                        model_left  <= 8'd4;
                    end else
                        model_left <= model_left - 8'd1;
                MODEL_SAMPLE:
                    if (model_left == 8'd1) begin
                        model_state <= MODEL_LATCH;
                        model_flag  <= model_sync[1];
                        model_conversions++;
                    end else
                        model_left <= model_left - 8'd1;
                default:
                    model_state <= MODEL_SLEEP;
            endcase
        end
    end

    always @(negedge CLK) begin
        if (watching && {PD, SAMPLE, READY, OT_FLAG} !== {
                model_state == MODEL_SLEEP || model_state == MODEL_WAKE,
                model_state == MODEL_SAMPLE, model_state == MODEL_LATCH, model_flag}) begin
            mismatches++;
            fail($sformatf("differs from the reference model in state %s", model_state.name()));
        end
    end

    // Gated clock
    // The gate's output is reached by its instance name, which synthesis keeps. The state is
    // read at the rising edge before the model's update, and the rising gated edges since the
    // last falling edge must be exactly one if the model was awake and none otherwise.
    always @(posedge dut.clock_gate.GCLK) begin
        gated_edges++;
        cycle_gated_edges++;
    end

    always @(dut.clock_gate.GCLK)
        if (watching && dut.clock_gate.GCLK !== 1'b0 && dut.clock_gate.GCLK !== 1'b1)
            fail("gated clock unknown");

    always @(posedge CLK)
        gate_open = (model_state != MODEL_SLEEP);

    always @(negedge CLK) begin
        if (watching && gate_open && cycle_gated_edges != 1)
            fail($sformatf("%0d gated clock edges in an awake cycle", cycle_gated_edges));
        if (watching && !gate_open && cycle_gated_edges != 0)
            fail($sformatf("%0d gated clock edges in a sleep cycle", cycle_gated_edges));
        cycle_gated_edges = 0;
    end

    task automatic fail(input string what);
        failures++;
        $display("%t: FAIL %s (PD=%b SAMPLE=%b READY=%b OT_FLAG=%b)",
                 $time, what, PD, SAMPLE, READY, OT_FLAG);
    endtask

    task automatic expect_outputs(input logic pd, input logic sample, input logic ready,
                                  input string what);
        if (PD !== pd || SAMPLE !== sample || READY !== ready)
            fail($sformatf("%s: expected PD=%b SAMPLE=%b READY=%b", what, pd, sample, ready));
    endtask

    task automatic expect_flag(input logic flag, input string what);
        if (OT_FLAG !== flag)
            fail($sformatf("%s: expected OT_FLAG=%b", what, flag));
    endtask

    task automatic expect_sleep(input int cycles, input logic flag, input string what);
        int edges;

        edges = gated_edges;
        repeat (cycles) begin
            @(negedge CLK);
            expect_outputs(1'b1, 1'b0, 1'b0, what);
            expect_flag(flag, what);
        end
        if (gated_edges != edges)
            fail($sformatf("%s: %0d gated clock edges in sleep", what, gated_edges - edges));
    endtask

    // One conversion, checked cycle by cycle.
    // START is raised for the edge that begins the conversion. With start_inside it also
    // stays high for every later edge up to and including the one that leaves LATCH. The
    // gated clock must pass the settle cycles plus six edges, from the one that lowers PD to
    // the one that raises it.
    // flip_edge = 1 changes OT_RAW to flip_value 5 ns before the edge that enters LATCH,
    // 2 before the edge ahead of that one and 3 before the one ahead again (0: no change).
    task automatic convert(input logic [6:0] settle, input logic ot, input bit start_inside,
                           input int flip_edge, input logic flip_value, input logic expected_flag,
                           input string name);
        int settle_cycles;
        int edges;
        logic old_flag;

        settle_cycles = (settle == 7'd0) ? 1 : settle;

        @(negedge CLK);
        expect_outputs(1'b1, 1'b0, 1'b0, {name, ": sleep before START"});
        old_flag = OT_FLAG;
        SETTLE = settle;
        OT_RAW = ot;
        START = 1'b1;
        edges = gated_edges;

        @(negedge CLK);
        START = start_inside;
        expect_outputs(1'b1, 1'b0, 1'b0, {name, ": wake"});
        expect_flag(old_flag, {name, ": flag held in wake"});

        for (int cycle = 0; cycle < settle_cycles; cycle++) begin
            @(negedge CLK);
            START = start_inside;
            expect_outputs(1'b0, 1'b0, 1'b0, $sformatf("%s: settle cycle %0d", name, cycle));
            expect_flag(old_flag, {name, ": flag held while settling"});
        end

        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge CLK);
            START = start_inside;
            expect_outputs(1'b0, 1'b1, 1'b0, $sformatf("%s: sample cycle %0d", name, cycle));
            expect_flag(old_flag, {name, ": flag held while sampling"});
            if (flip_edge == 4 - cycle) begin
                #(PERIOD_NS / 2 - 5);
                OT_RAW = flip_value;
            end
        end

        @(negedge CLK);
        START = start_inside;
        expect_outputs(1'b0, 1'b0, 1'b1, {name, ": latch"});
        expect_flag(expected_flag, {name, ": flag in latch"});

        @(negedge CLK);
        START = 1'b0;
        expect_outputs(1'b1, 1'b0, 1'b0, {name, ": sleep after latch"});
        expect_flag(expected_flag, {name, ": flag after latch"});
        if (gated_edges - edges != settle_cycles + 6)
            fail($sformatf("%s: %0d gated clock edges in the conversion, expected %0d", name,
                           gated_edges - edges, settle_cycles + 6));

        // Flag held through sleep
        OT_RAW = !expected_flag;
        expect_sleep(3, expected_flag, {name, ": flag held in sleep"});
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 10);

        // Reset
        // RST_N goes from X to 0 at time 0 so that the reset branch sees an edge.
        // START is high during reset and must not start a conversion.
        RST_N = 1'b0;
        START = 1'b1;
        #1;
        watching = 1'b1;
        expect_outputs(1'b1, 1'b0, 1'b0, "during reset");
        expect_flag(1'b0, "during reset");
        expect_sleep(3, 1'b0, "during reset, START high");
        START = 1'b0;
        #(PERIOD_NS / 4);
        RST_N = 1'b1;
        expect_sleep(3, 1'b0, "after reset");

        // Normal conversions
        convert(7'd20, 1'b1, 1'b0, 0, 1'b0, 1'b1, "settle 20, OT_RAW high");
        convert(7'd20, 1'b0, 1'b0, 0, 1'b0, 1'b0, "settle 20, OT_RAW low");
        convert(7'd3, 1'b1, 1'b0, 0, 1'b0, 1'b1, "settle 3, OT_RAW high");

        // START during a conversion
        convert(7'd5, 1'b0, 1'b1, 0, 1'b0, 1'b0, "START held through conversion");
        convert(7'd1, 1'b1, 1'b1, 0, 1'b0, 1'b1, "START held, settle 1");

        // Settle limits
        convert(7'd0, 1'b0, 1'b0, 0, 1'b0, 1'b0, "settle 0");
        convert(7'd1, 1'b1, 1'b0, 0, 1'b0, 1'b1, "settle 1");
        convert(7'd127, 1'b0, 1'b0, 0, 1'b0, 1'b0, "settle 127");

        // OT_RAW changing near the latch
        // Only the value sampled two rising edges before LATCH is latched.
        convert(7'd2, 1'b1, 1'b0, 1, 1'b0, 1'b1, "OT_RAW falls before latch edge");
        convert(7'd2, 1'b0, 1'b0, 1, 1'b1, 1'b0, "OT_RAW rises before latch edge");
        convert(7'd2, 1'b1, 1'b0, 2, 1'b0, 1'b1, "OT_RAW falls one edge earlier");
        convert(7'd2, 1'b0, 1'b0, 2, 1'b1, 1'b0, "OT_RAW rises one edge earlier");
        convert(7'd2, 1'b1, 1'b0, 3, 1'b0, 1'b0, "OT_RAW falls two edges earlier");
        convert(7'd2, 1'b0, 1'b0, 3, 1'b1, 1'b1, "OT_RAW rises two edges earlier");

        // Reset in the middle of a cycle
        convert(7'd20, 1'b1, 1'b0, 0, 1'b0, 1'b1, "before reset in settle");
        @(negedge CLK);
        START = 1'b1;
        repeat (5) @(negedge CLK);
        START = 1'b0;
        expect_outputs(1'b0, 1'b0, 1'b0, "settling before reset");
        #(PERIOD_NS / 5);
        RST_N = 1'b0;
        #1;
        expect_outputs(1'b1, 1'b0, 1'b0, "reset in settle");
        expect_flag(1'b0, "reset in settle");
        #(PERIOD_NS / 3);
        RST_N = 1'b1;
        expect_sleep(4, 1'b0, "after reset in settle");

        convert(7'd4, 1'b1, 1'b0, 0, 1'b0, 1'b1, "before reset in sample");
        @(negedge CLK);
        START = 1'b1;
        repeat (7) @(negedge CLK);
        START = 1'b0;
        expect_outputs(1'b0, 1'b1, 1'b0, "sampling before reset");
        #(PERIOD_NS / 3);
        RST_N = 1'b0;
        #1;
        expect_outputs(1'b1, 1'b0, 1'b0, "reset in sample");
        expect_flag(1'b0, "reset in sample");
        repeat (2) @(posedge CLK);
        #(PERIOD_NS / 10);
        RST_N = 1'b1;
        expect_sleep(4, 1'b0, "after reset in sample");

        // Reset in LATCH, just after the flag was set
        @(negedge CLK);
        OT_RAW = 1'b1;
        SETTLE = 7'd2;
        START = 1'b1;
        repeat (8) @(negedge CLK);
        START = 1'b0;
        expect_outputs(1'b0, 1'b0, 1'b1, "latch before reset");
        expect_flag(1'b1, "latch before reset");
        #(PERIOD_NS / 4);
        RST_N = 1'b0;
        #1;
        expect_outputs(1'b1, 1'b0, 1'b0, "reset in latch");
        expect_flag(1'b0, "reset in latch");
        #(PERIOD_NS);
        RST_N = 1'b1;
        expect_sleep(3, 1'b0, "after reset in latch");

        // Normal conversion after the resets
        convert(7'd1, 1'b1, 1'b0, 0, 1'b0, 1'b1, "after resets");

        // Random traffic against the reference model
        // Inputs change between a falling edge and the next rising edge, never on it.
        // A short reset pulse lands in roughly one cycle in a hundred.
        for (int cycle = 0; cycle < 3000; cycle++) begin
            @(negedge CLK);
            START  = ($random(seed) & 3) == 0;
            SETTLE = (($random(seed) & 7) == 0) ? $random(seed) : ($random(seed) & 7);
            #(1 + {$random(seed)} % (PERIOD_NS / 2 - 2));
            OT_RAW = $random(seed);
            if ({$random(seed)} % 100 == 0) begin
                RST_N = 1'b0;
                #1;
                RST_N = 1'b1;
            end
        end
        $display("reference model: %0d conversions, %0d cycles differ", model_conversions, mismatches);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A hung bench prints no figures, so the script reports it.
    initial begin
        #(10_000_000);
        $display("watchdog: the bench did not finish in 10 ms of simulated time");
        $fatal(1);
    end

endmodule
