// ============================================================================
// model_tb.sv  tone records of the nyala-front model
// ============================================================================
//
// benches/model_run.tcl and tools/twotone.tcl give every model parameter, the
// trim code and the mode with -P, a tone file (frequency in Hz, open-circuit
// amplitude in V and phase in rad on each line) and the record's length, and
// read one output sample a line.

`timescale 1ps / 1fs

module model_tb;

    parameter real    GAIN_DB     = 0.0;
    parameter real    POLE1_HZ    = 0.0;
    parameter real    POLE2_HZ    = 0.0;
    parameter real    A3          = 0.0;
    parameter real    STEP_DB     = 0.0;
    parameter real    GAIN_LG_DB  = 0.0;
    parameter real    POLE1_LG_HZ = 0.0;
    parameter real    POLE2_LG_HZ = 0.0;
    parameter real    A3_LG       = 0.0;
    parameter real    STEP_LG_DB  = 0.0;
    parameter integer CODE_FIT    = 8;
    parameter real    SAMPLE_S    = 0.0;
    parameter integer TRIM        = 8;
    parameter integer GAIN_STEP   = 0;

    localparam integer MAX_TONES = 64;
    localparam real    PI        = 3.141592653589793;

    logic       clk = 1'b0;
    logic [3:0] trim = TRIM[3:0];
    logic       gain_step = GAIN_STEP[0];
    real        vin = 0.0;
    real        vout;

    real    frequency [MAX_TONES];
    real    amplitude [MAX_TONES];
    real    phase     [MAX_TONES];
    integer tones = 0;

    nyala_front_model #(
        .GAIN_DB     (GAIN_DB),
        .POLE1_HZ    (POLE1_HZ),
        .POLE2_HZ    (POLE2_HZ),
        .A3          (A3),
        .STEP_DB     (STEP_DB),
        .GAIN_LG_DB  (GAIN_LG_DB),
        .POLE1_LG_HZ (POLE1_LG_HZ),
        .POLE2_LG_HZ (POLE2_LG_HZ),
        .A3_LG       (A3_LG),
        .STEP_LG_DB  (STEP_LG_DB),
        .CODE_FIT    (CODE_FIT),
        .SAMPLE_S    (SAMPLE_S)
    ) dut (
        .clk       (clk),
        .vin       (vin),
        .trim      (trim),
        .gain_step (gain_step),
        .vout      (vout)
    );

    // source, one sample a clock
    function automatic real source(input integer n);
        real sum = 0.0;
        for (int k = 0; k < tones; k++)
            sum += amplitude[k] * $cos(2.0 * PI * frequency[k] * n * SAMPLE_S + phase[k]);
        return sum;
    endfunction

    initial begin
        string  tone_path;
        string  out_path;
        integer settle;
        integer samples;
        integer tone_file;
        integer out_file;
        integer count;
        real    f, a, p;

        if (!$value$plusargs("tones=%s", tone_path) || !$value$plusargs("out=%s", out_path)
                || !$value$plusargs("settle=%d", settle)
                || !$value$plusargs("samples=%d", samples)) begin
            $display("Error: model_tb needs +tones, +out, +settle and +samples");
            $fatal(1);
        end
        if (SAMPLE_S <= 0.0 || POLE1_HZ <= 0.0 || POLE2_HZ <= 0.0
                || POLE1_LG_HZ <= 0.0 || POLE2_LG_HZ <= 0.0) begin
            $display("Error: model_tb was given no SAMPLE_S or no pole of a mode");
            $fatal(1);
        end
        if (GAIN_STEP != 0 && GAIN_STEP != 1) begin
            $display("Error: GAIN_STEP %0d is neither 0 nor 1", GAIN_STEP);
            $fatal(1);
        end

        // tones
        tone_file = $fopen(tone_path, "r");
        if (tone_file == 0) begin
            $display("Error: no tone file %s", tone_path);
            $fatal(1);
        end
        while (!$feof(tone_file)) begin
            count = $fscanf(tone_file, "%f %f %f\n", f, a, p);
            if (count == 3 && tones < MAX_TONES) begin
                frequency[tones] = f;
                amplitude[tones] = a;
                phase[tones]     = p;
                tones++;
            end else if (count != -1) begin
                $display("Error: %s holds a line that is not three numbers", tone_path);
                $fatal(1);
            end
        end
        $fclose(tone_file);
        if (tones == 0) begin
            $display("Error: %s holds no tone", tone_path);
            $fatal(1);
        end

        // record
        // vin changes half a clock before each rising edge, where the model
        // samples it, and vout is written half a clock after.
        out_file = $fopen(out_path, "w");
        for (int n = 0; n < settle + samples; n++) begin
            vin = source(n);
            #(SAMPLE_S * 0.5e12) clk = 1'b1;
            #(SAMPLE_S * 0.5e12) clk = 1'b0;
            if (n >= settle)
                $fdisplay(out_file, "%.12e", vout);
        end
        $fclose(out_file);
        $finish;
    end

endmodule
