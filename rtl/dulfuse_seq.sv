// Read sequencer that loads the sixteen eFuses into the shadow register.

module dulfuse_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  mode,        // sampled on the launching edge
    input  logic        bit_in,      // latch output BIT
    output logic        bias_en,
    output logic        tap_lo,      // MR0, 2-unit reference tap
    output logic        tap_nom,     // normal read, 4-unit tap
    output logic        tap_hi,      // MR1, 8-unit tap
    output logic [15:0] sel,
    output logic        pre,
    output logic        strobe,
    output logic [15:0] data,        // shadow register
    output logic        done,
    output logic        err,         // launched with no mode, nothing read
    output logic        prog_en,     // program driver, held off
    output logic [15:0] prog_sel     // program sinks, held off
);

    // MODES
    localparam logic [1:0] MODE_NORMAL = 2'b00;
    localparam logic [1:0] MODE_MR0 = 2'b01;
    localparam logic [1:0] MODE_MR1 = 2'b10;
    localparam logic [1:0] MODE_NONE = 2'b11;

    // TIMING
    // The bias gets BIAS_WAIT cycles from the edge that raises bias_en: 525 ns, the fewest
    // that cover twice its slowest start-up (260 ns, extracted core at sf_hot). Then each bit
    // takes four cycles, and phase is the cycle.
    localparam int BIAS_WAIT = 21;
    localparam int WAIT_BITS = $clog2(BIAS_WAIT + 1);
    localparam logic [WAIT_BITS-1:0] WAIT_LAST = WAIT_BITS'(BIAS_WAIT - 1);
    localparam logic [1:0] CYCLE_PRE = 2'd0;
    localparam logic [1:0] CYCLE_SETTLE = 2'd2;
    localparam logic [1:0] CYCLE_STROBE = 2'd3;

    logic [WAIT_BITS-1:0] settle;
    logic [1:0]           phase;
    logic                 start_last;
    logic                 closing;   // last bit captured, bias still on
    logic                 launch;
    logic                 reading;

    // PROGRAM PATH
    // Nothing is programmed from this sequencer, so the driver and every sink stay off.
    assign prog_en  = 1'b0;
    assign prog_sel = '0;

    // Start detection
    assign launch  = start && !start_last && !bias_en;
    assign reading = sel != '0;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_last <= 1'b0;
            closing    <= 1'b0;
            settle     <= '0;
            phase      <= '0;
            bias_en    <= 1'b0;
            tap_lo     <= 1'b0;
            tap_nom    <= 1'b0;
            tap_hi     <= 1'b0;
            sel        <= '0;
            pre        <= 1'b0;
            strobe     <= 1'b0;
            data       <= '0;
            done       <= 1'b0;
            err        <= 1'b0;
        end else begin
            start_last <= start;

            if (launch && mode == MODE_NONE) begin
                err  <= 1'b1;
                done <= 1'b1;
            end else if (launch) begin
                bias_en <= 1'b1;
                tap_lo  <= mode == MODE_MR0;
                tap_nom <= mode == MODE_NORMAL;
                tap_hi  <= mode == MODE_MR1;
                done    <= 1'b0;
                err     <= 1'b0;
                settle  <= '0;
                phase   <= '0;
            end else if (closing) begin
                // EN clears the SR latch, so it falls one cycle after the last capture
                // to give that capture its hold time.
                closing <= 1'b0;
                bias_en <= 1'b0;
                tap_lo  <= 1'b0;
                tap_nom <= 1'b0;
                tap_hi  <= 1'b0;
                done    <= 1'b1;
            end else if (bias_en) begin
                // First bit after bias settling
                if (!reading) begin
                    settle <= settle + 1'b1;
                    if (settle == WAIT_LAST) begin
                        sel <= 16'd1;
                        pre <= 1'b1;
                    end
                end

                // Per-bit cycles
                if (reading) begin
                    phase <= phase + 2'd1;
                    case (phase)
                        CYCLE_PRE:    pre <= 1'b0;
                        CYCLE_SETTLE: strobe <= 1'b1;
                        CYCLE_STROBE: begin
                            // The edge that ends the strobe cycle captures BIT, never
                            // strobe's own rising edge, which would store the previous bit.
                            strobe <= 1'b0;
                            data   <= {bit_in, data[15:1]};
                            sel    <= sel << 1;
                            pre    <= !sel[15];
                            closing <= sel[15];
                        end
                        default: ;
                    endcase
                end
            end
        end
    end

endmodule
