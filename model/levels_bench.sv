// Rows of the column model at a list of photocurrents, each from its own steady level.
`timescale 1ns / 1ps

module levels_bench;

    localparam real PERIOD = 100.0;       // ns, 10 MHz clock
    localparam integer ROW_CYCLES = 211;  // 21.1 us, 20 us of integration
    localparam real PHASE = 500.0;        // ns into S1, where a row's level is set and read
    localparam real TOLERANCE = 0.1e-6;   // V, fixed point of the one-row map
    localparam integer SEARCH_ROWS = 40;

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

    // STEADY LEVEL
    // Fixed point of the one-row map of the photodiode, bracketed and then
    // found by regula falsi with the Illinois step, as for the transistors.
    integer map_runs;

    task automatic map_gap(input real level, output real gap);
        if (map_runs >= SEARCH_ROWS) $fatal(1, "levels_bench: no steady level within %0d rows", SEARCH_ROWS);
        map_runs = map_runs + 1;
        pixel.set_level(level);
        run_row();
        pixel.catch_up(pix_rst);
        gap = pixel.pd - level;
    endtask

    task automatic steady(output real level);
        real low, high, point, low_gap, high_gap, point_gap, shift;
        integer side;
        map_runs = 0;
        pixel.set_level(1.0);
        run_row();
        pixel.catch_up(pix_rst);
        low = pixel.pd;
        map_gap(low, low_gap);
        if ($abs(low_gap) < TOLERANCE) begin
            level = low;
            return;
        end
        shift = (low_gap > 0.0) ? 0.02 : -0.02;
        high = low + shift;
        map_gap(high, high_gap);
        while (high_gap * low_gap > 0.0) begin
            low = high;
            low_gap = high_gap;
            shift = 2.0 * shift;
            high = low + shift;
            map_gap(high, high_gap);
        end
        side = 0;
        forever begin
            point = high - high_gap * (high - low) / (high_gap - low_gap);
            map_gap(point, point_gap);
            if ($abs(point_gap) < TOLERANCE || $abs(high - low) < 1e-9) begin
                level = point;
                return;
            end
            if (point_gap * high_gap < 0.0) begin
                low = high;
                low_gap = high_gap;
                side = 0;
            end else if (side == 1) begin
                low_gap = low_gap / 2.0;
            end else begin
                side = 1;
            end
            high = point;
            high_gap = point_gap;
        end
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

        level_index = 0;
        while (!$feof(levels_file)) begin
            count = $fscanf(levels_file, "%f\n", current);
            if (count != 1) $fatal(1, "levels_bench: unreadable level in %0s", levels_path);
            iph = current;
            steady(level);

            // NOISE OFF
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
            $display("level %0d iph %.4e steady_pd %.6f search_rows %0d spread_dc_uv %.3f spread_swing_uv %.3f",
                     level_index, current, level, map_runs, spread_dc * 1e6, spread_swing * 1e6);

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
        $display("levels_bench: %0d levels done", level_index);
        $finish;
    end

endmodule
