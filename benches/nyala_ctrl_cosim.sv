// ============================================================================
// nyala_ctrl_cosim.sv  nyala_ctrl with one input and one output vector
// ============================================================================
`timescale 1ns/1ps

module nyala_ctrl_cosim (
    input  wire  [3:0] host,
    output wire  [4:0] pins
);

    nyala_ctrl ctrl (
        .sclk      (host[0]),
        .sdata     (host[1]),
        .latch     (host[2]),
        .rst_n     (host[3]),
        .trim      (pins[3:0]),
        .gain_step (pins[4])
    );

endmodule
