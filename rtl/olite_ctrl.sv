// -----------------------------------------------------------------------------
// olite_ctrl.sv   Olite frame sequencer, SAR and trim search
// -----------------------------------------------------------------------------

module olite_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_req,
    input  logic        trim_load,
    input  logic [4:0]  trim_in,
    input  logic        cmp,
    input  logic        start,
    input  logic        stop,
    input  logic        up,
    input  logic        dn,

    output logic        arm,
    output logic        cal,
    output logic [14:0] dac_en,
    output logic        sink_en,
    output logic [4:0]  bp,
    output logic        top_rst,
    output logic        comp_en,
    output logic [4:0]  trim,
    output logic [3:0]  code,
    output logic        valid,
    output logic        frame,
    output logic        cal_busy,
    output logic        overload,
    output logic        edge_fault
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam int          STEP_FRAMES  = 24;
    localparam int          RANGE_FRAMES = 4;
    localparam logic [4:0]  TRIM_CENTRE  = 5'd16;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    logic [3:0]        phase;            // Johnson count of the slot
    logic              reset_frame;      // top plate held at VCM for a whole frame
    logic              restart_pending;  // reset frame begins at the next e0
    logic [1:0]        settle_count;     // frames after a top-plate reset, not counted
    logic              searching;
    logic              range_trip;       // fourth out-of-range frame in a row
    logic              frame_bad;        // this frame's code is not valid
    logic              next_bad;
    logic              check_high;       // slot 7 range check for code 0
    logic              check_low;        // slot 7 range check for code 15
    logic [2:0]        range_count;
    logic [2:0]        bit_index;
    logic [4:0]        step_count;
    logic signed [9:0] code_sum;         // sum of 2*code - 15

    logic [7:0]        at;               // at[k]: this is slot k
    logic [7:0]        to;               // to[k]: the next slot is k
    logic [3:0]        decided;
    logic              edges_ok;
    logic              out_of_range;
    logic signed [9:0] sum_next;

    // Slot k of the Johnson count, one pair of bits each
    assign at = {~phase[2] &  phase[3], ~phase[1] &  phase[2], ~phase[0] &  phase[1],  phase[3] &  phase[0],
                  phase[2] & ~phase[3],  phase[1] & ~phase[2],  phase[0] & ~phase[1], ~phase[3] & ~phase[0]};
    assign to = {at[6:0], at[7]};

    // A decode of two Johnson bits, of which one changes at a time, can't glitch
    assign frame = at[0];

    // SAR decision: a trial is kept while TOP stays below REFP
    always_comb begin
        decided = bp[4:1];
        unique case (1'b1)
            at[2]: decided[3] = ~cmp;
            at[3]: decided[2] = ~cmp;
            at[4]: decided[1] = ~cmp;
            at[5]: decided[0] = ~cmp;
            default: ;
        endcase
    end

    // STOP's own switch is open in calibration, so only START is checked then
    assign edges_ok     = start & (stop | cal) & ~up & ~dn;
    assign out_of_range = (check_high & cmp) | (check_low & ~cmp);
    // The adder sees the code in slot 5 alone, so the trials don't ripple through it
    assign sum_next     = code_sum + $signed({5'd0, decided & {4{at[5]}}, 1'b0}) - 10'sd15;

    function automatic logic [14:0] thermometer(input logic [3:0] value);
        thermometer = 15'((32'd1 << value) - 32'd1);
    endfunction

    // -------------------------------------------------------------------------
    // Clock gates
    // -------------------------------------------------------------------------
    // Most registers change in one or two slots of a frame, so each group is
    // clocked only in the slots where it can change. An enable must cover
    // every condition under which any register of its group is written.

    logic restarting;
    logic trim_loading;
    logic counted, step_done;
    logic result_enable, status_enable, step_enable, trim_enable;
    logic result_clk, status_clk, step_clk, trim_clk;

    assign restarting   = restart_pending | cal_req;
    assign trim_loading = trim_load & ((trim != trim_in) | searching | cal | cal_busy);

    assign result_enable = to[6] || to[7];
    assign status_enable = to[0] || cal_req
                        || (to[2] && !reset_frame && (!edges_ok || edge_fault))
                        || (to[7] && !reset_frame && (edge_fault || range_trip || code == 4'd0 || code == 4'd15));
    assign counted     = !reset_frame && searching && !trim_load && !frame_bad && settle_count == 2'd0;
    assign step_done   = step_count == 5'(STEP_FRAMES - 1);
    assign step_enable = (to[0] && restarting)
                      || (to[2] && searching && !reset_frame && !edges_ok)
                      || (to[6] && counted);
    assign trim_enable = (to[0] && restarting) || trim_loading || (to[6] && counted && step_done);

    olite_clock_gate result_gate (
        .clk       (clk),
        .enable    (result_enable),
        .gated_clk (result_clk)
    );

    olite_clock_gate status_gate (
        .clk       (clk),
        .enable    (status_enable),
        .gated_clk (status_clk)
    );

    olite_clock_gate step_gate (
        .clk       (clk),
        .enable    (step_enable),
        .gated_clk (step_clk)
    );

    olite_clock_gate trim_gate (
        .clk       (clk),
        .enable    (trim_enable),
        .gated_clk (trim_clk)
    );

    // -------------------------------------------------------------------------
    // Slot counter, SAR trials and detector controls
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= 4'b1000;
            bp      <= 5'd0;
            comp_en <= 1'b0;
            arm     <= 1'b0;
        end else begin
            phase <= {phase[2:0], ~phase[3]};

            unique case (1'b1)
                to[0]: begin
                    bp      <= 5'd0;
                    comp_en <= 1'b0;
                end

                to[1]: begin
                    arm <= ~reset_frame;
                end

                // MSB trial
                to[2]: begin
                    arm <= 1'b0;
                    if (!reset_frame) begin
                        bp      <= 5'b10000;
                        comp_en <= 1'b1;
                    end
                end

                to[3], to[4], to[5]: begin
                    if (!reset_frame)
                        bp <= {decided | {1'b0, to[3], to[4], to[5]}, 1'b0};
                end

                to[6]: begin
                    bp      <= 5'd0;
                    comp_en <= 1'b0;
                end

                // Range check
                to[7]: begin
                    if (!reset_frame && !edge_fault && !range_trip) begin
                        if (code == 4'd0) begin
                            comp_en <= 1'b1;
                        end else if (code == 4'd15) begin
                            bp      <= 5'b11111;
                            comp_en <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // DAC selects, open from slot 7 to slot 1
    // -------------------------------------------------------------------------
    // CODE changes in slot 6 alone, while SINK_EN is low, so the selects
    // follow SINK_EN without a glitch and need no register of their own.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sink_en <= 1'b0;
        else if (to[1])
            sink_en <= 1'b0;
        else if (to[7] && !reset_frame && !edge_fault && !range_trip)
            sink_en <= 1'b1;
    end

    assign dac_en = thermometer(code) & {15{sink_en}};

    // -------------------------------------------------------------------------
    // Code out in slot 6
    // -------------------------------------------------------------------------

    always_ff @(posedge result_clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 4'd0;
            valid <= 1'b0;
        end else if (to[6]) begin
            if (!reset_frame) begin
                code  <= decided;
                valid <= ~frame_bad & ~searching;
            end
        end else begin
            valid <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Frame status: top-plate reset, edge and range checks
    // -------------------------------------------------------------------------

    always_ff @(posedge status_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_frame     <= 1'b0;
            restart_pending <= 1'b1;
            settle_count    <= 2'd0;
            range_trip      <= 1'b0;
            frame_bad       <= 1'b1;
            next_bad        <= 1'b1;
            check_high      <= 1'b0;
            check_low       <= 1'b0;
            range_count     <= 3'd0;
            top_rst         <= 1'b0;
            overload        <= 1'b0;
            edge_fault      <= 1'b0;
        end else begin
            if (cal_req)
                restart_pending <= 1'b1;

            unique case (1'b1)

                // Range decision of the previous frame, top-plate reset
                to[0]: begin
                    check_high <= 1'b0;
                    check_low  <= 1'b0;
                    frame_bad  <= next_bad;
                    next_bad   <= 1'b0;

                    overload <= out_of_range;
                    if (out_of_range && range_count == 3'(RANGE_FRAMES - 1)) begin
                        range_trip  <= 1'b1;
                        range_count <= 3'd0;
                    end else begin
                        range_count <= out_of_range ? range_count + 3'd1 : 3'd0;
                    end

                    if (restarting) begin
                        restart_pending <= 1'b0;
                        reset_frame     <= 1'b1;
                        top_rst         <= 1'b1;
                        frame_bad       <= 1'b1;
                        next_bad        <= 1'b1;
                        range_count     <= 3'd0;
                        range_trip      <= 1'b0;
                        overload        <= 1'b0;
                        edge_fault      <= 1'b0;
                    end else begin
                        top_rst     <= 1'b0;
                        reset_frame <= 1'b0;
                        if (top_rst)
                            settle_count <= 2'd2;
                        else if (settle_count != 2'd0)
                            settle_count <= settle_count - 2'd1;
                    end
                end

                // Edge check
                to[2]: begin
                    if (!reset_frame) begin
                        edge_fault <= ~edges_ok;
                        if (!edges_ok) begin
                            frame_bad <= 1'b1;
                            next_bad  <= 1'b1;
                        end
                    end
                end

                // A reset top plate takes no DAC charge and no range check.
                // Plates raised for the check would drop the clamped plate by
                // 16 steps when they fall.
                to[7]: begin
                    if (!reset_frame) begin
                        if (edge_fault || range_trip) begin
                            top_rst    <= 1'b1;
                            next_bad   <= 1'b1;
                            range_trip <= 1'b0;
                        end else if (code == 4'd0) begin
                            check_high <= 1'b1;
                        end else if (code == 4'd15) begin
                            check_low <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Trim search
    // -------------------------------------------------------------------------

    // Step count and code sum, written in every counted frame
    always_ff @(posedge step_clk or negedge rst_n) begin
        if (!rst_n) begin
            step_count <= 5'd0;
            code_sum   <= 10'sd0;
        end else begin
            unique case (1'b1)
                to[0]: begin
                    if (restarting && !trim_load) begin
                        step_count <= 5'd0;
                        code_sum   <= 10'sd0;
                    end
                end

                // An edge fault restarts the step
                to[2]: begin
                    if (!reset_frame && !edges_ok && searching) begin
                        step_count <= 5'd0;
                        code_sum   <= 10'sd0;
                    end
                end

                to[6]: begin
                    if (counted) begin
                        if (step_done) begin
                            step_count <= 5'd0;
                            code_sum   <= 10'sd0;
                        end else begin
                            step_count <= step_count + 5'd1;
                            code_sum   <= sum_next;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // Trim bits and search state, written once a step
    always_ff @(posedge trim_clk or negedge rst_n) begin
        if (!rst_n) begin
            searching <= 1'b0;
            cal       <= 1'b0;
            cal_busy  <= 1'b0;
            trim      <= TRIM_CENTRE;
            bit_index <= 3'd4;
        end else begin
            // Test trim
            if (trim_load) begin
                trim      <= trim_in;
                searching <= 1'b0;
                cal       <= 1'b0;
                cal_busy  <= 1'b0;
            end

            unique case (1'b1)
                to[0]: begin
                    if (restarting && !trim_load) begin
                        searching <= 1'b1;
                        cal       <= 1'b1;
                        cal_busy  <= 1'b1;
                        trim      <= TRIM_CENTRE;
                        bit_index <= 3'd4;
                    end
                end

                // One bit per STEP_FRAMES frames; a zero sum keeps the trial bit
                to[6]: begin
                    if (counted && step_done) begin
                        if (sum_next > 0)
                            trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            searching <= 1'b0;
                            cal       <= 1'b0;
                            cal_busy  <= 1'b0;
                        end else begin
                            bit_index              <= bit_index - 3'd1;
                            trim[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
