// Row sequencer of the Gritta column, making the switch phases from a 10 MHz clock.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       s1,
    output logic       s2,
    output logic       share,
    output logic       rd1,
    output logic       rd2,
    output logic       pix_sel,
    output logic       pix_rst,
    output logic       load_en,
    output logic [1:0] phase
);

    // ROW TIMING
    // Cycles are counted from the first cycle of the row, and each output
    // changes on the clock edge that begins the cycle named here.
    localparam int S1_END      = 10;
    localparam int RST_BEGIN   = 11;
    localparam int RST_END     = 21;
    localparam int RD1_END     = 24;
    localparam int S2_BEGIN    = 25;
    localparam int S2_END      = 35;
    localparam int SHARE_BEGIN = 45;
    localparam int ROW_END     = 55;

    localparam logic [1:0] SHOW_IDLE = 2'd0;
    localparam logic [1:0] SHOW_V1   = 2'd1;
    localparam logic [1:0] SHOW_V2   = 2'd2;
    localparam logic [1:0] SHOW_DC   = 2'd3;

    logic [5:0] next_cycle;  // row cycle that the coming edge begins
    logic       begin_row;

    // pix_sel also serves as the busy flag, because it is high from the first
    // cycle of the row to its end. A start is taken again from the edge that
    // ends cycle 55.
    assign begin_row = start && !pix_sel;

    // CYCLE COUNTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            next_cycle <= '0;
        else if (pix_sel)
            next_cycle <= next_cycle + 6'd1;
        else
            next_cycle <= {5'd0, start};
    end

    // OUTPUT REGISTERS
    // Every output register holds its own value between its edges. Decoded
    // straight from the counter, pix_sel and load_en would get the same logic
    // and Yosys would merge them into one flip-flop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1      <= 1'b0;
            s2      <= 1'b0;
            share   <= 1'b0;
            rd1     <= 1'b0;
            rd2     <= 1'b0;
            pix_sel <= 1'b0;
            pix_rst <= 1'b0;
            load_en <= 1'b0;
            phase   <= SHOW_IDLE;
        end else if (begin_row) begin
            s1      <= 1'b1;
            rd1     <= 1'b1;
            pix_sel <= 1'b1;
            load_en <= 1'b1;
        end else if (pix_sel) begin
            case (next_cycle)
                S1_END:      s1 <= 1'b0;
                RST_BEGIN:   begin pix_rst <= 1'b1; phase <= SHOW_V1; end
                RST_END:     pix_rst <= 1'b0;
                RD1_END:     begin rd1 <= 1'b0; phase <= SHOW_IDLE; end
                S2_BEGIN:    begin s2 <= 1'b1; rd2 <= 1'b1; end
                S2_END:      begin s2 <= 1'b0; phase <= SHOW_V2; end
                SHARE_BEGIN: begin share <= 1'b1; phase <= SHOW_DC; end
                ROW_END: begin
                    share   <= 1'b0;
                    rd2     <= 1'b0;
                    pix_sel <= 1'b0;
                    load_en <= 1'b0;
                    phase   <= SHOW_IDLE;
                end
                default: ;
            endcase
        end
    end

endmodule
