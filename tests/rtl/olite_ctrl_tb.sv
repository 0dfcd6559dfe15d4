// -----------------------------------------------------------------------------
// olite_ctrl_tb.sv   Controller testbench around a charge-domain loop
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module olite_ctrl_tb;

    // -------------------------------------------------------------------------
    // Loop in units of q
    // -------------------------------------------------------------------------
    // The top plate holds charge relative to the quantizer's centre. A code k
    // leaves the plate at k + 1 steps above REFP once k units are at REFP, so a
    // trial keeps its bit while charge + trial < 8.

    real    charge;
    real    offset_q;         // mean-code offset at trim code 16, in q
    real    trim_step_q;
    real    input_q;          // pump charge of this frame's interval
    logic   missing_stop;
    integer failures;

    logic        clk, rst_n, cal_req, trim_load;
    logic [4:0]  trim_in;
    logic        cmp, start, stop, up, dn;
    logic        arm, cal, sink_en, top_rst, comp_en;
    logic [14:0] dac_en;
    logic [4:0]  bp, trim;
    logic [3:0]  code;
    logic        valid, frame, cal_busy, overload, edge_fault;

    olite_ctrl dut (.*);

    initial clk = 1'b0;
    always #3.125 clk = ~clk;

    function automatic integer ones(input logic [14:0] value);
        ones = 0;
        for (int i = 0; i < 15; i++) ones += value[i];
    endfunction

    function automatic real trial_level(input logic [4:0] plates);
        trial_level = 8.0 * plates[4] + 4.0 * plates[3] + 2.0 * plates[2] + plates[1] + plates[0];
    endfunction

    // Comparator at mid-slot, decided on the bottom plates in place
    always @(negedge clk) begin
        if (comp_en)
            cmp <= (8.0 - charge - trial_level(bp)) < 0.0;
    end

    // DAC in slot 0, pump in slot 1, reset through TOP_RST. The retiming
    // takes the DAC slot from SINK_EN at e0, where FRAME rises.
    always @(posedge clk) begin
        #1;
        if (top_rst)
            charge = 0.0;
        if (sink_en && frame)
            charge = charge + ones(dac_en) - 7.5 - offset_q + (real'(trim) - 16.0) * -trim_step_q;
        if (arm && !missing_stop)
            charge = charge - input_q;
    end

    // Detector: edges in slot 1, and the detector is back at rest by e2.
    // STOP stays low in calibration, where its switch is open.
    always @(posedge clk) begin
        if (frame) begin
            #3;
            start = 1'b1;
            stop  = ~missing_stop & ~cal;
        end
    end
    always @(posedge clk) begin
        if (arm) begin
            #8;
            start = 1'b0;
            stop  = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s", $time, message);
        end
    endtask

    task automatic wait_frames(input integer count);
        repeat (count) @(posedge frame);
    endtask

    integer frame_cycles, cycles, valid_count, plates_up, trim_expected;
    real    code_sum;
    integer code_count;

    initial begin
        failures     = 0;
        charge       = 0.0;
        offset_q     = 0.0;
        trim_step_q  = 3.125 / 133.3;
        input_q      = 0.0;
        missing_stop = 1'b0;
        rst_n        = 1'b1;
        cal_req      = 1'b0;
        trim_load    = 1'b0;
        trim_in      = 5'd0;
        start        = 1'b0;
        stop         = 1'b0;
        up           = 1'b0;
        dn           = 1'b0;
        cmp          = 1'b0;

        // Reset: no unknown output
        #1 rst_n = 1'b0;
        #19;
        // A reduction XOR is unknown if any bit is
        check((^{arm, cal, dac_en, sink_en, bp, top_rst, comp_en, trim, code,
                 valid, frame, cal_busy, overload, edge_fault}) !== 1'bx,
              "an output is unknown in reset");

        // Calibration of a standing offset of -20 ps, which trim code 22 nulls
        offset_q      = -20.0 / 133.3;
        trim_expected = 16 + $rtoi(20.0 / 3.125 + 0.5);
        @(negedge clk) rst_n = 1'b1;
        cycles = 0;
        while (cal_busy !== 1'b1 && cycles < 20) begin
            @(posedge clk);
            cycles++;
        end
        check(cal_busy === 1'b1 && cal === 1'b1, "calibration does not start after reset");

        frame_cycles = 0;
        while (cal_busy === 1'b1 && frame_cycles < 200 * 8) begin
            @(posedge clk);
            frame_cycles++;
        end
        check(cal_busy === 1'b0, "calibration does not finish");
        check(frame_cycles / 8 == 122, $sformatf("calibration took %0d frames, expected 122", frame_cycles / 8));
        check(trim >= trim_expected - 1 && trim <= trim_expected + 1,
              $sformatf("trim %0d after calibration, expected %0d within one step", trim, trim_expected));

        // Conversion: the mean code follows the input
        input_q = 7.5 * 0.4;
        wait_frames(4);
        code_sum   = 0.0;
        code_count = 0;
        repeat (48) begin
            @(posedge valid);
            code_sum += code;
            code_count++;
        end
        check(code_count == 48, "VALID missing in conversion");
        check(code_sum / code_count > 7.5 + 3.0 - 0.3 && code_sum / code_count < 7.5 + 3.0 + 0.3,
              $sformatf("mean code %f at +0.4 ns, expected near 10.5", code_sum / code_count));

        // Missing STOP: edge fault, top plate reset, two frames invalid
        @(posedge frame);
        missing_stop = 1'b1;
        repeat (3) @(posedge clk);
        missing_stop = 1'b0;
        #1;
        check(edge_fault === 1'b1, "EDGE_FAULT not raised for a missing STOP");
        valid_count = 0;
        cycles      = 0;
        plates_up   = 0;
        repeat (18) begin
            @(posedge clk);
            #1;
            if (valid === 1'b1) valid_count++;
            if (top_rst === 1'b1) cycles++;
            if (top_rst === 1'b1 && bp !== 5'd0) plates_up++;
        end
        check(valid_count == 0, "the faulty frame or the next one was marked valid");
        check(plates_up == 0, "a bottom plate was raised while TOP_RST was closed");
        check(cycles == 1, $sformatf("TOP_RST closed for %0d periods after an edge fault, expected 1", cycles));

        // Trim held by TRIM_LOAD
        trim_load = 1'b1;
        trim_in   = 5'd9;
        @(posedge clk);
        @(posedge clk);
        check(trim === 5'd9 && cal_busy === 1'b0, "TRIM_LOAD does not hold TRIM_IN");

        $display("bench_failures = %0d", failures);
        $finish;
    end

    initial begin
        #200000;
        $display("FAIL: time-out");
        $display("bench_failures = %0d", failures + 1);
        $finish;
    end

endmodule
