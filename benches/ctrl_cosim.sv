// syncpump_ctrl with one input and one output vector, for d_cosim
`timescale 1ns/1ps

// d_cosim maps the first node of a bracketed list to the top bit of its vector.
// d_cosim holds every output at 0 in the operating point, before Icarus runs. Outputs that
// reset to 1 (hold, trim[4]) therefore leave inverted, and the bench inverts them back with
// kit inverters, so the operating point already holds the logic's reset state.
module ctrl_cosim (
    input  logic [11:0] pins_in,
    output logic [9:0]  pins_out
);

    logic       active;
    logic       hold;
    logic [4:0] trim;
    logic       test_up;
    logic       test_dn;
    logic       edge_rising;

    syncpump_ctrl ctrl (
        .clk         (pins_in[11]),
        .rst_n       (pins_in[10]),
        .en          (pins_in[9]),
        .trim_load   (pins_in[8]),
        .trim_in     (pins_in[7:3]),
        .test_mode   (pins_in[2:1]),
        .edge_mode   (pins_in[0]),
        .active      (active),
        .hold        (hold),
        .trim        (trim),
        .test_up     (test_up),
        .test_dn     (test_dn),
        .edge_rising (edge_rising)
    );

    assign pins_out = {active, ~hold, ~trim[4], trim[3:0], test_up, test_dn, edge_rising};

endmodule
