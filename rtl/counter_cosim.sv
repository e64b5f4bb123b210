// Counter behind one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module counter_cosim (
    input  logic [15:0] pins_in,   // clk rst_n load clear up dec preset[9:0], first bit first
    output logic [10:0] pins_out   // done code[9:0]
);

    logic [9:0] code;
    logic       done;

    counter counter (
        .clk   (pins_in[15]),
        .rst_n (pins_in[14]),
        .load  (pins_in[13]),
        .clear (pins_in[12]),
        .up    (pins_in[11]),
        .dec   (pins_in[10]),
        .preset(pins_in[9:0]),
        .code  (code),
        .done  (done)
    );

    assign pins_out = {done, code};

endmodule
