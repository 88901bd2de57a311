// syncpump_ctrl with one input and one output vector, for d_cosim
`timescale 1ns/1ps

// d_cosim maps the first node of a bracketed list to the top bit of its vector.
module ctrl_cosim (
    input  logic [10:0] pins_in,
    output logic [8:0]  pins_out
);

    syncpump_ctrl ctrl (
        .clk       (pins_in[10]),
        .rst_n     (pins_in[9]),
        .en        (pins_in[8]),
        .trim_load (pins_in[7]),
        .trim_in   (pins_in[6:2]),
        .test_mode (pins_in[1:0]),
        .active    (pins_out[8]),
        .hold      (pins_out[7]),
        .trim      (pins_out[6:2]),
        .test_up   (pins_out[1]),
        .test_dn   (pins_out[0])
    );

endmodule
