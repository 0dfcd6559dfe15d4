// -----------------------------------------------------------------------------
// olite_ctrl_cosim.sv   Controller adapter for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim lists each vector MSB first, so the concatenations below read in
// the same order as the bridge node lists of the decks. ivlng hangs on an
// output port wider than 32 bits, so the outputs are split in two ports.
module olite_ctrl_cosim (
    input  logic [13:0] pins_in,
    output logic [19:0] control_out,
    output logic [18:0] status_out
);

    logic        clk, rst_n, cal_req, trim_load, cmp, start, stop, up, dn;
    logic [4:0]  trim_in;
    logic        arm, cal, sink_en, top_rst, comp_en;
    logic        valid, frame, cal_busy, overload, edge_fault;
    logic [14:0] dac_en;
    logic [4:0]  bp, trim;
    logic [3:0]  code;

    assign {clk, rst_n, cal_req, trim_load, trim_in, cmp, start, stop, up, dn} = pins_in;

    olite_ctrl controller (
        .clk        (clk),
        .rst_n      (rst_n),
        .cal_req    (cal_req),
        .trim_load  (trim_load),
        .trim_in    (trim_in),
        .cmp        (cmp),
        .start      (start),
        .stop       (stop),
        .up         (up),
        .dn         (dn),
        .arm        (arm),
        .cal        (cal),
        .dac_en     (dac_en),
        .sink_en    (sink_en),
        .bp         (bp),
        .top_rst    (top_rst),
        .comp_en    (comp_en),
        .trim       (trim),
        .code       (code),
        .valid      (valid),
        .frame      (frame),
        .cal_busy   (cal_busy),
        .overload   (overload),
        .edge_fault (edge_fault)
    );

    // ivlng drops events that Verilog delays schedule, so the controller's
    // clock-to-output delay is given to the input bridges of the deck.
    assign control_out = {arm, cal, dac_en, sink_en, top_rst, comp_en};
    assign status_out  = {bp, trim, code, valid, frame, cal_busy, overload, edge_fault};

endmodule
