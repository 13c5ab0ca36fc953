`timescale 1ns / 1ps

// Sequencer of the temperature channel. A START seen by the one flip-flop on the
// free-running clock opens the kit's clock gate, and from the next edge the controller wakes
// the analog blocks (PD low), waits SETTLE clock cycles, asserts SAMPLE for four cycles and
// latches the synchronised comparator output into OT_FLAG while READY is high for one cycle.
// The channel then goes back to sleep and the gate stops the clock of everything but the
// START detector. PD, SAMPLE, READY and OT_FLAG are flip-flop outputs, so the analog blocks
// never see a glitch.
module therm_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic [6:0] SETTLE,
    input  logic       OT_RAW,
    output logic       PD,
    output logic       SAMPLE,
    output logic       OT_FLAG,
    output logic       READY
);

    localparam logic [6:0] SAMPLE_CYCLES = 7'd4;

    // The state is held in the output flip-flops themselves: SLEEP has PD set,
    // SAMPLE has SAMPLE set, LATCH has READY set and SETTLE has none of them.
    logic       sleeping;
    logic       settling;
    logic       last_cycle;
    logic [6:0] count;
    logic [1:0] ot_sync;
    logic       waking;
    logic       clock_enable;
    logic       gated_clock;

    assign sleeping   = PD;
    assign settling   = !PD && !SAMPLE && !READY;
    assign last_cycle = (count[6:1] == 6'd0);

    // START detector
    // It holds until PD has fallen, so it never changes on the gated edge that reads it.
    // That edge comes one cycle after START is seen.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            waking <= 1'b0;
        else
            waking <= (waking || START) && PD;
    end

    // Clock gate
    // The kit cell is instantiated by name so that synthesis keeps it. Its latch is open
    // while CLK is low, so the gated clock runs from the edge after START has been seen up
    // to and including the edge that raises PD again.
    assign clock_enable = waking || !PD;

    sg13g2_lgcp_1 clock_gate (
        .CLK (CLK),
        .GATE(clock_enable),
        .GCLK(gated_clock)
    );

    // State and outputs
    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N) begin
            PD     <= 1'b1;
            SAMPLE <= 1'b0;
            READY  <= 1'b0;
        end else begin
            PD     <= (sleeping && !waking) || READY;
            SAMPLE <= (settling && last_cycle) || (SAMPLE && !last_cycle);
            READY  <= SAMPLE && last_cycle;
        end
    end

    // Cycle counter
    // The counter runs down to 1 and treats 0 like 1, so SETTLE = 0 gives one cycle.
    // SETTLE is read on the edge that lowers PD, the only gated edge in SLEEP.
    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N)
            count <= 7'd0;
        else if (sleeping)
            count <= SETTLE;
        else if (settling && last_cycle)
            count <= SAMPLE_CYCLES;
        else if (!last_cycle)
            count <= count - 7'd1;
    end

    // Comparator synchroniser
    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N)
            ot_sync <= 2'b00;
        else
            ot_sync <= {ot_sync[0], OT_RAW};
    end

    // Flag latch
    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N)
            OT_FLAG <= 1'b0;
        else if (SAMPLE && last_cycle)
            OT_FLAG <= ot_sync[1];
    end

endmodule
