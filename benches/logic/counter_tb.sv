`timescale 1ns / 1ps

module counter_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real STIMULUS_NS = 6.0;      // inputs change this long after a rising edge
    localparam integer FULL_SCALE = 1023;
    localparam real OFFSET_MV = 32.0;
    localparam integer CHAIN_TOLERANCE = 2;  // codes between the model's trip and the counted code
    localparam integer RAMP_CLOCKS = 1024;

    // COUNTER AND MODEL
    logic clk = 1'b0;
    logic rst_n;
    logic load = 1'b0;
    logic [9:0] preset = '0;
    logic direct_dec = 1'b0;
    logic from_model = 1'b0;
    logic run = 1'b0;
    real signal_mv = 0.0;
    logic model_dec;
    logic dec;
    logic [9:0] code;
    logic done;

    assign dec = from_model ? model_dec : direct_dec;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    column_model #(.OFFSET_MV(OFFSET_MV), .SEED(17)) column (
        .clk      (clk),
        .run      (run),
        .signal_mv(signal_mv),
        .dec      (model_dec)
    );

    counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .clear (1'b0),   // up-counting checks only
        .up    (1'b1),
        .preset(preset),
        .dec   (dec),
        .code  (code),
        .done  (done)
    );

    // RANDOM DRAWS
    integer seed = 20261;

    function automatic integer uniform(input integer low, input integer high);
        uniform = low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // REFERENCE
    // The expected code is the preset of the last LOAD edge plus the edges counted after it, held at full scale.
    integer base = 0;
    integer counted = 0;
    logic decided = 1'b0;

    integer failures = 0;
    string section = "power-up";

    integer edges_checked = 0;
    integer load_dec_edges = 0;
    integer frozen_edges = 0;
    integer saturated_edges = 0;
    integer reloads = 0;
    integer resets = 0;
    integer conversions = 0;
    integer over_range = 0;

    function automatic integer expected_code();
        expected_code = (base + counted > FULL_SCALE) ? FULL_SCALE : base + counted;
    endfunction

    always @(negedge rst_n) begin
        base = 0;
        counted = 0;
        decided = 1'b0;
    end

    always @(posedge clk) begin
        // $isunknown of a concatenation reads true in Icarus 13 even when every bit is known
        if ($countbits({rst_n, load, preset, dec}, 1'bx, 1'bz) != 0) begin
            failures += 1;
            $display("error: unknown counter input at %0.3f ns in %s", $realtime, section);
        end else if (!rst_n) begin
            base = 0;
            counted = 0;
            decided = 1'b0;
        end else if (load) begin
            if (dec) load_dec_edges += 1;
            if (decided) reloads += 1;
            base = preset;
            counted = 0;
            decided = 1'b0;
        end else if (decided) begin
            frozen_edges += 1;
        end else if (dec) begin
            decided = 1'b1;
        end else begin
            if (base + counted >= FULL_SCALE) saturated_edges += 1;
            if (counted <= FULL_SCALE) counted += 1;
        end
    end

    task automatic compare(input string moment);
        if (code !== expected_code() || done !== decided) begin
            failures += 1;
            $display("mismatch at %0.3f ns in %s (%s): code %0d done %b, expected code %0d done %b",
                     $realtime, section, moment, code, done, expected_code(), decided);
        end
    endtask

    // Outputs are compared halfway between rising edges, where no input changes.
    always @(negedge clk) begin
        edges_checked += 1;
        compare("clock");
    end

    // STIMULUS STEPS
    task automatic next_clock();
        @(posedge clk);
        #(STIMULUS_NS);
    endtask

    task automatic clocks_with_random_preset(input integer count);
        repeat (count) begin
            next_clock();
            preset = uniform(0, FULL_SCALE);
        end
    endtask

    // Starts at a stimulus point and returns one period later. DEC rises before or after the rising edge in between.
    task automatic raise_dec();
        real delay_ns;
        delay_ns = (uniform(0, 1) == 0) ? 0.1 * uniform(5, 30) : 0.1 * uniform(50, 85);
        #(delay_ns);
        direct_dec = 1'b1;
        #(PERIOD_NS - delay_ns);
    endtask

    // LOAD for one or more edges, then LOAD and DEC low before the first counted edge
    task automatic load_preset(input integer value, input logic dec_while_loading, input integer edges);
        load = 1'b1;
        preset = value;
        direct_dec = dec_while_loading;
        repeat (edges - 1) begin
            next_clock();
            preset = uniform(0, FULL_SCALE);
            direct_dec = uniform(0, 1);
        end
        next_clock();
        load = 1'b0;
        direct_dec = 1'b0;
        preset = uniform(0, FULL_SCALE);
    endtask

    task automatic count_and_decide(input integer edges);
        clocks_with_random_preset(edges);
        raise_dec();
    endtask

    // Asserts rst_n between edges and checks the outputs before the next edge.
    task automatic reset_between_edges(input integer held_edges);
        real delay_ns;
        real width_ns;
        if (expected_code() != 0 || decided) resets += 1;
        delay_ns = 0.1 * uniform(2, 20);
        #(delay_ns);
        rst_n = 1'b0;
        #0.2;
        compare("reset asserted");
        if (held_edges == 0) begin
            width_ns = 0.1 * uniform(3, 15);
            #(width_ns);
            compare("reset held");
            rst_n = 1'b1;
            #(PERIOD_NS - delay_ns - 0.2 - width_ns);
        end else begin
            #(PERIOD_NS - delay_ns - 0.2);
            repeat (held_edges - 1) begin
                load = uniform(0, 1);
                direct_dec = uniform(0, 1);
                preset = uniform(0, FULL_SCALE);
                next_clock();
            end
            rst_n = 1'b1;
        end
        load = 1'b0;
        direct_dec = 1'b0;
    endtask

    // CONVERSION THROUGH THE MODEL
    task automatic convert(input real level_mv);
        integer ideal;
        integer waited;
        run = 1'b0;
        signal_mv = level_mv;
        load = 1'b1;
        preset = '0;
        next_clock();
        load = 1'b0;
        run = 1'b1;
        waited = 0;
        while (!decided && waited < RAMP_CLOCKS) begin
            next_clock();
            waited += 1;
        end

        // The model holds DEC until run falls, and the ramp ends after a full scale of clocks.
        if (decided) clocks_with_random_preset(uniform(2, 20));
        run = 1'b0;
        clocks_with_random_preset(uniform(2, 10));

        // chain check: code against the level plus the offset
        ideal = $rtoi(level_mv + OFFSET_MV + 1000.5) - 1000;
        if (ideal < 0) ideal = 0;
        if (ideal > FULL_SCALE + CHAIN_TOLERANCE) begin
            over_range += 1;
            if (code !== FULL_SCALE || done !== 1'b0) begin
                failures += 1;
                $display("mismatch in %s: %0.1f mV is over range, code %0d done %b, expected code %0d done 0",
                         section, level_mv, code, done, FULL_SCALE);
            end
        end else begin
            if (done === 1'b1) conversions += 1;
            if (done !== 1'b1 || code > ideal + CHAIN_TOLERANCE || code + CHAIN_TOLERANCE < ideal) begin
                failures += 1;
                $display("mismatch in %s: %0.1f mV gave code %0d done %b, expected code %0d within %0d and done 1",
                         section, level_mv, code, done, ideal, CHAIN_TOLERANCE);
            end
        end
    endtask

    task automatic require(input integer seen, input integer least, input string what);
        $display("checked %0d %s", seen, what);
        if (seen < least) begin
            failures += 1;
            $display("error: %0d %s checked, at least %0d needed", seen, what, least);
        end
    endtask

    // SEQUENCES
    integer mode;
    integer edges;
    real fixed_levels_mv [5] = '{500.0, -60.0, 0.0, 985.0, 1010.0};

    initial begin
        void'($value$plusargs("seed=%d", seed));

        // power-up into reset
        #1 rst_n = 1'b0;
        repeat (3) next_clock();
        rst_n = 1'b1;
        clocks_with_random_preset(3);

        section = "random presets and decision times";
        repeat (200) begin
            load_preset(uniform(0, FULL_SCALE), uniform(0, 1), uniform(1, 3));
            mode = uniform(0, 9);
            edges = (mode == 0) ? uniform(1000, 1100) : uniform(0, 60);
            clocks_with_random_preset(edges);
            if (mode != 0 || uniform(0, 1) == 1) raise_dec();
            repeat (uniform(1, 8)) begin
                next_clock();
                direct_dec = uniform(0, 1);
                preset = uniform(0, FULL_SCALE);
            end
        end

        section = "DEC on the LOAD clock";
        repeat (40) begin
            // after a decision, DEC still high through LOAD
            load_preset(uniform(0, 900), 1'b0, 1);
            count_and_decide(uniform(0, 30));
            clocks_with_random_preset(2);
            load_preset(uniform(0, 900), 1'b1, uniform(1, 2));
            clocks_with_random_preset(uniform(5, 30));

            // while counting, DEC rising with LOAD
            load = 1'b1;
            direct_dec = 1'b1;
            preset = uniform(0, 900);
            next_clock();
            load = 1'b0;
            direct_dec = 1'b0;
            clocks_with_random_preset(uniform(5, 30));
        end

        section = "freeze on DEC";
        repeat (20) begin
            load_preset(uniform(0, FULL_SCALE), 1'b0, 1);
            count_and_decide(uniform(0, 200));
            clocks_with_random_preset(uniform(30, 60));
            direct_dec = 1'b0;
            clocks_with_random_preset(uniform(5, 15));
            repeat (20) begin
                next_clock();
                direct_dec = uniform(0, 1);
            end
        end

        section = "saturation at full scale";
        repeat (20) begin
            load_preset(uniform(1000, FULL_SCALE), 1'b0, 1);
            clocks_with_random_preset(uniform(25, 60));
            if (uniform(0, 1) == 1) raise_dec();
            clocks_with_random_preset(uniform(2, 6));
        end
        load_preset(FULL_SCALE, 1'b0, 1);
        clocks_with_random_preset(10);

        section = "second LOAD after a decision";
        repeat (30) begin
            load_preset(uniform(0, FULL_SCALE), 1'b0, 1);
            count_and_decide(uniform(0, 40));
            clocks_with_random_preset(uniform(1, 5));
            load_preset(uniform(0, FULL_SCALE), uniform(0, 1), 1);
            clocks_with_random_preset(uniform(10, 40));
            raise_dec();
            clocks_with_random_preset(2);
        end

        section = "asynchronous reset";
        repeat (40) begin
            load_preset(uniform(1, FULL_SCALE), 1'b0, 1);
            mode = uniform(0, 2);
            clocks_with_random_preset(uniform(1, 30));
            if (mode == 2) begin
                raise_dec();
                clocks_with_random_preset(2);
            end
            reset_between_edges(uniform(0, 3));
            clocks_with_random_preset(uniform(5, 20));
            raise_dec();
            clocks_with_random_preset(2);
        end

        section = "conversions through the model";
        from_model = 1'b1;
        foreach (fixed_levels_mv[i]) convert(fixed_levels_mv[i]);
        repeat (40) convert(-30.0 + 0.01 * uniform(0, 101500));
        from_model = 1'b0;

        require(edges_checked, 10000, "clock edges");
        require(load_dec_edges, 60, "LOAD edges with DEC high");
        require(frozen_edges, 1000, "edges after a decision");
        require(saturated_edges, 200, "edges at full scale");
        require(reloads, 60, "LOAD edges after a decision");
        require(resets, 30, "resets of a running count");
        require(conversions, 40, "conversions through the model");
        require(over_range, 1, "over-range conversions");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
