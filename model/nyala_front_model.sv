// ============================================================================
// nyala_front_model.sv  real-number model of the nyala-front LNA
// ============================================================================
//
// The default parameters are the tt fit (trim code 8) of `signoff sim
// signoff/nyala_front.toml model --corner tt`, with lna_core, lna_xcap and
// cm_sense extracted from their layouts and the other cells from their
// schematics, in the sign-off run of 2026-12-24. Its two-tone IIP3 is -4.57 dBm.

`timescale 1ps / 1fs

module nyala_front_model #(
    parameter real    GAIN_DB  = 21.479,
    parameter real    POLE1_HZ = 1.0843e9,
    parameter real    POLE2_HZ = 2.6729e9,
    parameter real    A3       = -18.819,
    parameter real    STEP_DB  = 0.09082,
    parameter integer CODE_FIT = 8,
    parameter real    SAMPLE_S = 5.0e-12
) (
    input  logic       clk,
    input  real        vin,
    input  logic [3:0] trim,
    output real        vout
);

    localparam real PI = 3.141592653589793;

    // pole sections
    // Each pole is a one-pole low-pass with the coefficient of its exact
    // step response over one sample, so its corner holds for any SAMPLE_S
    // well below the pole's period.
    localparam real K1 = $exp(-2.0 * PI * POLE1_HZ * SAMPLE_S);
    localparam real K2 = $exp(-2.0 * PI * POLE2_HZ * SAMPLE_S);

    real x;
    real cubic;
    real stage1 = 0.0;
    real stage2 = 0.0;
    real gain;

    initial vout = 0.0;

    // input-referred cubic, then the two poles, then the gain at the code
    // x is the differential input voltage of a matched source, half of its
    // open-circuit voltage, and A3 is in 1/V^2. An unknown code gives no output.
    always @(posedge clk) begin
        gain   = $pow(10.0, (GAIN_DB + STEP_DB * ($itor(trim) - CODE_FIT)) / 20.0);
        x      = vin / 2.0;
        cubic  = x + A3 * x * x * x;
        stage1 = K1 * stage1 + (1.0 - K1) * cubic;
        stage2 = K2 * stage2 + (1.0 - K2) * stage1;
        vout  <= $isunknown(trim) ? 0.0 : gain * stage2;
    end

endmodule
