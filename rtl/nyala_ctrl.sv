// ============================================================================
// nyala_ctrl.sv  serial trim register of nyala-front
// ============================================================================
`timescale 1ns/1ps

module nyala_ctrl (
    input  logic       sclk,
    input  logic       sdata,
    input  logic       latch,
    input  logic       rst_n,
    output logic [3:0] trim,
    output logic       gain_step
);

    // untrimmed code 8, gain-step mode off
    localparam logic [4:0] RESET_WORD = 5'b0_1000;

    logic [4:0] frame;

    // shift, first bit ends at the top
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)
            frame <= '0;
        else if (!latch)
            frame <= {frame[3:0], sdata};

    // output register
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)
            {gain_step, trim} <= RESET_WORD;
        else if (latch)
            {gain_step, trim} <= frame;

endmodule
