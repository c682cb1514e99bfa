// Self-checking bench of the row sequencer inside the real-number column model.
`timescale 1ns / 1ps

module rtl_bench;

    localparam real CYCLE     = 100.0;  // ns, 10 MHz clock
    localparam int  WATCHDOG  = 20000;  // cycles, well past the whole stimulus
    localparam real TOLERANCE = 1e-6;   // V, on every level of out
    localparam int  PRINTED   = 40;     // failures printed in full

    // OUTPUT INDICES
    localparam int S1      = 9;
    localparam int S2      = 8;
    localparam int SHARE   = 7;
    localparam int RD1     = 6;
    localparam int RD2     = 5;
    localparam int PIX_SEL = 4;
    localparam int PIX_RST = 3;
    localparam int LOAD_EN = 2;

    // DEVICE UNDER TEST
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [4:0] trim  = 5'd16;
    real        col   = 0.3;
    real        out;
    logic       pix_sel, pix_rst;
    logic [1:0] phase;

    gritta_column dut (
        .col(col), .out(out), .clk(clk), .rst_n(rst_n), .start(start), .trim(trim),
        .pix_sel(pix_sel), .pix_rst(pix_rst), .phase(phase)
    );

    always #(CYCLE / 2) clk = ~clk;

    logic [9:0] seen;
    assign seen = {dut.timing.s1, dut.timing.s2, dut.timing.share, dut.timing.rd1, dut.timing.rd2,
                   pix_sel, pix_rst, dut.timing.load_en, phase};

    function automatic string output_name(input int index);
        case (index)
            S1:      return "s1";
            S2:      return "s2";
            SHARE:   return "share";
            RD1:     return "rd1";
            RD2:     return "rd2";
            PIX_SEL: return "pix_sel";
            PIX_RST: return "pix_rst";
            LOAD_EN: return "load_en";
            1:       return "phase[1]";
            default: return "phase[0]";
        endcase
    endfunction

    // CHECK COUNTS
    int  checks   = 0;
    int  failures = 0;
    logic armed   = 1'b0;  // set by the first reset

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED)
            $display("FAIL at %0d ns: %0s", $time, message);
        else if (failures == PRINTED + 1)
            $display("further failures are counted and not printed");
    endtask

    task automatic check(input logic ok, input string message);
        checks++;
        if (ok !== 1'b1) fail(message);
    endtask

    task automatic check_bits(input string name, input logic [1:0] value, input logic [1:0] expected,
                              input string where);
        checks++;
        if (value !== expected)
            fail($sformatf("%0s %0s: expected %b, seen %b", name, where, expected, value));
    endtask

    task automatic check_level(input string name, input real value, input real expected);
        checks++;
        if (!(value - expected <= TOLERANCE && expected - value <= TOLERANCE))
            fail($sformatf("%0s on out: expected %.7f V, seen %.7f V", name, expected, value));
    endtask

    // MODEL PARAMETERS
    // The bench reads the model's parameter file on its own and works out
    // every level from the column's law, so a parsing or arithmetic slip in
    // the model shows up as a level failure.
    real c1 = 1e-12, c2 = 1e-12, c_in = 0.0;
    real pedestal1 = 0.0, pedestal1_slope = 0.0, pedestal2 = 0.0, pedestal2_slope = 0.0;
    real share_step = 0.0, gain = 1.0, offset = 0.0, trim_step = 0.8e-3;

    initial begin : parameters
        string path, name;
        real value;
        integer file, count;
        if ($value$plusargs("column_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "bench: cannot open %0s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count == 2) begin
                    if (name == "column.c1")                   c1 = value;
                    else if (name == "column.c2")              c2 = value;
                    else if (name == "column.c_in")            c_in = value;
                    else if (name == "column.pedestal1")       pedestal1 = value;
                    else if (name == "column.pedestal1_slope") pedestal1_slope = value;
                    else if (name == "column.pedestal2")       pedestal2 = value;
                    else if (name == "column.pedestal2_slope") pedestal2_slope = value;
                    else if (name == "column.share_step")      share_step = value;
                    else if (name == "column.gain")            gain = value;
                    else if (name == "column.offset")          offset = value;
                    else if (name == "column.trim_step")       trim_step = value;
                    else $fatal(1, "bench: %0s has no expected value in this bench", name);
                end else if (count > 0) begin
                    $fatal(1, "bench: unreadable line in %0s", path);
                end
            end
            $fclose(file);
        end
    end

    // REFERENCE MODEL
    // Written from the row table. Cycles are counted from the edge that takes
    // start, and a span "0 to 10" is asserted on edge 0 and released on edge 10.
    // The row ends on the edge of cycle 55, and a start is taken again from
    // the edge after it, so even back-to-back rows keep a cycle between share
    // and the next s1.
    localparam int ROW_END = 55;

    int  row_cycle = -1;          // cycle begun by the last edge, -1 between rows
    int  rows_begun = 0;
    real row_begin = -1.0;        // ns, edge that took start
    real previous_begin = -1.0;   // ns, the row before, -1 after a reset
    real plan_before = 0.5, plan_after = 0.5;  // column levels of the coming row
    real row_before, row_after;   // column levels of the running row
    real reset_level = 1.3;       // V, column while pix_rst is asserted
    real idle_level = 0.3;        // V, floating column between rows

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            row_cycle = -1;
            row_begin = -1.0;
        end else if (row_cycle >= 0) begin
            row_cycle = row_cycle + 1;
            if (row_cycle == ROW_END) row_cycle = -1;
        end else if (start) begin
            row_cycle = 0;
            rows_begun++;
            previous_begin = row_begin;
            row_begin = $realtime;
            row_before = plan_before;
            row_after = plan_after;
        end
    end

    function automatic logic inside_span(input int cycle, input int first, input int last);
        return cycle >= first && cycle < last;
    endfunction

    function automatic logic [9:0] expected_outputs(input int cycle);
        logic [9:0] value;
        value = '0;
        if (cycle >= 0) begin
            value[S1]      = inside_span(cycle, 0, 10);
            value[PIX_RST] = inside_span(cycle, 11, 21);
            value[RD1]     = inside_span(cycle, 0, 24);
            value[S2]      = inside_span(cycle, 25, 35);
            value[RD2]     = inside_span(cycle, 25, 55);
            value[SHARE]   = inside_span(cycle, 45, 55);
            value[PIX_SEL] = inside_span(cycle, 0, 55);
            value[LOAD_EN] = inside_span(cycle, 0, 55);
            if (inside_span(cycle, 11, 24))      value[1:0] = 2'd1;
            else if (inside_span(cycle, 35, 45)) value[1:0] = 2'd2;
            else if (inside_span(cycle, 45, 55)) value[1:0] = 2'd3;
        end
        return value;
    endfunction

    // Pairs that must not overlap and must be a cycle apart: s1 with pix_rst,
    // s2 and share, s2 with share and pix_rst, pix_rst with share, rd1 with rd2
    function automatic int pair_first(input int pair);
        case (pair)
            0, 1, 2: return S1;
            3, 4:    return S2;
            5:       return PIX_RST;
            default: return RD1;
        endcase
    endfunction

    function automatic int pair_second(input int pair);
        case (pair)
            0:       return PIX_RST;
            1:       return S2;
            2, 3, 5: return SHARE;
            4:       return PIX_RST;
            default: return RD2;
        endcase
    endfunction

    localparam int PAIRS = 7;

    // EDGE TIMES
    real clock_edge = -1.0;  // ns, last rising clock edge
    real reset_edge = -1.0;  // ns, last assertion of rst_n
    real fell [10];
    logic [9:0] last_seen;

    initial for (int i = 0; i < 10; i++) fell[i] = -1e9;

    always @(posedge clk) clock_edge = $realtime;
    always @(negedge rst_n) reset_edge = $realtime;

    // Every change of an output must fall on a clock edge or on the reset.
    always @(seen) begin
        if (armed) begin
            for (int i = 0; i < 10; i++) begin
                if (seen[i] !== last_seen[i]) begin
                    checks++;
                    if ($realtime != clock_edge && $realtime != reset_edge)
                        fail($sformatf("%0s toggled away from a clock or reset edge", output_name(i)));
                    if (last_seen[i] === 1'b1 && seen[i] === 1'b0) fell[i] = $realtime;
                end
            end
        end
        last_seen = seen;
    end

    // CYCLE CHECKER
    logic [9:0] sampled = '0;

    always @(posedge clk) begin
        #1;
        if (armed) begin : compare
            logic [9:0] expected;
            logic [9:0] rose;
            string where;
            expected = expected_outputs(row_cycle);
            if (row_cycle < 0) where = "between rows";
            else where = $sformatf("in row cycle %0d", row_cycle);
            for (int i = 2; i < 10; i++)
                check_bits(output_name(i), {1'b0, seen[i]}, {1'b0, expected[i]}, where);
            check_bits("phase", seen[1:0], expected[1:0], where);

            rose = seen & ~sampled;
            for (int pair = 0; pair < PAIRS; pair++) begin
                int first, second;
                first = pair_first(pair);
                second = pair_second(pair);
                if (rose[first])
                    check(!seen[second] && $realtime - 1.0 - fell[second] >= CYCLE,
                          $sformatf("%0s rose less than a cycle after %0s fell", output_name(first),
                                    output_name(second)));
                if (rose[second])
                    check(!seen[first] && $realtime - 1.0 - fell[first] >= CYCLE,
                          $sformatf("%0s rose less than a cycle after %0s fell", output_name(second),
                                    output_name(first)));
            end
            sampled = seen;
        end
    end

    // UNKNOWN OUTPUTS
    always @(clk or seen or out) begin
        if (armed) begin
            checks++;
            if ($isunknown(seen)) fail($sformatf("unknown output: %b", seen));
            checks++;
            if (out != out) fail("out is not a number");
        end
    end

    // ROW TABLE RULES
    real s2_open = -1.0;       // ns, s2 falling in this row
    real reset_released = -1.0; // ns, pix_rst falling in the last row
    int  rows_seen = 0;
    int  integration_checks = 0;

    always @(posedge pix_sel) if (armed) begin
        rows_seen++;
        s2_open = -1.0;
    end

    always @(negedge dut.timing.s2) if (armed && rst_n) begin
        s2_open = $realtime;
        #1 check(pix_sel === 1'b1, "pix_sel released together with s2");
    end

    always @(negedge pix_sel) if (armed && rst_n)
        check(s2_open >= 0.0 && $realtime - s2_open == 20 * CYCLE,
              $sformatf("pix_sel falls 2000 ns after s2 opens: seen %0.1f ns", $realtime - s2_open));

    always @(negedge pix_rst) if (armed && rst_n) reset_released = $realtime;

    always @(negedge rst_n) reset_released = -1.0;

    // The pixel integrates from the end of its soft reset to the next s1 opening.
    always @(negedge dut.timing.s1) if (armed && rst_n && reset_released >= 0.0 && previous_begin >= 0.0) begin
        real period, integration;
        period = row_begin - previous_begin;
        integration = $realtime - reset_released;
        integration_checks++;
        check(integration == period - 11 * CYCLE,
              $sformatf("integration time: expected %0.1f ns for a %0.1f ns period, seen %0.1f ns",
                        period - 11 * CYCLE, period, integration));
    end

    // COLUMN WAVEFORM
    // The column moves inside each phase, so a sample taken on the wrong edge
    // gives the wrong level.
    always @(posedge clk) begin
        #20;
        if (row_cycle < 0)       col = idle_level;
        else if (row_cycle < 4)  col = row_before + 0.05;
        else if (row_cycle < 11) col = row_before;
        else if (row_cycle < 21) col = reset_level;
        else if (row_cycle < 25) col = row_after - 0.04;
        else if (row_cycle < 30) col = row_after + 0.03;
        else if (row_cycle < 35) col = row_after;
        else                     col = row_after - 0.02;
    end

    // LEVEL CHECKS
    function automatic real buffered(input real level);
        return gain * level + offset + trim_step * (trim - 15.5);
    endfunction

    always @(posedge clk) begin
        #80;
        if (armed && row_cycle >= 0) begin : levels
            real held1, held2, shared;
            held1 = row_before + pedestal1 + pedestal1_slope * row_before;
            held2 = row_after + pedestal2 + pedestal2_slope * row_after;
            shared = (c1 * held1 + (c2 + c_in) * held2) / (c1 + c2 + c_in) + share_step;
            if (inside_span(row_cycle, 0, 10) || inside_span(row_cycle, 25, 35))
                check_level("followed column", out, buffered(col));
            else if (inside_span(row_cycle, 11, 24))
                check_level("v1", out, buffered(held1));
            else if (inside_span(row_cycle, 35, 45))
                check_level("v2", out, buffered(held2));
            else if (inside_span(row_cycle, 45, 55))
                check_level("DC level", out, buffered(shared));
        end
    end

    // WATCHDOG
    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > WATCHDOG) $fatal(1, "watchdog: the stimulus has not ended after %0d cycles", WATCHDOG);
    end

    // STIMULUS HELPERS
    // Stimulus moves on falling clock edges and follows the reference only,
    // so a faulty sequencer cannot stall it.
    int negedges = 0;
    int start_mark = 0;

    always @(negedge clk) negedges++;

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_row_cycle(input int cycle);
        do @(negedge clk); while (row_cycle != cycle);
    endtask

    task automatic wait_between_rows();
        do @(negedge clk); while (row_cycle >= 0);
    endtask

    // Next start a whole number of cycles after the last one
    task automatic wait_period(input int period);
        while (negedges - start_mark < period) @(negedge clk);
    endtask

    task automatic row(input real level1, input real level2, input logic [4:0] code, input int held);
        plan_before = level1;
        plan_after = level2;
        trim = code;
        start = 1'b1;
        start_mark = negedges;
        wait_cycles(held);
        start = 1'b0;
    endtask

    task automatic check_idle(input string when);
        for (int i = 2; i < 10; i++)
            check_bits(output_name(i), {1'b0, seen[i]}, 2'b00, when);
        check_bits("phase", seen[1:0], 2'b00, when);
    endtask

    // Reset in the given row cycle, 30 ns after its edge, with start pulses
    // while it is held.
    task automatic reset_in_row(input int cycle);
        wait_row_cycle(cycle - 1);
        #80 rst_n = 1'b0;
        #0.001 check_idle($sformatf("at once after a reset in row cycle %0d", cycle));
        wait_cycles(3);
        start = 1'b1;
        wait_cycles(4);
        start = 1'b0;
        wait_cycles(12);
        #20 rst_n = 1'b1;
        check_idle("after the reset");
    endtask

    // STIMULUS
    localparam int PERIOD = 211;  // cycles, 21.1 us for 20 us of integration

    initial begin : stimulus
        // First reset
        #20 rst_n = 1'b0;
        #0.001 armed = 1'b1;
        check_idle("at once after the first reset");
        wait_cycles(3);
        #20 rst_n = 1'b1;
        wait_cycles(5);

        // Rows every 21.1 us, start of one cycle, trim codes 16, 0 and 31
        row(0.55, 0.40, 5'd16, 1);
        wait_period(PERIOD);
        row(0.50, 0.62, 5'd0, 1);
        wait_row_cycle(30);
        start = 1'b1;  // second start in mid-row, ignored
        wait_cycles(1);
        start = 1'b0;
        wait_period(PERIOD);
        row(0.80, 0.50, 5'd31, 1);
        wait_period(PERIOD);

        // Start held over four cycles
        row(0.35, 0.36, 5'd16, 4);
        wait_period(PERIOD);
        row(0.25, 0.55, 5'd31, 3);
        wait_row_cycle(50);
        start = 1'b1;  // another in SHARE
        wait_cycles(2);
        start = 1'b0;
        wait_period(PERIOD);

        // Back to back, start held high over three rows
        row(0.60, 0.30, 5'd0, 1);
        start = 1'b1;
        wait_between_rows();
        plan_before = 0.45; plan_after = 0.70; trim = 5'd16;
        wait_between_rows();
        plan_before = 0.70; plan_after = 0.45; trim = 5'd31;
        wait_cycles(1);
        start = 1'b0;

        // A start only on the edge that ends the row is too early and is ignored
        wait_row_cycle(54);
        start = 1'b1;
        wait_cycles(1);
        start = 1'b0;
        wait_cycles(5);

        // Start re-asserted right at the end of the row
        row(0.40, 0.20, 5'd0, 1);
        wait_row_cycle(54);
        wait_cycles(1);
        row(0.20, 0.45, 5'd31, 1);

        // Long idle gap
        wait_period(1000);
        row(0.50, 0.49, 5'd16, 1);
        wait_period(PERIOD);
        row(0.52, 0.31, 5'd16, 2);
        wait_period(PERIOD);

        // Resets in S2, in SHARE and in S1, each followed by normal rows
        row(0.65, 0.35, 5'd16, 1);
        reset_in_row(30);
        wait_cycles(3);
        row(0.30, 0.60, 5'd0, 1);
        wait_period(PERIOD);
        row(0.60, 0.42, 5'd0, 1);
        reset_in_row(50);
        wait_cycles(3);
        row(0.42, 0.61, 5'd31, 1);
        wait_period(PERIOD);
        row(0.33, 0.58, 5'd16, 1);
        reset_in_row(5);

        // Reset released with start already high
        wait_cycles(2);
        rst_n = 1'b0;
        #0.001 check_idle("at once after a reset between rows");
        plan_before = 0.58; plan_after = 0.28; trim = 5'd16;
        start = 1'b1;
        wait_cycles(3);
        #20 rst_n = 1'b1;
        start_mark = negedges;
        wait_cycles(1);
        start = 1'b0;
        wait_period(PERIOD);
        row(0.28, 0.58, 5'd31, 1);
        wait_period(PERIOD);

        // Totals
        check(rows_seen == rows_begun,
              $sformatf("rows: expected %0d, seen %0d", rows_begun, rows_seen));
        check(integration_checks > 0, "no integration time was checked");
        $display("rows = %0d", rows_begun);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
