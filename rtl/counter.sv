// Ten-bit column counter that counts up or down from a preset and stops on the comparator decision.
`timescale 1ns / 1ps

module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       clear,
    input  logic       up,
    input  logic [9:0] preset,
    input  logic       dec,
    output logic [9:0] code,
    output logic       done
);

    localparam logic signed [10:0] HIGHEST = 11'sd1023;
    localparam logic signed [10:0] LOWEST = -11'sd1024;

    logic signed [10:0] count;   // sign bit on top of the code

    // UP, DOWN AND FREEZE
    // UP is sampled on every clock like the other inputs. A clock that sees a new direction freezes on
    // DEC exactly as any other clock does, and otherwise counts in the new direction.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            done <= 1'b0;
        end else if (load) begin
            count <= {1'b0, preset};
            done <= 1'b0;
        end else if (clear) begin
            done <= 1'b0;
        end else if (!done) begin
            if (dec) begin
                done <= 1'b1;
            end else if (up) begin
                if (count != HIGHEST) count <= count + 11'sd1;
            end else begin
                if (count != LOWEST) count <= count - 11'sd1;
            end
        end
    end

    // CODE
    assign code = count[10] ? 10'd0 : count[9:0];

endmodule
