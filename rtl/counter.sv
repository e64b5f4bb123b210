// Ten-bit column counter that loads a preset and stops on the comparator decision.
`timescale 1ns / 1ps

module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [9:0] preset,
    input  logic       dec,
    output logic [9:0] code,
    output logic       done
);

    localparam logic [9:0] FULL_SCALE = 10'd1023;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            done <= 1'b0;
        end else if (load) begin
            // DEC is ignored on the load clock
            code <= preset;
            done <= 1'b0;
        end else if (!done) begin
            if (dec) begin
                done <= 1'b1;
            end else if (code != FULL_SCALE) begin
                code <= code + 10'd1;
            end
        end
    end

endmodule
