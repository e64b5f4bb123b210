// Counter behind one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module counter_cosim (
    input  logic [13:0] pins_in,   // clk rst_n load dec preset[9:0], first bit first
    output logic [10:0] pins_out   // done code[9:0]
);

    logic [9:0] code;
    logic       done;

    counter counter (
        .clk   (pins_in[13]),
        .rst_n (pins_in[12]),
        .load  (pins_in[11]),
        .dec   (pins_in[10]),
        .preset(pins_in[9:0]),
        .code  (code),
        .done  (done)
    );

    assign pins_out = {done, code};

endmodule
