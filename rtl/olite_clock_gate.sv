// -----------------------------------------------------------------------------
// olite_clock_gate.sv   Latch-based clock gate
// -----------------------------------------------------------------------------

// Synthesis puts the kit's integrated clock gate in its place
// (synth/olite_clock_gate.v), so this model is for simulation.
module olite_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // Transparent while CLK is low, so the enable cannot cut a high phase
    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
