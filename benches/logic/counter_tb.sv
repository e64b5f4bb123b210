`timescale 1ns / 1ps

module counter_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real STIMULUS_NS = 6.0;      // inputs change this long after a rising edge
    localparam integer FULL_SCALE = 1023;
    localparam integer LOWEST = -1024;      // inside count with its sign bit
    localparam real OFFSET_MV = 32.0;
    localparam integer CHAIN_TOLERANCE = 2;  // codes between the model's trip and the counted code
    localparam integer RAMP_CLOCKS = 1024;

    // COUNTER AND MODEL
    logic clk = 1'b0;
    logic rst_n;
    logic load = 1'b0;
    logic clear = 1'b0;
    logic up = 1'b1;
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
        .clear (clear),
        .up    (up),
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

    function automatic integer clamp(input integer value, input integer low, input integer high);
        clamp = (value < low) ? low : (value > high) ? high : value;
    endfunction

    // REFERENCE
    // The inside count is the preset of the last LOAD edge moved by one on every counted edge and held at
    // LOWEST and FULL_SCALE. The expected code is that count held at 0.
    integer count = 0;
    logic decided = 1'b0;
    logic previous_up = 1'b1;   // UP on the edge before

    integer failures = 0;
    string section = "power-up";

    integer edges_checked = 0;
    integer load_dec_edges = 0;
    integer load_clear_edges = 0;
    integer clear_dec_edges = 0;
    integer turn_edges = 0;
    integer turn_dec_edges = 0;
    integer frozen_edges = 0;
    integer top_edges = 0;
    integer bottom_edges = 0;
    integer negative_edges = 0;
    integer reloads = 0;
    integer clears = 0;
    integer resets = 0;
    integer sequences = 0;
    integer conversions = 0;
    integer over_range = 0;
    integer dds_conversions = 0;

    function automatic integer expected_code();
        expected_code = clamp(count, 0, FULL_SCALE);
    endfunction

    always @(negedge rst_n) begin
        count = 0;
        decided = 1'b0;
    end

    always @(posedge clk) begin
        // $isunknown of a concatenation reads true in Icarus 13 even when every bit is known
        if ($countbits({rst_n, load, clear, up, preset, dec}, 1'bx, 1'bz) != 0) begin
            failures += 1;
            $display("error: unknown counter input at %0.3f ns in %s", $realtime, section);
        end else begin
            if (!rst_n) begin
                count = 0;
                decided = 1'b0;
            end else if (load) begin
                if (dec) load_dec_edges += 1;
                if (clear) load_clear_edges += 1;
                if (decided) reloads += 1;
                count = preset;
                decided = 1'b0;
            end else if (clear) begin
                if (dec) clear_dec_edges += 1;
                if (decided) clears += 1;
                decided = 1'b0;
            end else if (decided) begin
                frozen_edges += 1;
            end else if (dec) begin
                if (up != previous_up) turn_dec_edges += 1;
                decided = 1'b1;
            end else begin
                if (up != previous_up) turn_edges += 1;
                if (up && count == FULL_SCALE) top_edges += 1;
                else if (!up && count == LOWEST) bottom_edges += 1;
                else count += up ? 1 : -1;
            end
            previous_up = up;
        end
    end

    task automatic compare(input string moment);
        if (code !== expected_code() || done !== decided) begin
            failures += 1;
            $display("mismatch at %0.3f ns in %s (%s): code %0d done %b, expected code %0d done %b (count %0d)",
                     $realtime, section, moment, code, done, expected_code(), decided, count);
        end
    endtask

    // Outputs are compared halfway between rising edges, where no input changes.
    always @(negedge clk) begin
        edges_checked += 1;
        if (count < 0) negative_edges += 1;
        compare("clock");
    end

    // A figure worked out from the stimulus alone, which does not lean on the reference above
    task automatic expect_outputs(input integer wanted_code, input logic wanted_done, input string what);
        if (code !== wanted_code || done !== wanted_done) begin
            failures += 1;
            $display("mismatch at %0.3f ns in %s (%s): code %0d done %b, expected code %0d done %b",
                     $realtime, section, what, code, done, wanted_code, wanted_done);
        end
    endtask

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

    // Clocks after a decision, on which DEC, UP and the preset move at random
    task automatic frozen_clocks(input integer count);
        repeat (count) begin
            next_clock();
            direct_dec = uniform(0, 1);
            up = uniform(0, 1);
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

    // DEC before the next edge, which then freezes the count
    task automatic decide_now();
        direct_dec = 1'b1;
        next_clock();
    endtask

    // LOAD for one or more edges, with CLEAR at random beside it, then LOAD, CLEAR and DEC low before the
    // first counted edge
    task automatic load_preset(input integer value, input logic dec_while_loading, input integer edges);
        load = 1'b1;
        clear = uniform(0, 1);
        preset = value;
        direct_dec = dec_while_loading;
        repeat (edges - 1) begin
            next_clock();
            preset = uniform(0, FULL_SCALE);
            direct_dec = uniform(0, 1);
            clear = uniform(0, 1);
            up = uniform(0, 1);
        end
        next_clock();
        load = 1'b0;
        clear = 1'b0;
        direct_dec = 1'b0;
        preset = uniform(0, FULL_SCALE);
    endtask

    // CLEAR for one or more edges, DEC at random beside it
    task automatic clear_done(input logic dec_while_clearing, input integer edges);
        clear = 1'b1;
        direct_dec = dec_while_clearing;
        repeat (edges - 1) begin
            next_clock();
            direct_dec = uniform(0, 1);
            up = uniform(0, 1);
        end
        next_clock();
        clear = 1'b0;
        direct_dec = 1'b0;
    endtask

    task automatic count_and_decide(input integer edges);
        clocks_with_random_preset(edges);
        raise_dec();
    endtask

    // Asserts rst_n between edges and checks the outputs before the next edge.
    task automatic reset_between_edges(input integer held_edges);
        real delay_ns;
        real width_ns;
        if (expected_code() != 0 || count != 0 || decided) resets += 1;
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
                clear = uniform(0, 1);
                up = uniform(0, 1);
                direct_dec = uniform(0, 1);
                preset = uniform(0, FULL_SCALE);
                next_clock();
            end
            rst_n = 1'b1;
        end
        load = 1'b0;
        clear = 1'b0;
        direct_dec = 1'b0;
    endtask

    // DOUBLE SAMPLING
    // LOAD the preset, count the zero down, decide, CLEAR, count the main level up and decide again, so the
    // code is the preset plus main minus zero, held at each end.
    task automatic double_sampling(input integer start, input integer zero, input integer main);
        integer wanted;
        load_preset(start, uniform(0, 1), 1);
        up = 1'b0;
        clocks_with_random_preset(zero);
        decide_now();
        expect_outputs(clamp(start - zero, 0, FULL_SCALE), 1'b1, "after the zero");
        frozen_clocks(uniform(0, 4));

        // UP rises with CLEAR or on the first counted edge, and DEC is often still high on the CLEAR edge.
        direct_dec = uniform(0, 1);
        if (uniform(0, 1) == 1) up = 1'b1;
        clear_done(direct_dec, uniform(1, 2));
        up = 1'b1;
        clocks_with_random_preset(main);
        decide_now();
        wanted = clamp(clamp(start - zero, LOWEST, FULL_SCALE) + main, LOWEST, FULL_SCALE);
        expect_outputs(clamp(wanted, 0, FULL_SCALE), 1'b1, "after the main level");
        sequences += 1;
        frozen_clocks(uniform(1, 4));
    endtask

    // CONVERSION THROUGH THE MODEL
    task automatic wait_for_decision();
        integer waited;
        waited = 0;
        while (!decided && waited < RAMP_CLOCKS) begin
            next_clock();
            waited += 1;
        end
    endtask

    task automatic convert(input real level_mv);
        integer ideal;
        run = 1'b0;
        signal_mv = level_mv;
        load = 1'b1;
        preset = '0;
        up = 1'b1;
        next_clock();
        load = 1'b0;
        run = 1'b1;
        wait_for_decision();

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

    // Zero counted down and main level counted up through the model, so its offset drops out of the code.
    task automatic convert_double(input integer start, input real zero_mv, input real main_mv);
        integer ideal;
        run = 1'b0;
        signal_mv = zero_mv;
        load = 1'b1;
        preset = start;
        up = 1'b0;
        next_clock();
        load = 1'b0;
        run = 1'b1;
        wait_for_decision();
        clocks_with_random_preset(uniform(2, 6));
        run = 1'b0;
        next_clock();

        clear = 1'b1;
        up = 1'b1;
        signal_mv = main_mv;
        next_clock();
        clear = 1'b0;
        run = 1'b1;
        wait_for_decision();
        clocks_with_random_preset(uniform(2, 6));
        run = 1'b0;
        next_clock();

        ideal = clamp(start + $rtoi(main_mv - zero_mv + 1000.5) - 1000, 0, FULL_SCALE);
        if (done === 1'b1) dds_conversions += 1;
        if (done !== 1'b1 || code > ideal + CHAIN_TOLERANCE || code + CHAIN_TOLERANCE < ideal) begin
            failures += 1;
            $display("mismatch in %s: preset %0d, zero %0.1f mV and main %0.1f mV gave code %0d done %b, expected code %0d within %0d and done 1",
                     section, start, zero_mv, main_mv, code, done, ideal, CHAIN_TOLERANCE);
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
    integer start;
    integer below;
    integer held_code;
    real fixed_levels_mv [5] = '{500.0, -60.0, 0.0, 985.0, 1010.0};

    initial begin
        void'($value$plusargs("seed=%d", seed));

        // power-up into reset
        #1 rst_n = 1'b0;
        repeat (3) next_clock();
        rst_n = 1'b1;
        clocks_with_random_preset(3);

        section = "random presets, directions and decision times";
        repeat (200) begin
            load_preset(uniform(0, FULL_SCALE), uniform(0, 1), uniform(1, 3));
            up = uniform(0, 1);
            mode = uniform(0, 9);
            edges = (mode == 0) ? uniform(1000, 1100) : uniform(0, 60);
            clocks_with_random_preset(edges);
            if (mode != 0 || uniform(0, 1) == 1) raise_dec();
            frozen_clocks(uniform(1, 8));
        end

        section = "DEC on the LOAD clock";
        repeat (40) begin
            // after a decision, DEC still high through LOAD
            load_preset(uniform(0, 900), 1'b0, 1);
            up = uniform(0, 1);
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
            up = uniform(0, 1);
            count_and_decide(uniform(0, 200));
            clocks_with_random_preset(uniform(30, 60));
            direct_dec = 1'b0;
            clocks_with_random_preset(uniform(5, 15));
            frozen_clocks(20);
        end

        section = "DEC on the CLEAR clock";
        repeat (40) begin
            load_preset(uniform(0, FULL_SCALE), 1'b0, 1);
            up = uniform(0, 1);
            count_and_decide(uniform(0, 40));
            frozen_clocks(uniform(0, 3));
            held_code = code;
            clear_done(1'b1, uniform(1, 3));
            expect_outputs(held_code, 1'b0, "after CLEAR with DEC high");
            clocks_with_random_preset(uniform(3, 30));

            // CLEAR while counting holds the count for its edge
            held_code = code;
            clear_done(uniform(0, 1), 1);
            expect_outputs(held_code, 1'b0, "after CLEAR while counting");
            clocks_with_random_preset(uniform(1, 10));
            raise_dec();
            clocks_with_random_preset(2);
        end

        section = "DEC on the clock that changes direction";
        repeat (40) begin
            start = uniform(100, 900);
            load_preset(start, 1'b0, 1);
            up = uniform(0, 1);
            clocks_with_random_preset(uniform(1, 40));
            held_code = code;
            up = ~up;
            decide_now();
            expect_outputs(held_code, 1'b1, "after DEC with a new direction");
            frozen_clocks(uniform(2, 6));
            clear_done(1'b0, 1);
            clocks_with_random_preset(uniform(1, 20));
            raise_dec();
            clocks_with_random_preset(2);
        end

        section = "saturation at full scale";
        repeat (20) begin
            load_preset(uniform(1000, FULL_SCALE), 1'b0, 1);
            up = 1'b1;
            clocks_with_random_preset(uniform(25, 60));
            if (uniform(0, 1) == 1) raise_dec();
            clocks_with_random_preset(uniform(2, 6));
        end
        load_preset(FULL_SCALE, 1'b0, 1);
        clocks_with_random_preset(10);
        expect_outputs(FULL_SCALE, 1'b0, "after ten clocks from full scale");

        section = "below 0 and back";
        repeat (30) begin
            start = uniform(0, 50);
            below = uniform(1, 300);
            load_preset(start, 1'b0, 1);
            up = 1'b0;
            clocks_with_random_preset(start + below);
            expect_outputs(0, 1'b0, "below 0");
            up = 1'b1;
            edges = uniform(0, 600);
            clocks_with_random_preset(below + edges);
            expect_outputs(edges, 1'b0, "counted back up");
            decide_now();
            frozen_clocks(uniform(1, 4));
        end

        section = "saturation of the inside count";
        repeat (6) begin
            start = uniform(0, 20);
            load_preset(start, 1'b0, 1);
            up = 1'b0;
            clocks_with_random_preset(start + 1024 + uniform(5, 60));
            expect_outputs(0, 1'b0, "held at the lowest count");
            up = 1'b1;
            edges = uniform(1, 40);
            clocks_with_random_preset(1024 + edges);
            expect_outputs(edges, 1'b0, "counted up from the lowest count");
            decide_now();
            frozen_clocks(uniform(1, 4));
        end

        section = "double sampling";
        repeat (30) double_sampling(uniform(0, FULL_SCALE), uniform(0, 300), uniform(0, 700));
        repeat (10) double_sampling(uniform(0, 40), uniform(50, 200), uniform(0, 300));
        repeat (5) double_sampling(uniform(800, FULL_SCALE), uniform(0, 20), uniform(200, 400));

        section = "second LOAD after a decision";
        repeat (30) begin
            load_preset(uniform(0, FULL_SCALE), 1'b0, 1);
            up = uniform(0, 1);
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
            up = uniform(0, 1);
            mode = uniform(0, 2);
            clocks_with_random_preset(uniform(1, 30));
            if (mode == 2) begin
                raise_dec();
                clocks_with_random_preset(2);
            end
            reset_between_edges(uniform(0, 3));
            up = uniform(0, 1);
            clocks_with_random_preset(uniform(5, 20));
            raise_dec();
            clocks_with_random_preset(2);
        end

        section = "conversions through the model";
        from_model = 1'b1;
        foreach (fixed_levels_mv[i]) convert(fixed_levels_mv[i]);
        repeat (40) convert(-30.0 + 0.01 * uniform(0, 101500));

        section = "double sampling through the model";
        repeat (20) convert_double(uniform(0, 200), 0.01 * uniform(0, 15000), -30.0 + 0.01 * uniform(0, 80000));
        from_model = 1'b0;

        require(edges_checked, 10000, "clock edges");
        require(load_dec_edges, 60, "LOAD edges with DEC high");
        require(load_clear_edges, 60, "LOAD edges with CLEAR high");
        require(clear_dec_edges, 60, "CLEAR edges with DEC high");
        require(clears, 60, "CLEAR edges after a decision");
        require(turn_edges, 60, "counted edges in a new direction");
        require(turn_dec_edges, 40, "DEC edges in a new direction");
        require(frozen_edges, 1000, "edges after a decision");
        require(top_edges, 200, "edges at full scale");
        require(bottom_edges, 30, "edges at the lowest count");
        require(negative_edges, 5000, "edges below 0");
        require(reloads, 60, "LOAD edges after a decision");
        require(resets, 30, "resets of a running count");
        require(sequences, 45, "double-sampling sequences");
        require(conversions, 40, "conversions through the model");
        require(over_range, 1, "over-range conversions");
        require(dds_conversions, 20, "double-sampling conversions through the model");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
