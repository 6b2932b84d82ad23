// ============================================================================
// logic_reset_tb.sv  unknown outputs of nyala_ctrl after reset
// ============================================================================
`timescale 1ns/1ps

module logic_reset_tb;

    localparam real SCLK_NS = 100.0;

    logic       sclk;
    logic       sdata;
    logic       latch;
    logic       rst_n;
    logic [3:0] trim;
    logic       gain_step;
    int         unknown = 0;

    nyala_ctrl ctrl (.*);

    task automatic count_unknown(input string step);
        foreach (trim[i])
            if ($isunknown(trim[i])) begin
                unknown++;
                $display("FAIL %s: trim[%0d] is %b", step, i, trim[i]);
            end
        if ($isunknown(gain_step)) begin
            unknown++;
            $display("FAIL %s: gain_step is %b", step, gain_step);
        end
    endtask

    initial begin
        // reset asserted while the host's pins still float
        #(SCLK_NS) rst_n = 0;
        #(SCLK_NS) count_unknown("reset, inputs unknown");

        // idle host, reset released
        sclk = 0;
        sdata = 0;
        latch = 0;
        #(SCLK_NS) rst_n = 1;
        #(SCLK_NS) count_unknown("reset released");

        // unknown data shifted without latch must not reach the outputs
        repeat (5) begin
            sdata = 1'bx;
            #(SCLK_NS / 2) sclk = 1;
            #(SCLK_NS / 2) sclk = 0;
        end
        count_unknown("unknown data shifted");

        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
