// =============================================================================
// ctrl.sv  enable and test-mode decode
// =============================================================================

module ctrl (
    input  logic EN,
    input  logic TM,
    output logic PD,
    output logic PD_B,
    output logic TB,
    output logic TB_B
);

    // Power-down lines
    assign PD   = ~EN;
    assign PD_B = EN;

    // Test-bus lines
    assign TB   = EN & TM;
    assign TB_B = ~TB;

endmodule
