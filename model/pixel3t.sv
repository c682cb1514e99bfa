// Real-number model of the bench 3T pixel and its photodiode.
`timescale 1ns / 1ps

module pixel3t (
    input  real  iph,  // A, photocurrent
    input  logic sel,
    input  logic rst,
    output real  col
);

    localparam real Q = 1.602176634e-19;
    localparam real K = 1.380649e-23;
    localparam real STEP = 10e-9;  // s, time step of the charge law
    localparam real MOST = 0.5e-3; // V, largest move in one sub-step of the reset

    // PARAMETERS
    // Lines "pixel.NAME VALUE" of +pixel_params=FILE, and the follower's
    // transfer as lines "PD COL" of +follower=FILE.
    real vdd          = 1.8;
    real temp         = 27.0;
    real c0           = 10e-15;    // F at v0 of reverse bias
    real v0           = 1.0;
    real phi          = 0.7;       // V, built-in potential
    real vclamp       = 0.1;       // V, the charge law holds C(vclamp) below it
    real area         = 100.0;     // um2
    real dark_density = 363.4e-17; // A/um2 at 27 C, doubling every 8 C
    real c_extra0     = 0.0;       // F, reset, follower and select devices on the photodiode
    real c_extra1     = 0.0;       // F/V
    real c_extra2     = 0.0;       // F/V2
    real leak0        = 0.0;       // A, leakage off the photodiode with the reset off
    real leak_slope   = 0.0;       // A/V
    real i_spec       = 1e-6;      // A, reset device specific current
    real v_pinch      = 1.0;       // V, reset device pinch-off, source-referred
    real slope0       = 1.4;       // subthreshold slope factor at v_mid
    real slope1       = 0.0;       // its change per V of source
    real v_mid        = 1.3;
    real c_gate       = 0.0;       // F, reset gate to photodiode
    real noise_on     = 0.0;
    integer seed      = 7;

    real follower_pd[0:511];
    real follower_col[0:511];
    integer follower_count = 0;

    // STATE
    real pd;  // V, photodiode in the selected state

    initial begin : load
        integer file, count;
        string name, path;
        real value, x, y;
        pd = 1.0;
        col = 0.0;
        if ($value$plusargs("pixel_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "pixel: cannot open %0s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count == 2) set_parameter(name, value);
                else if (count > 0) $fatal(1, "pixel: unreadable line in %0s", path);
            end
            $fclose(file);
        end
        if ($value$plusargs("follower=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "pixel: cannot open %0s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%f %f\n", x, y);
                if (count == 2) begin
                    if (follower_count > 511) $fatal(1, "pixel: follower table too long");
                    if (follower_count > 0 && x <= follower_pd[follower_count - 1])
                        $fatal(1, "pixel: follower table must rise in pd");
                    follower_pd[follower_count] = x;
                    follower_col[follower_count] = y;
                    follower_count = follower_count + 1;
                end else if (count > 0) $fatal(1, "pixel: unreadable line in %0s", path);
            end
            $fclose(file);
        end
        if (follower_count < 2) $fatal(1, "pixel: no follower table (+follower=FILE)");
        if ($value$plusargs("pixel_seed=%d", seed)) ;
    end

    task automatic set_parameter(input string name, input real value);
        if (name == "pixel.vdd")               vdd = value;
        else if (name == "pixel.temp")         temp = value;
        else if (name == "pixel.c0")           c0 = value;
        else if (name == "pixel.v0")           v0 = value;
        else if (name == "pixel.phi")          phi = value;
        else if (name == "pixel.vclamp")       vclamp = value;
        else if (name == "pixel.area")         area = value;
        else if (name == "pixel.dark_density") dark_density = value;
        else if (name == "pixel.c_extra0")     c_extra0 = value;
        else if (name == "pixel.c_extra1")     c_extra1 = value;
        else if (name == "pixel.c_extra2")     c_extra2 = value;
        else if (name == "pixel.leak0")        leak0 = value;
        else if (name == "pixel.leak_slope")   leak_slope = value;
        else if (name == "pixel.i_spec")       i_spec = value;
        else if (name == "pixel.v_pinch")      v_pinch = value;
        else if (name == "pixel.slope0")       slope0 = value;
        else if (name == "pixel.slope1")       slope1 = value;
        else if (name == "pixel.v_mid")        v_mid = value;
        else if (name == "pixel.c_gate")       c_gate = value;
        else if (name == "pixel.noise_on")     noise_on = value;
        else if (name.substr(0, 5) == "pixel.") $fatal(1, "pixel: unknown parameter %0s", name);
    endtask

    // PHOTODIODE CHARGE LAW
    // C(V) = C0 ((V0 + phi) / (V + phi))^(1/3), held at C(vclamp) below vclamp
    function automatic real capacitance(input real v);
        real held;
        held = (v > vclamp) ? v : vclamp;
        return c0 * $pow((v0 + phi) / (held + phi), 1.0 / 3.0)
               + c_extra0 + c_extra1 * v + c_extra2 * v * v;
    endfunction

    function automatic real thermal_voltage();
        return K * (temp + 273.15) / Q;
    endfunction

    function automatic real dark_current();
        return area * dark_density * $pow(2.0, (temp - 27.0) / 8.0);
    endfunction

    // SOFT RESET
    // Gate and drain at vdd, so the device conducts in weak inversion from its
    // source, the photodiode: I = Is ln^2(1 + exp((VP - V) / (2 m UT))).
    function automatic real reset_current(input real v);
        real ut, m;
        ut = K * (temp + 273.15) / Q;
        m = slope0 + slope1 * (v - v_mid);
        return i_spec * $pow($ln(1.0 + $exp((v_pinch - v) / (2.0 * m * ut))), 2.0);
    endfunction

    function automatic real net_current(input real v, input logic reset_on);
        real current;
        current = -iph - dark_current() - leak0 - leak_slope * v;
        if (reset_on) current = current + reset_current(v);
        return current;
    endfunction

    // NOISE DRAWS
    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Electrons in one step: Poisson for a small mean, Gaussian for a large one
    function automatic real electrons(input real mean);
        real limit, product;
        integer count;
        if (mean > 30.0) return $floor(mean + $sqrt(mean) * gaussian() + 0.5);
        limit = $exp(-mean);
        product = 1.0;
        count = -1;
        do begin
            count = count + 1;
            product = product * (($unsigned($random(seed)) + 1.0) / 4294967297.0);
        end while (product > limit);
        return count;
    endfunction

    // Level after a charge is put on the node, by the midpoint of the charge law,
    // so that the gate's two kicks cancel in charge as they do in the transistors.
    function automatic real kick(input real v, input real charge);
        real move;
        move = charge / capacitance(v);
        move = charge / capacitance(v + 0.5 * move);
        move = charge / capacitance(v + 0.5 * move);
        return v + move;
    endfunction

    // INTEGRATION
    // The reset's current falls by e for every m UT that the photodiode rises,
    // so a step is cut into sub-steps that move it by at most MOST. The charge
    // that the reset gives and the charge that the node loses are summed.
    task automatic integrate(inout real v, input real span, input logic reset_on,
                             inout real charge_in, inout real charge_out);
        real left, dt, slope, half;
        left = span;
        while (left > 0.0) begin
            slope = net_current(v, reset_on) / capacitance(v);
            dt = left;
            if ($abs(slope) * dt > MOST) dt = MOST / $abs(slope);
            half = v + 0.5 * dt * slope;
            if (reset_on) charge_in = charge_in + dt * reset_current(half);
            charge_out = charge_out + dt * (iph + dark_current() + leak0 + leak_slope * half);
            v = v + dt * net_current(half, reset_on) / capacitance(half);
            left = left - dt;
        end
    endtask

    // Shot noise of the photocurrent and dark current, and of the reset's own
    // charge, whose memory of the level before it makes the soft reset's kT/2C.
    task automatic advance(input real span, input logic reset_on);
        real charge_in, charge_out, mean;
        charge_in = 0.0;
        charge_out = 0.0;
        integrate(pd, span, reset_on, charge_in, charge_out);
        if (noise_on != 0.0) begin
            mean = (iph + dark_current()) * span / Q;
            pd = pd - (electrons(mean) - mean) * Q / capacitance(pd);
            if (reset_on) begin
                mean = charge_in / Q;
                pd = pd + (electrons(mean) - mean) * Q / capacitance(pd);
            end
        end
    endtask

    // CHARGE BALANCE
    // One row of the charge law from level, without touching the pixel's state:
    // the reset runs from reset_at for reset_length (s), with the gate's kicks.
    task automatic row_charges(input real level, input real period, input real reset_at,
                               input real reset_length, output real charge_in, output real charge_out);
        real v;
        v = level;
        charge_in = 0.0;
        charge_out = 0.0;
        integrate(v, reset_at, 1'b0, charge_in, charge_out);
        v = kick(v, c_gate * vdd);
        integrate(v, reset_length, 1'b1, charge_in, charge_out);
        v = kick(v, -c_gate * vdd);
        integrate(v, period - reset_at - reset_length, 1'b0, charge_in, charge_out);
    endtask

    real last_time = 0.0;  // s, where pd was last brought up to date

    task automatic catch_up(input logic reset_on);
        advance($realtime * 1e-9 - last_time, reset_on);
        last_time = $realtime * 1e-9;
    endtask

    // One row of the charge law from v at the phase point, with the column where
    // s1 and s2 open (s after it), without touching the pixel's state.
    task automatic row_map(inout real v, input real period, input real reset_at, input real reset_length,
                           input real s1_at, input real s2_at, output real col1, output real col2);
        real charge_in, charge_out;
        charge_in = 0.0;
        charge_out = 0.0;
        integrate(v, s1_at, 1'b0, charge_in, charge_out);
        col1 = follower(v);
        integrate(v, reset_at - s1_at, 1'b0, charge_in, charge_out);
        v = kick(v, c_gate * vdd);
        integrate(v, reset_length, 1'b1, charge_in, charge_out);
        v = kick(v, -c_gate * vdd);
        integrate(v, s2_at - reset_at - reset_length, 1'b0, charge_in, charge_out);
        col2 = follower(v);
        integrate(v, period - s2_at, 1'b0, charge_in, charge_out);
    endtask

    // RESET GATE
    // The charge law is brought up to each edge first, and the edge then puts
    // c_gate vdd on the photodiode or takes it off.
    always @(posedge rst) begin
        catch_up(1'b0);
        pd = kick(pd, c_gate * vdd);
    end

    always @(negedge rst) begin
        catch_up(1'b1);
        pd = kick(pd, -c_gate * vdd);
    end

    // SOURCE FOLLOWER
    // The column follows the photodiode through the table while the pixel is
    // selected, and keeps its last level otherwise.
    function automatic real follower(input real v);
        integer low, high, middle;
        if (v <= follower_pd[0]) return follower_col[0];
        if (v >= follower_pd[follower_count - 1]) return follower_col[follower_count - 1];
        low = 0;
        high = follower_count - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (follower_pd[middle] <= v) low = middle;
            else high = middle;
        end
        return follower_col[low] + (follower_col[high] - follower_col[low])
               * (v - follower_pd[low]) / (follower_pd[high] - follower_pd[low]);
    endfunction

    // The steps fall half a step off the 50 ns clock edges, so a sample taken
    // on an edge never races the update.
    initial begin
        #(STEP * 0.5e9);
        forever begin
            catch_up(rst);
            if (sel) col = follower(pd);
            #(STEP * 1e9);
        end
    end

    task automatic set_level(input real level);
        catch_up(rst);
        pd = level;
        if (sel) col = follower(pd);
    endtask

endmodule
