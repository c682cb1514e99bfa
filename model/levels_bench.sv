// Rows of the column model at a list of photocurrents, each from its own steady level.
`timescale 1ns / 1ps

module levels_bench;

    localparam real PERIOD = 100.0;       // ns, 10 MHz clock
    localparam integer ROW_CYCLES = 211;  // 21.1 us, 20 us of integration
    localparam real PHASE = 500.0;        // ns into S1, where a row's level is set and read
    localparam real TOLERANCE = 1e-9;     // V, steady level
    localparam integer SEARCH_RUNS = 60;
    localparam real SLOPE_FACTOR = 1.6;   // of the first steps, a little above the reset device's
    localparam real STEP_LIMIT = 0.25;    // V

    real iph, col, out;
    logic clk, rst_n, start;
    logic [4:0] trim;
    logic pix_sel, pix_rst;
    logic [1:0] phase;

    pixel3t pixel (.iph(iph), .sel(pix_sel), .rst(pix_rst), .col(col));

    gritta_column column (
        .col(col), .out(out), .clk(clk), .rst_n(rst_n), .start(start), .trim(trim),
        .pix_sel(pix_sel), .pix_rst(pix_rst), .phase(phase)
    );

    // CLOCK AND ROW STROBE
    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial begin
        start = 1'b0;
        @(posedge rst_n);
        forever begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            repeat (ROW_CYCLES - 2) @(negedge clk);
        end
    end

    // ONE ROW
    // From the phase point of one row to that of the next, taking the row's
    // levels on the way: the column where s1 and s2 open, and out at the end
    // of the v1, v2 and DC-level reads.
    real row_v1, row_v2, row_dc, row_col_v1, row_col_v2;

    task automatic run_row();
        #(499.0)  row_col_v1 = col;
        #(1391.0) row_v1 = out;
        #(1109.0) row_col_v2 = col;
        #(991.0)  row_v2 = out;
        #(1000.0) row_dc = out;
        @(posedge pix_sel);
        #(PHASE);
    endtask

    // RESET TIMING
    // Taken from one row of the sequencer, from the phase point at its start.
    real reset_at, reset_length;

    task automatic time_reset();
        real phase_at, rise_at;
        phase_at = $realtime;
        @(posedge pix_rst) rise_at = $realtime;
        @(negedge pix_rst) reset_length = ($realtime - rise_at) * 1e-9;
        reset_at = (rise_at - phase_at) * 1e-9;
        @(posedge pix_sel);
        #(PHASE);
    endtask

    // STEADY LEVEL
    // Charge balance of the pixel's own reset and integration: the level at
    // which the reset's charge over a row equals the row's loss, solved on the
    // log of their ratio, bracketed and then closed by regula falsi with the
    // Illinois rule.
    integer search_runs;

    task automatic balance_gap(input real level, output real gap);
        real charge_in, charge_out;
        if (search_runs >= SEARCH_RUNS) $fatal(1, "levels_bench: no steady level within %0d runs", SEARCH_RUNS);
        search_runs = search_runs + 1;
        pixel.row_charges(level, ROW_CYCLES * PERIOD * 1e-9, reset_at, reset_length, charge_in, charge_out);
        if (!(charge_in > 0.0) || !(charge_out > 0.0))
            $fatal(1, "levels_bench: no reset or no loss at %.6f V", level);
        gap = $ln(charge_in / charge_out);
    endtask

    task automatic steady(output real level);
        real low, high, low_gap, high_gap, low_weight, high_weight, point, gap, move, growth, slope;
        logic have_low, have_high;
        integer side, last;
        search_runs = 0;
        have_low = 1'b0;
        have_high = 1'b0;
        growth = 1.0;
        last = 0;
        point = pixel.vdd - 0.35;
        forever begin
            balance_gap(point, gap);
            if (gap == 0.0) begin
                level = point;
                return;
            end
            side = (gap > 0.0) ? 1 : -1;
            if (side > 0) begin
                low = point; low_gap = gap; have_low = 1'b1;
            end else begin
                high = point; high_gap = gap; have_high = 1'b1;
            end
            if (have_low && have_high) break;
            growth = (side == last) ? 2.0 * growth : 1.0;
            last = side;
            move = gap * SLOPE_FACTOR * pixel.thermal_voltage() * growth;
            if (move > STEP_LIMIT) move = STEP_LIMIT;
            if (move < -STEP_LIMIT) move = -STEP_LIMIT;
            if (point + move > pixel.vdd || point + move < 0.2)
                $fatal(1, "levels_bench: the steady level is not bracketed between 0.2 V and vdd");
            point = point + move;
        end
        low_weight = low_gap;
        high_weight = high_gap;
        side = 0;
        forever begin
            if (high - low < TOLERANCE) begin
                level = ($abs(low_gap) < $abs(high_gap)) ? low : high;
                return;
            end
            point = low - low_weight * (high - low) / (high_weight - low_weight);
            if (point < low + 0.1 * TOLERANCE) point = low + 0.1 * TOLERANCE;
            if (point > high - 0.1 * TOLERANCE) point = high - 0.1 * TOLERANCE;
            balance_gap(point, gap);
            if (gap > 0.0) begin
                low = point; low_gap = gap; low_weight = gap;
                if (side > 0) high_weight = high_weight / 2.0;
                side = 1;
            end else begin
                high = point; high_gap = gap; high_weight = gap;
                if (side < 0) low_weight = low_weight / 2.0;
                side = -1;
            end
            slope = (high_gap - low_gap) / (high - low);
            if ($abs(gap / slope) < TOLERANCE) begin
                level = point;
                return;
            end
        end
    endtask

    // LAG
    // Rows until the column's DC level, from the pixel's charge law and follower,
    // comes within threshold of its final value after the photocurrent steps from
    // dark to a level or back, noise off. At most cap rows are run.
    localparam real S1_AT = 499e-9;  // s after the phase point, as run_row takes the column
    localparam real S2_AT = 2999e-9;

    task automatic pixel_dc(inout real v, output real dc);
        real col1, col2;
        pixel.row_map(v, ROW_CYCLES * PERIOD * 1e-9, reset_at, reset_length, S1_AT, S2_AT, col1, col2);
        dc = 0.5 * (col1 + col2);
    endtask

    task automatic settle(input real start, input real final_level, input real threshold, input integer cap,
                          output integer rows, output real first_dc, output real final_dc);
        real v, dc;
        v = final_level;
        pixel_dc(v, final_dc);
        v = start;
        rows = 0;
        forever begin
            pixel_dc(v, dc);
            if (rows == 0) first_dc = dc;
            rows = rows + 1;
            if ($abs(dc - final_dc) < threshold) return;
            if (rows >= cap) begin
                rows = -1;
                return;
            end
        end
    endtask

    task automatic lag(input integer file, input real current, input real dark_level,
                       input real up_threshold, input real down_threshold, input integer cap);
        real level, first_dc, final_dc;
        integer rows;
        iph = current;
        #(1.0);
        steady(level);
        settle(dark_level, level, up_threshold, cap, rows, first_dc, final_dc);
        $fdisplay(file, "%.6e,up,%0d,%.9f,%.9f,%.3e", current, rows, first_dc, final_dc, up_threshold);
        iph = 0.0;
        #(1.0);
        settle(level, dark_level, down_threshold, cap, rows, first_dc, final_dc);
        $fdisplay(file, "%.6e,down,%0d,%.9f,%.9f,%.3e", current, rows, first_dc, final_dc, down_threshold);
    endtask

    // NOISE SWITCH
    real pixel_noise, column_noise;

    task automatic set_noise(input logic on);
        pixel.noise_on = on ? pixel_noise : 0.0;
        column.noise_on = on ? column_noise : 0.0;
    endtask

    // LEVELS
    // Each level gives its rows with noise off, whose spread must vanish, and
    // then as many rows with noise as the parameter files ask for.
    initial begin : run
        integer levels_file, out_file, count, rows, level_index, row;
        real current, level, spread_dc, spread_swing, low_dc, high_dc, low_swing, high_swing, swing;
        string levels_path, out_path;
        rst_n = 1'b0;
        trim = 5'd16;
        iph = 0.0;
        if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "levels_bench: no +levels=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "levels_bench: no +out=FILE");
        if (!$value$plusargs("rows=%d", rows)) rows = 1;
        if ($value$plusargs("trim=%d", count)) trim = count;
        #(1.0);
        pixel_noise = pixel.noise_on;
        column_noise = column.noise_on;
        set_noise(1'b0);
        levels_file = $fopen(levels_path, "r");
        if (levels_file == 0) $fatal(1, "levels_bench: cannot open %0s", levels_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "levels_bench: cannot write %0s", out_path);
        $fdisplay(out_file, "photocurrent,noise,row,pd_start,col_v1,col_v2,v1,v2,dc");
        #(2.0 * PERIOD) rst_n = 1'b1;
        @(posedge pix_sel);
        #(PHASE);
        time_reset();

        level_index = 0;
        while (!$feof(levels_file)) begin
            count = $fscanf(levels_file, "%f\n", current);
            if (count != 1) $fatal(1, "levels_bench: unreadable level in %0s", levels_path);
            iph = current;
            steady(level);

            // NOISE OFF
            // One row at the level first, so that the column's own memory of
            // the last level read (the buffer input on C2) is of this one.
            pixel.set_level(level);
            run_row();
            pixel.set_level(level);
            low_dc = 1e9; high_dc = -1e9; low_swing = 1e9; high_swing = -1e9;
            for (row = 0; row < rows; row = row + 1) begin
                run_row();
                $fdisplay(out_file, "%.6e,0,%0d,%.9f,%.9f,%.9f,%.9f,%.9f,%.9f",
                          current, row, level, row_col_v1, row_col_v2, row_v1, row_v2, row_dc);
                swing = row_v2 - row_v1;
                if (row_dc < low_dc) low_dc = row_dc;
                if (row_dc > high_dc) high_dc = row_dc;
                if (swing < low_swing) low_swing = swing;
                if (swing > high_swing) high_swing = swing;
            end
            spread_dc = high_dc - low_dc;
            spread_swing = high_swing - low_swing;
            $display("level %0d iph %.4e steady_pd %.9f search_runs %0d spread_dc_uv %.3f spread_swing_uv %.3f",
                     level_index, current, level, search_runs, spread_dc * 1e6, spread_swing * 1e6);

            // NOISE ON
            if (pixel_noise != 0.0 || column_noise != 0.0) begin
                set_noise(1'b1);
                pixel.set_level(level);
                for (row = 0; row < rows; row = row + 1) begin
                    run_row();
                    $fdisplay(out_file, "%.6e,1,%0d,%.9f,%.9f,%.9f,%.9f,%.9f,%.9f",
                              current, row, level, row_col_v1, row_col_v2, row_v1, row_v2, row_dc);
                end
                set_noise(1'b0);
            end
            level_index = level_index + 1;
        end
        $fclose(out_file);

        // LAG AFTER A STEP FROM DARK
        // Lines "current up_threshold down_threshold" of +lag=FILE, in V.
        if ($value$plusargs("lag=%s", levels_path)) begin
            real up_threshold, down_threshold, dark_level;
            integer lag_file, cap;
            if (!$value$plusargs("lag_out=%s", out_path)) $fatal(1, "levels_bench: +lag needs +lag_out=FILE");
            if (!$value$plusargs("lag_cap=%d", cap)) cap = 100000;
            lag_file = $fopen(levels_path, "r");
            if (lag_file == 0) $fatal(1, "levels_bench: cannot open %0s", levels_path);
            out_file = $fopen(out_path, "w");
            if (out_file == 0) $fatal(1, "levels_bench: cannot write %0s", out_path);
            $fdisplay(out_file, "photocurrent,step,rows,first_dc,final_dc,threshold");
            set_noise(1'b0);
            iph = 0.0;
            #(1.0);
            steady(dark_level);
            while (!$feof(lag_file)) begin
                count = $fscanf(lag_file, "%f %f %f\n", current, up_threshold, down_threshold);
                if (count != 3) $fatal(1, "levels_bench: unreadable lag line in %0s", levels_path);
                lag(out_file, current, dark_level, up_threshold, down_threshold, cap);
            end
            $fclose(lag_file);
            $fclose(out_file);
        end
        $display("levels_bench: %0d levels done", level_index);
        $finish;
    end

endmodule
