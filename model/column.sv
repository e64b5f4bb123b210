// Real-number model of the column from the sampled difference to the comparator decision.
`timescale 1ns / 1ps

module column_model #(
    parameter real GAIN_SIGNAL = 1.0,    // AOUT volts per volt of column signal (C1/C2 with finite ota gain)
    parameter real GAIN_RAMP = 1.0,      // AOUT volts per volt of ramp fall (Cr/C2 with finite ota gain)
    parameter real OFFSET_MV = 32.0,     // trip offset referred to the column, pedestal included (mV)
    parameter real NOISE_UV = 0.0,       // input-referred rms noise at the column (uV)
    parameter real SUPPLY_GAIN = 0.0,    // VDDA ripple at the clock frequency to the comparator input, referred to the column (V/V)
    parameter real RIPPLE_MV = 0.0,      // VDDA ripple peak-to-peak (mV)
    parameter real RIPPLE_PHASE_DEG = 0.0,
    parameter real DELAY_NS = 1.0,       // comparator delay from the clock edge to DEC
    parameter integer SEED = 1
) (
    input  logic clk,        // counter clock, 100 MHz
    input  logic run,        // the ramp runs while high; the ramp is at its top (code 0) when run rises
    input  real  signal_mv,  // column signal (mV), held during a conversion
    output logic dec         // comparator decision, sampled by the latch on clk and held until run falls
);

    localparam real PI = 3.14159265358979;
    localparam real RAMP_MV_PER_NS = 0.1;     // 1 mV per 10 ns clock period
    localparam integer NOISE_SCALE = 1000000; // $dist_normal draws integers

    localparam integer TABLE_LIMIT = 64;

    integer seed = SEED;
    real table_column [0:TABLE_LIMIT-1];
    real table_sampled [0:TABLE_LIMIT-1];
    integer table_size = 0;
    real noise_mv;       // this conversion's draw, referred to the column
    real ripple_mv;      // VDDA ripple at the comparator, referred to the column
    real trip_fall_mv;   // ramp fall at which AOUT reaches VTRIP

    // SAMPLED DIFFERENCE
    // The column side's transfer comes from its block run as a table of column signal against the difference
    // on CIN (mV), read by read_sampling before the first conversion and interpolated linearly. A signal
    // outside the table stops the run rather than extending it. Without a table C1 takes the column signal as it is.
    task automatic read_sampling(input string path);
        integer file;
        integer found;
        real column;
        real sampled;
        string header;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the sampling table %s", path);
        found = $fgets(header, file);
        table_size = 0;
        while (!$feof(file) && table_size < TABLE_LIMIT) begin
            found = $fscanf(file, "%f %f\n", column, sampled);
            if (found == 2) begin
                table_column[table_size] = column;
                table_sampled[table_size] = sampled;
                table_size = table_size + 1;
            end else if (found > 0) begin
                $fatal(1, "line %0d of %s is not a pair of numbers", table_size + 2, path);
            end
        end
        $fclose(file);
        if (table_size < 2)
            $fatal(1, "the sampling table %s holds %0d pairs", path, table_size);
    endtask

    function automatic real sampled_mv(input real column_mv);
        integer segment;
        if (table_size < 2)
            return column_mv;
        if (column_mv < table_column[0] || column_mv > table_column[table_size - 1])
            $fatal(1, "a column signal of %0.3f mV lies outside the sampling table, %0.3f to %0.3f mV",
                   column_mv, table_column[0], table_column[table_size - 1]);
        segment = 0;
        while (segment < table_size - 2 && column_mv > table_column[segment + 1])
            segment = segment + 1;
        return table_sampled[segment] + (column_mv - table_column[segment])
               * (table_sampled[segment + 1] - table_sampled[segment])
               / (table_column[segment + 1] - table_column[segment]);
    endfunction

    initial begin
        dec = 1'b0;
        noise_mv = 0.0;
        trip_fall_mv = 0.0;

        // The ripple runs at the clock frequency, so every decision sees it at one phase.
        ripple_mv = SUPPLY_GAIN * RIPPLE_MV / 2.0 * $sin(RIPPLE_PHASE_DEG * PI / 180.0);
    end

    // CONVERSION
    // AOUT - VTRIP is GAIN_RAMP * fall - GAIN_SIGNAL * (sampled + offset + noise - ripple), so the trip fall
    // is solved once per conversion rather than at every clock edge, which keeps the full-ramp run short.
    always @(posedge run) begin : conversion
        noise_mv = NOISE_UV / 1000.0 * $dist_normal(seed, 0, NOISE_SCALE) / NOISE_SCALE;
        trip_fall_mv = GAIN_SIGNAL * (sampled_mv(signal_mv) + OFFSET_MV + noise_mv - ripple_mv) / GAIN_RAMP;

        // first clock edge after the trip
        if (trip_fall_mv > 0.0)
            #(trip_fall_mv / RAMP_MV_PER_NS);
        @(posedge clk);
        #(DELAY_NS) dec = 1'b1;
    end

    always @(negedge run) begin
        disable conversion;
        dec = 1'b0;
    end

endmodule
