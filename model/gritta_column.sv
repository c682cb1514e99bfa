// Real-number model of the Gritta column, timed by its own sequencer RTL.
`timescale 1ns / 1ps

module gritta_column (
    input  real        col,
    output real        out,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] trim,
    output logic       pix_sel,
    output logic       pix_rst,
    output logic [1:0] phase
);

    // PARAMETERS
    // Defaults are the ideal column. A parameter file given as +column_params=FILE
    // holds lines "column.NAME VALUE" taken from block simulations.
    real c1              = 1e-12;  // F, C1 with its wiring
    real c2              = 1e-12;  // F, C2 with its wiring and XCBAL
    real c_in            = 0.0;    // F, buffer input and selector, on the C2 side in SHARE
    real pedestal1       = 0.0;    // V, h1 - col after s1 opens, at col = 0
    real pedestal1_slope = 0.0;    // per V of col
    real pedestal2       = 0.0;    // V, same for C2
    real pedestal2_slope = 0.0;
    real share_step      = 0.0;    // V, shared level less the charge-sharing law
    real gain            = 1.0;    // buffer gain from in to out
    real offset          = 0.0;    // V, buffer offset at the centre of the trim range
    real trim_step       = 0.8e-3; // V per code
    real noise_on        = 0.0;    // 1 adds the noise draws below
    real sample_sigma    = 0.0;    // V rms, one sample of the column with kT/C
    real sample_rho      = 0.0;    // correlation of the v1 and v2 samples
    real read_sigma      = 0.0;    // V rms, one buffer read of v1 or v2
    real read_rho        = 0.0;    // correlation of the v1 and v2 reads
    real share_sigma     = 0.0;    // V rms, the DC-level read with the share switch
    integer seed         = 1;

    logic s1, s2, share, rd1, rd2, load_en;

    sequencer timing (
        .clk(clk), .rst_n(rst_n), .start(start),
        .s1(s1), .s2(s2), .share(share), .rd1(rd1), .rd2(rd2),
        .pix_sel(pix_sel), .pix_rst(pix_rst), .load_en(load_en), .phase(phase)
    );

    // PARAMETER FILE
    initial begin : load
        integer file, count;
        string name;
        real value;
        string path;
        if ($value$plusargs("column_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model: cannot open %0s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count == 2) set_parameter(name, value);
                else if (count > 0) $fatal(1, "model: unreadable line in %0s", path);
            end
            $fclose(file);
        end
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
    end

    task automatic set_parameter(input string name, input real value);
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
        else if (name == "column.noise_on")        noise_on = value;
        else if (name == "column.sample_sigma")    sample_sigma = value;
        else if (name == "column.sample_rho")      sample_rho = value;
        else if (name == "column.read_sigma")      read_sigma = value;
        else if (name == "column.read_rho")        read_rho = value;
        else if (name == "column.share_sigma")     share_sigma = value;
        else if (name.substr(0, 6) == "column.") $fatal(1, "model: unknown parameter %0s", name);
    endtask

    // NOISE DRAWS
    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    real noise1, noise2, read1, read2, read_dc;

    task automatic draw_row_noise();
        real z1, z2, z3, z4;
        z1 = gaussian(); z2 = gaussian(); z3 = gaussian(); z4 = gaussian();
        noise1  = noise_on * sample_sigma * z1;
        noise2  = noise_on * sample_sigma * (sample_rho * z1 + $sqrt(1.0 - sample_rho * sample_rho) * z2);
        read1   = noise_on * read_sigma * z3;
        read2   = noise_on * read_sigma * (read_rho * z3 + $sqrt(1.0 - read_rho * read_rho) * z4);
        read_dc = noise_on * share_sigma * gaussian();
    endtask

    initial begin
        noise1 = 0.0; noise2 = 0.0; read1 = 0.0; read2 = 0.0; read_dc = 0.0;
    end

    // SAMPLES
    // A closed switch makes its held node follow the column. Opening it leaves
    // the column plus its pedestal, which the bootstrap makes linear in col.
    real h1, h2, held1, held2;
    logic shared;

    initial begin
        held1 = 0.0; held2 = 0.0; shared = 1'b0;
    end

    always @(posedge s1) draw_row_noise();

    always @(negedge s1) held1 = col + pedestal1 + pedestal1_slope * col + noise1;
    always @(negedge s2) held2 = col + pedestal2 + pedestal2_slope * col + noise2;

    // CHARGE SHARING
    // The buffer input was charged to v2 through rd2, so it shares on the C2 side.
    always @(posedge share) begin
        held1 = (c1 * held1 + (c2 + c_in) * held2) / (c1 + c2 + c_in) + share_step;
        held2 = held1;
    end

    always @* begin
        h1 = s1 ? col : held1;
        h2 = s2 ? col : held2;
    end

    // BUFFER
    real in, read_noise;

    always @* begin
        if (rd1)      in = h1;
        else if (rd2) in = h2;
        else          in = 0.0;
        if (share)         read_noise = read_dc;
        else if (rd1 && !s1) read_noise = read1;
        else if (rd2 && !s2) read_noise = read2;
        else               read_noise = 0.0;
        out = gain * in + offset + trim_step * (trim - 15.5) + read_noise;
    end

endmodule
