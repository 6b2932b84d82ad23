// ============================================================================
// nyala_front_model.sv  real-number model of the nyala-front LNA
// ============================================================================
//
// The default parameters are the tt fit (trim code 8) of `signoff sim
// signoff/nyala_front.toml model --corner tt` in both modes, with lna_core,
// lna_xcap and cm_sense extracted from their layouts, the other cells from
// their schematics and the first cut of gain_step, a PMOS switch at the
// shunt's midpoint, which the output switches have since replaced. Its
// two-tone IIP3 is -4.52 dBm in high gain and -4.36 dBm in low gain. The
// datasheet's model section gives the fits of the released design.

`timescale 1ps / 1fs

module nyala_front_model #(
    parameter real    GAIN_DB     = 21.478,
    parameter real    POLE1_HZ    = 9.8003e8,
    parameter real    POLE2_HZ    = 2.6416e9,
    parameter real    A3          = -18.586,
    parameter real    STEP_DB     = 0.09085,
    parameter real    GAIN_LG_DB  = 14.847,
    parameter real    POLE1_LG_HZ = 9.6839e8,
    parameter real    POLE2_LG_HZ = 2.3932e9,
    parameter real    A3_LG       = -17.910,
    parameter real    STEP_LG_DB  = 0.11382,
    parameter integer CODE_FIT    = 8,
    parameter real    SAMPLE_S    = 5.0e-12
) (
    input  logic       clk,
    input  real        vin,
    input  logic [3:0] trim,
    input  logic       gain_step,
    output real        vout
);

    localparam real PI = 3.141592653589793;

    // pole sections, high gain then low gain
    // Each pole is a one-pole low-pass with the coefficient of its exact
    // step response over one sample, so its corner holds for any SAMPLE_S
    // well below the pole's period.
    localparam real K1    = $exp(-2.0 * PI * POLE1_HZ * SAMPLE_S);
    localparam real K2    = $exp(-2.0 * PI * POLE2_HZ * SAMPLE_S);
    localparam real K1_LG = $exp(-2.0 * PI * POLE1_LG_HZ * SAMPLE_S);
    localparam real K2_LG = $exp(-2.0 * PI * POLE2_LG_HZ * SAMPLE_S);

    real x;
    real a3;
    real cubic;
    real k1;
    real k2;
    real stage1 = 0.0;
    real stage2 = 0.0;
    real gain;

    initial vout = 0.0;

    // input-referred cubic, then the two poles, then the gain at the code
    // x is the differential input voltage of a matched source, half of its
    // open-circuit voltage, and A3 is in 1/V^2. The pole states carry over
    // a mode change. An unknown code or mode gives no output.
    always @(posedge clk) begin
        if (gain_step === 1'b1) begin
            gain  = $pow(10.0, (GAIN_LG_DB + STEP_LG_DB * ($itor(trim) - CODE_FIT)) / 20.0);
            a3    = A3_LG;
            k1    = K1_LG;
            k2    = K2_LG;
        end else begin
            gain  = $pow(10.0, (GAIN_DB + STEP_DB * ($itor(trim) - CODE_FIT)) / 20.0);
            a3    = A3;
            k1    = K1;
            k2    = K2;
        end
        x      = vin / 2.0;
        cubic  = x + a3 * x * x * x;
        stage1 = k1 * stage1 + (1.0 - k1) * cubic;
        stage2 = k2 * stage2 + (1.0 - k2) * stage1;
        vout  <= $isunknown(trim) || $isunknown(gain_step) ? 0.0 : gain * stage2;
    end

endmodule
