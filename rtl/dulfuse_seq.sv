// Read sequencer that loads the sixteen eFuses into the shadow register.

module dulfuse_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        bit_in,      // latch output BIT
    output logic        bias_en,
    output logic [15:0] sel,
    output logic        pre,
    output logic        strobe,
    output logic [15:0] data,        // shadow register
    output logic        done
);

    // TIMING
    // count runs from the edge that raises bias_en. Below 64 the bias settles
    // (1.6 us at 40 MHz), from 64 on count[5:2] is the bit and count[1:0] its cycle.
    localparam logic [6:0] WAIT_LAST = 7'd63;
    localparam logic [1:0] CYCLE_PRE = 2'd0;
    localparam logic [1:0] CYCLE_SETTLE = 2'd2;
    localparam logic [1:0] CYCLE_STROBE = 2'd3;

    logic [6:0] count;
    logic       start_last;
    logic       closing;     // last bit captured, bias still on
    logic       launch;
    logic       reading;

    // Start detection
    assign launch  = start && !start_last && !bias_en;
    assign reading = bias_en && count[6];

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_last <= 1'b0;
            closing    <= 1'b0;
            count      <= '0;
            bias_en    <= 1'b0;
            sel        <= '0;
            pre        <= 1'b0;
            strobe     <= 1'b0;
            data       <= '0;
            done       <= 1'b0;
        end else begin
            start_last <= start;

            if (launch) begin
                bias_en <= 1'b1;
                done    <= 1'b0;
                count   <= '0;
            end else if (closing) begin
                // EN clears the SR latch, so it falls one cycle after the last capture
                // to give that capture its hold time.
                closing <= 1'b0;
                bias_en <= 1'b0;
                done    <= 1'b1;
            end else if (bias_en) begin
                count <= count + 7'd1;

                // First bit after bias settling
                if (count == WAIT_LAST) begin
                    sel <= 16'd1;
                    pre <= 1'b1;
                end

                // Per-bit cycles
                if (reading) begin
                    case (count[1:0])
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
