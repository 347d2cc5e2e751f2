// =============================================================================
// ctrl.sv  enable, test-mode decode and wake timer
// =============================================================================

module ctrl #(
    parameter int WAKE_CYCLES = 64
) (
    input  logic EN,
    input  logic TM,
    input  logic CLK,
    output logic PD,
    output logic PD_B,
    output logic TB,
    output logic TB_B,
    output logic RDY
);

    // The synchroniser takes the first two clock edges and the counter the
    // rest, up to the edge that ends WAKE_CYCLES full periods.
    localparam int SYNC_STAGES = 2;
    localparam int WIDTH       = $clog2(WAKE_CYCLES);

    if (WAKE_CYCLES != (1 << WIDTH) + SYNC_STAGES - 2)
        $error("the ripple counter needs WAKE_CYCLES = 2**WIDTH + SYNC_STAGES - 2");

    // Power-down lines
    assign PD   = ~EN;
    assign PD_B = EN;

    // Test-bus lines
    assign TB   = EN & TM;
    assign TB_B = ~TB;

    // Gated clock
    // A plain AND, never a latch-based gate, so that no flop sees a clock
    // edge while EN is low. A rising edge that EN itself lets through can
    // set only the first synchroniser stage.
    logic clock;
    assign clock = EN & CLK;

    // Reset synchroniser
    // Its stages are clocked only until they release the counter, through a
    // kit clock gate whose latch holds the enable while the clock is high.
    logic [SYNC_STAGES-1:0] sync;
    logic                   run;
    logic                   sync_clock;

    sky130_fd_sc_hd__dlclkp_1 sync_gate (
        .CLK  (clock),
        .GATE (~run),
        .GCLK (sync_clock)
    );

    always_ff @(posedge sync_clock or negedge EN)
        if (!EN) sync <= '0;
        else     sync <= {sync[SYNC_STAGES-2:0], 1'b1};

    assign run = sync[SYNC_STAGES-1];

    // Ripple counter
    // Only the first stage runs on the gated clock, and each later stage
    // toggles when the one before falls, so the counter costs about two
    // flops' clock power at the CLK rate instead of WIDTH. The first stage
    // holds once every bit is set, which stops the whole counter.
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_n;
    logic             full;

    assign count_n = ~count;
    assign full    = &count;

    always_ff @(posedge clock or negedge run)
        if (!run) count[0] <= 1'b0;
        else      count[0] <= count[0] ^ ~full;

    for (genvar stage = 1; stage < WIDTH; stage++) begin : ripple
        always_ff @(posedge count_n[stage-1] or negedge run)
            if (!run) count[stage] <= 1'b0;
            else      count[stage] <= count_n[stage];
    end

    // Ready
    // The count only rises, and a carry clears the lower bits before it sets
    // the next, so every bit is set only from the edge that brings the count
    // to its end, and full has no glitch.
    assign RDY = full;

endmodule
