// ============================================================================
// logic_tb.sv  self-checking bench of nyala_ctrl and the model
// ============================================================================
`timescale 1ns/1fs

module logic_tb;

    localparam real SCLK_NS = 100.0;
    localparam real PI      = 3.141592653589793;

    // A 1 mV tone is -60 dBm from 100 ohms, far below compression, so the
    // cubic term moves the gain by much less than the tolerance.
    localparam real TONE_V  = 1e-3;

    logic       sclk  = 0;
    logic       sdata = 0;
    logic       latch = 0;
    logic       rst_n;
    logic [3:0] trim;
    logic       gain_step;
    logic       clk   = 0;
    real        vin   = 0.0;
    real        vout;
    int         failures = 0;

    nyala_ctrl        ctrl (.*);
    nyala_front_model dut  (.clk, .vin, .trim, .gain_step, .vout);

    // ------------------------------------------------------------ serial --

    task automatic clock_bit(input logic data, input logic load);
        sdata = data;
        latch = load;
        #(SCLK_NS / 2) sclk = 1;
        #(SCLK_NS / 2) sclk = 0;
    endtask

    task automatic shift_frame(input logic [4:0] word);
        for (int i = 4; i >= 0; i--)
            clock_bit(word[i], 0);
    endtask

    task automatic write_frame(input logic [4:0] word);
        shift_frame(word);
        clock_bit(0, 1);
        latch = 0;
    endtask

    task automatic check_outputs(input logic [4:0] expected, input string step);
        if ({gain_step, trim} !== expected) begin
            failures++;
            $display("FAIL %s: gain_step, trim = %b, expected %b", step, {gain_step, trim}, expected);
        end
    endtask

    // ------------------------------------------------------------- model --

    function automatic real pole_loss_db(input real frequency, input logic low_gain);
        real pole1, pole2;

        pole1 = low_gain ? dut.POLE1_LG_HZ : dut.POLE1_HZ;
        pole2 = low_gain ? dut.POLE2_LG_HZ : dut.POLE2_HZ;
        return 10.0 * $log10((1.0 + (frequency / pole1) ** 2) * (1.0 + (frequency / pole2) ** 2));
    endfunction

    // The tone sits a twentieth of the lowest pole of either mode up, on a
    // whole number of samples a period, and is read over four periods after
    // two to settle.
    task automatic measure_gain(output real gain_db, output real frequency);
        real    poles[4], lower, in_cos, in_sin, out_cos, out_sin, phase;
        int     period, count;

        poles = '{dut.POLE1_HZ, dut.POLE2_HZ, dut.POLE1_LG_HZ, dut.POLE2_LG_HZ};
        lower = poles[0];
        foreach (poles[i])
            if (poles[i] < lower)
                lower = poles[i];
        period = $rtoi($ceil(20.0 / (lower * dut.SAMPLE_S)));
        if (period < 16)
            period = 16;
        frequency = 1.0 / (period * dut.SAMPLE_S);
        count = 6 * period;
        in_cos = 0;
        in_sin = 0;
        out_cos = 0;
        out_sin = 0;

        for (int n = 0; n < count; n++) begin
            phase = 2.0 * PI * n / period;
            vin = TONE_V * $sin(phase);
            #(dut.SAMPLE_S * 0.5e9) clk = 1;
            #(dut.SAMPLE_S * 0.5e9) clk = 0;
            if (n >= 2 * period) begin
                in_cos  += vin  * $cos(phase);
                in_sin  += vin  * $sin(phase);
                out_cos += vout * $cos(phase);
                out_sin += vout * $sin(phase);
            end
        end
        vin = 0.0;
        gain_db = 20.0 * $log10($sqrt(out_cos ** 2 + out_sin ** 2)
                                / ($sqrt(in_cos ** 2 + in_sin ** 2) / 2.0));
    endtask

    // Half a code step apart codes would pass for each other, so a quarter
    // of the mode's step is allowed. The mode expected is given, not read
    // from the register, so that a lost gain_step bit fails here too.
    task automatic check_gain(input int code, input logic low_gain, input string step);
        real gain_db, frequency, expected, step_db, tolerance;

        measure_gain(gain_db, frequency);
        step_db = low_gain ? dut.STEP_LG_DB : dut.STEP_DB;
        expected = (low_gain ? dut.GAIN_LG_DB : dut.GAIN_DB) + step_db * (code - dut.CODE_FIT)
                   - pole_loss_db(frequency, low_gain);
        tolerance = (step_db < 0 ? -step_db : step_db) / 4.0;
        $display("%-24s code %2d  %-4s gain  %8.4f dB at %6.1f MHz, expected %8.4f dB",
                 step, code, low_gain ? "low" : "high", gain_db, frequency / 1e6, expected);
        if (tolerance == 0.0 || gain_db != gain_db
            || gain_db - expected > tolerance || expected - gain_db > tolerance) begin
            failures++;
            $display("FAIL %s: model gain %.4f dB at code %0d, expected %.4f +- %.4f dB",
                     step, gain_db, code, expected, tolerance);
        end
    endtask

    // -------------------------------------------------------------- test --

    initial begin
        logic [4:0] word;

        // reset from power-up, unknown until the host drives it
        #(SCLK_NS / 2) rst_n = 0;
        #(SCLK_NS) rst_n = 1;
        #(SCLK_NS);
        check_outputs(5'b0_1000, "after reset");
        check_gain(8, 0, "after reset");

        for (int code = 0; code < 16; code++) begin
            word = {logic'(code[0] ^ code[2]), 4'(code)};
            write_frame(word);
            check_outputs(word, $sformatf("write of code %0d", code));

            // a frame shifted without latch must not reach the outputs
            shift_frame(~word);
            check_outputs(word, $sformatf("shift after code %0d", code));
            check_gain(code, word[4], $sformatf("write of code %0d", code));
        end

        // asynchronous reset with the serial clock stopped, from low gain
        write_frame(5'b1_0011);
        check_outputs(5'b1_0011, "write before reset");
        check_gain(3, 1, "write before reset");
        #(SCLK_NS / 4) rst_n = 0;
        #1;
        check_outputs(5'b0_1000, "reset with clock stopped");
        check_gain(8, 0, "reset with clock stopped");
        #(SCLK_NS) rst_n = 1;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
