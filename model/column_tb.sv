// Full-ramp transfer of the column model with the counter, one conversion per signal step.
`timescale 1ns / 1ps

module column_tb #(
    parameter real GAIN_SIGNAL = 1.0,
    parameter real GAIN_RAMP = 1.0,
    parameter real OFFSET_MV = 32.0,
    parameter real NOISE_UV = 0.0,
    parameter real SUPPLY_GAIN = 0.0,
    parameter real RIPPLE_MV = 0.0,
    parameter real RIPPLE_PHASE_DEG = 0.0,
    parameter real DELAY_NS = 1.0,
    parameter integer SEED = 1,
    parameter real STEP_MV = 0.05,
    parameter integer MARGIN_CODES = 8
);

    localparam integer FULL_SCALE = 1023;
    localparam integer CLOCK_LIMIT = FULL_SCALE + 2 * MARGIN_CODES + 64;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic load = 1'b0;
    logic run = 1'b0;
    logic dec;
    logic done;
    logic [9:0] code;
    real signal_mv = 0.0;
    real first_mv;
    real last_mv;
    integer steps;
    integer step;

    column_model #(
        .GAIN_SIGNAL(GAIN_SIGNAL),
        .GAIN_RAMP(GAIN_RAMP),
        .OFFSET_MV(OFFSET_MV),
        .NOISE_UV(NOISE_UV),
        .SUPPLY_GAIN(SUPPLY_GAIN),
        .RIPPLE_MV(RIPPLE_MV),
        .RIPPLE_PHASE_DEG(RIPPLE_PHASE_DEG),
        .DELAY_NS(DELAY_NS),
        .SEED(SEED)
    ) column (
        .clk(clk),
        .run(run),
        .signal_mv(signal_mv),
        .dec(dec)
    );

    counter counter (
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .clear(1'b0),
        .up(1'b1),
        .preset(10'd0),
        .dec(dec),
        .code(code),
        .done(done)
    );

    always #5 clk = ~clk;

    // SWEEP
    // The sweep runs from a few codes below code 0 to a few above full scale, taken from the model's own
    // gains and offset, so every code occurs at any corner. With a sampling table it starts no lower than the
    // table's first column signal, the lowest that the column side gives, since a dark pixel reads well above code 0.
    string sampling;

    initial begin
        if ($value$plusargs("sampling=%s", sampling))
            column.read_sampling(sampling);

        first_mv = -OFFSET_MV - MARGIN_CODES * GAIN_RAMP / GAIN_SIGNAL;
        last_mv = (FULL_SCALE + MARGIN_CODES) * GAIN_RAMP / GAIN_SIGNAL - OFFSET_MV;
        if (column.table_size > 1 && column.table_column[0] > first_mv)
            first_mv = column.table_column[0];
        steps = $rtoi((last_mv - first_mv) / STEP_MV) + 1;
        $display("step_mv = %0.6f", STEP_MV);
        $display("conversions = %0d", steps);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        for (step = 0; step < steps; step = step + 1) begin
            signal_mv = first_mv + step * STEP_MV;

            // LOAD
            // The ramp starts 50 ps before the load clock, so that edge sees the ramp's top and a
            // decision there reads as code 0.
            @(negedge clk);
            load = 1'b1;
            #4.95 run = 1'b1;
            @(negedge clk);
            load = 1'b0;

            // COUNT
            fork
                wait (done);
                #(10 * CLOCK_LIMIT);
            join_any
            disable fork;
            @(negedge clk);
            if (!done)
                $fatal(1, "no decision at %0.4f mV", signal_mv);
            $display("%0.6f %0d", signal_mv, code);
            run = 1'b0;
        end
        $finish(0);
    end

endmodule
