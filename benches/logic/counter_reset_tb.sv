`timescale 1ns / 1ps

// One counter from power-up through reset, counting unknown output bits while reset is held and after release
module reset_case #(
    parameter integer NUMBER = 0,
    parameter logic CLOCK_IDLE = 1'bx,         // clock level until it starts
    parameter real CLOCK_START_NS = 0.0,       // first toggle 5 ns later
    parameter logic RESET_IDLE = 1'bx,         // rst_n before it is asserted
    parameter logic LOAD_IDLE = 1'bx,
    parameter logic CLEAR_IDLE = 1'bx,
    parameter logic UP_IDLE = 1'bx,
    parameter logic DEC_IDLE = 1'bx,
    parameter logic [9:0] PRESET_IDLE = 'x,
    parameter real ASSERT_NS = 20.0,
    parameter real DEFINED_NS = 40.0,          // inputs take their later values
    parameter real RELEASE_NS = 62.0,
    parameter logic LOAD_AFTER = 1'b0,         // on the first edge after release, then low
    parameter logic CLEAR_AFTER = 1'b0,        // on the first edge after release, then low
    parameter logic UP_AFTER = 1'b1,
    parameter logic DEC_AFTER = 1'b0,
    parameter logic [9:0] PRESET_AFTER = 10'd517
) (
    output integer unknowns,
    output integer held_samples,
    output integer released_samples,
    output logic finished
);

    localparam integer RELEASED_CLOCKS = 8;

    logic clk = CLOCK_IDLE;
    logic rst_n = RESET_IDLE;
    logic load = LOAD_IDLE;
    logic clear = CLEAR_IDLE;
    logic up = UP_IDLE;
    logic dec = DEC_IDLE;
    logic [9:0] preset = PRESET_IDLE;
    logic [9:0] code;
    logic done;

    counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .clear (clear),
        .up    (up),
        .preset(preset),
        .dec   (dec),
        .code  (code),
        .done  (done)
    );

    // CLOCK
    initial begin
        #(CLOCK_START_NS);
        forever #5 clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // INPUTS
    initial #(ASSERT_NS) rst_n = 1'b0;
    initial #(RELEASE_NS) rst_n = 1'b1;

    initial begin
        #(DEFINED_NS);
        load = LOAD_AFTER;
        clear = CLEAR_AFTER;
        up = UP_AFTER;
        dec = DEC_AFTER;
        preset = PRESET_AFTER;
    end

    initial begin
        #(RELEASE_NS);
        @(posedge clk);
        #1 load = 1'b0;
        clear = 1'b0;
    end

    // SAMPLES
    task automatic sample(input string moment);
        integer count;
        count = $countbits({code, done}, 1'bx, 1'bz);
        if (count != 0) begin
            unknowns += count;
            $display("unknown output at %0.3f ns in case %0d (%s): code %b done %b", $realtime, NUMBER, moment, code, done);
        end
    endtask

    initial begin
        unknowns = 0;
        held_samples = 0;
        released_samples = 0;
        finished = 1'b0;

        #(ASSERT_NS + 0.1);
        while ($realtime < RELEASE_NS - 0.5) begin
            sample("reset held");
            held_samples += 1;
            #1.0;
        end

        #(RELEASE_NS + 0.5 - $realtime);
        sample("released");
        released_samples += 1;
        repeat (RELEASED_CLOCKS) begin
            @(posedge clk);
            #2;
            sample("clock after release");
            released_samples += 1;
        end
        finished = 1'b1;
    end

endmodule

module counter_reset_tb;

    localparam integer CASES = 14;
    localparam integer HELD_LEAST = 10;
    localparam integer RELEASED_EXPECTED = 9;
    localparam integer OUTPUT_BITS = 11;
    localparam real END_NS = 1000.0;

    integer unknowns [CASES];
    integer held_samples [CASES];
    integer released_samples [CASES];
    logic [CASES-1:0] finished;

    // POWER-UP STATES
    // everything unknown, clock stopped until after release
    reset_case #(.NUMBER(0), .CLOCK_IDLE(1'bx), .CLOCK_START_NS(100.0), .RESET_IDLE(1'bx),
                 .ASSERT_NS(20.0), .DEFINED_NS(40.0), .RELEASE_NS(62.0)) case0 (
        .unknowns(unknowns[0]), .held_samples(held_samples[0]), .released_samples(released_samples[0]),
        .finished(finished[0]));

    // clock running on unknown inputs before reset
    reset_case #(.NUMBER(1), .CLOCK_IDLE(1'bx), .CLOCK_START_NS(0.0), .RESET_IDLE(1'bx),
                 .ASSERT_NS(23.4), .DEFINED_NS(50.0), .RELEASE_NS(82.0)) case1 (
        .unknowns(unknowns[1]), .held_samples(held_samples[1]), .released_samples(released_samples[1]),
        .finished(finished[1]));

    // rst_n high from power-up, unknown inputs clocked in, LOAD high after release
    reset_case #(.NUMBER(2), .CLOCK_IDLE(1'b0), .CLOCK_START_NS(0.0), .RESET_IDLE(1'b1),
                 .ASSERT_NS(33.3), .DEFINED_NS(55.0), .RELEASE_NS(92.0), .LOAD_AFTER(1'b1)) case2 (
        .unknowns(unknowns[2]), .held_samples(held_samples[2]), .released_samples(released_samples[2]),
        .finished(finished[2]));

    // rst_n floating, LOAD and DEC high, DEC still high after release
    reset_case #(.NUMBER(3), .CLOCK_IDLE(1'b0), .CLOCK_START_NS(0.0), .RESET_IDLE(1'bz),
                 .LOAD_IDLE(1'b1), .DEC_IDLE(1'b1), .PRESET_IDLE(10'h3ff),
                 .ASSERT_NS(17.7), .DEFINED_NS(17.7), .RELEASE_NS(70.0), .DEC_AFTER(1'b1)) case3 (
        .unknowns(unknowns[3]), .held_samples(held_samples[3]), .released_samples(released_samples[3]),
        .finished(finished[3]));

    // clock stopped low, inputs low
    reset_case #(.NUMBER(4), .CLOCK_IDLE(1'b0), .CLOCK_START_NS(60.0), .RESET_IDLE(1'bx),
                 .LOAD_IDLE(1'b0), .DEC_IDLE(1'b0), .PRESET_IDLE(10'd0),
                 .ASSERT_NS(12.0), .DEFINED_NS(30.0), .RELEASE_NS(40.0)) case4 (
        .unknowns(unknowns[4]), .held_samples(held_samples[4]), .released_samples(released_samples[4]),
        .finished(finished[4]));

    // clock stopped high, LOAD and DEC both high after release
    reset_case #(.NUMBER(5), .CLOCK_IDLE(1'b1), .CLOCK_START_NS(52.0), .RESET_IDLE(1'b1),
                 .ASSERT_NS(8.0), .DEFINED_NS(30.0), .RELEASE_NS(50.0),
                 .LOAD_AFTER(1'b1), .DEC_AFTER(1'b1)) case5 (
        .unknowns(unknowns[5]), .held_samples(held_samples[5]), .released_samples(released_samples[5]),
        .finished(finished[5]));

    // floating inputs, clock starting while reset is held
    reset_case #(.NUMBER(6), .CLOCK_IDLE(1'bx), .CLOCK_START_NS(45.0), .RESET_IDLE(1'bx),
                 .LOAD_IDLE(1'bz), .DEC_IDLE(1'bz), .PRESET_IDLE('z),
                 .ASSERT_NS(10.0), .DEFINED_NS(30.0), .RELEASE_NS(103.0)) case6 (
        .unknowns(unknowns[6]), .held_samples(held_samples[6]), .released_samples(released_samples[6]),
        .finished(finished[6]));

    // inputs unknown through the whole reset until just before release
    reset_case #(.NUMBER(7), .CLOCK_IDLE(1'bx), .CLOCK_START_NS(0.0), .RESET_IDLE(1'bx),
                 .ASSERT_NS(9.0), .DEFINED_NS(77.0), .RELEASE_NS(80.0)) case7 (
        .unknowns(unknowns[7]), .held_samples(held_samples[7]), .released_samples(released_samples[7]),
        .finished(finished[7]));

    // reset asserted right after power-up, DEC high after release
    reset_case #(.NUMBER(8), .CLOCK_IDLE(1'b0), .CLOCK_START_NS(0.0), .RESET_IDLE(1'bx),
                 .ASSERT_NS(0.5), .DEFINED_NS(20.0), .RELEASE_NS(42.0), .DEC_AFTER(1'b1)) case8 (
        .unknowns(unknowns[8]), .held_samples(held_samples[8]), .released_samples(released_samples[8]),
        .finished(finished[8]));

    // a loaded preset cleared by reset
    reset_case #(.NUMBER(9), .CLOCK_IDLE(1'b0), .CLOCK_START_NS(0.0), .RESET_IDLE(1'b1),
                 .LOAD_IDLE(1'b1), .DEC_IDLE(1'b0), .PRESET_IDLE(10'b1010101010),
                 .ASSERT_NS(44.4), .DEFINED_NS(30.0), .RELEASE_NS(72.0)) case9 (
        .unknowns(unknowns[9]), .held_samples(held_samples[9]), .released_samples(released_samples[9]),
        .finished(finished[9]));

    // floating preset and unknown LOAD, LOAD high after release
    reset_case #(.NUMBER(10), .CLOCK_IDLE(1'b0), .CLOCK_START_NS(0.0), .RESET_IDLE(1'bx),
                 .LOAD_IDLE(1'bx), .DEC_IDLE(1'b0), .PRESET_IDLE('z),
                 .ASSERT_NS(15.0), .DEFINED_NS(36.0), .RELEASE_NS(58.0), .LOAD_AFTER(1'b1)) case10 (
        .unknowns(unknowns[10]), .held_samples(held_samples[10]), .released_samples(released_samples[10]),
        .finished(finished[10]));

    // CLEAR and UP unknown through reset, CLEAR high and counting down after release
    reset_case #(.NUMBER(11), .CLOCK_IDLE(1'b0), .CLOCK_START_NS(0.0), .RESET_IDLE(1'bx),
                 .CLEAR_IDLE(1'bx), .UP_IDLE(1'bz), .LOAD_IDLE(1'b0), .DEC_IDLE(1'b0),
                 .ASSERT_NS(14.0), .DEFINED_NS(48.0), .RELEASE_NS(66.0), .CLEAR_AFTER(1'b1),
                 .UP_AFTER(1'b0)) case11 (
        .unknowns(unknowns[11]), .held_samples(held_samples[11]), .released_samples(released_samples[11]),
        .finished(finished[11]));

    // a preset loaded before reset, LOAD and CLEAR both high after release, then counting down below 0
    reset_case #(.NUMBER(12), .CLOCK_IDLE(1'b0), .CLOCK_START_NS(0.0), .RESET_IDLE(1'b1),
                 .LOAD_IDLE(1'b1), .CLEAR_IDLE(1'b0), .UP_IDLE(1'b0), .DEC_IDLE(1'b0), .PRESET_IDLE(10'd3),
                 .ASSERT_NS(47.0), .DEFINED_NS(30.0), .RELEASE_NS(77.0), .LOAD_AFTER(1'b1),
                 .CLEAR_AFTER(1'b1), .UP_AFTER(1'b0), .PRESET_AFTER(10'd5)) case12 (
        .unknowns(unknowns[12]), .held_samples(held_samples[12]), .released_samples(released_samples[12]),
        .finished(finished[12]));

    // CLEAR high and UP unknown from power-up, DEC high with CLEAR after release
    reset_case #(.NUMBER(13), .CLOCK_IDLE(1'bx), .CLOCK_START_NS(5.0), .RESET_IDLE(1'bz),
                 .CLEAR_IDLE(1'b1), .UP_IDLE(1'bx), .DEC_IDLE(1'bx),
                 .ASSERT_NS(26.0), .DEFINED_NS(60.0), .RELEASE_NS(88.0), .CLEAR_AFTER(1'b1),
                 .UP_AFTER(1'b1), .DEC_AFTER(1'b1)) case13 (
        .unknowns(unknowns[13]), .held_samples(held_samples[13]), .released_samples(released_samples[13]),
        .finished(finished[13]));

    // TOTAL
    integer total;
    integer missing;

    initial begin
        #(END_NS);
        total = 0;
        for (int number = 0; number < CASES; number += 1) begin
            total += unknowns[number];

            // every sample not taken counts as unknown bits
            missing = 0;
            if (held_samples[number] < HELD_LEAST) missing += HELD_LEAST - held_samples[number];
            if (released_samples[number] < RELEASED_EXPECTED) missing += RELEASED_EXPECTED - released_samples[number];
            if (!finished[number] && missing == 0) missing = 1;
            if (missing != 0) begin
                $display("error: case %0d took %0d samples while reset was held and %0d after release, expected at least %0d and %0d",
                         number, held_samples[number], released_samples[number], HELD_LEAST, RELEASED_EXPECTED);
                total += OUTPUT_BITS * missing;
            end
        end
        $display("checked %0d power-up cases", CASES);
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
