// Sequencer that reads the sixteen eFuses into the shadow register and programs and verifies them.

module dulfuse_seq #(
    parameter int PULSE_CYCLES = 400     // first program pulse, 10 us at 40 MHz
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  mode,        // sampled on the launching edge
    input  logic        prog_start,
    input  logic [15:0] prog_word,   // links to blow, sampled with the key
    input  logic [15:0] prog_key,
    input  logic        bit_in,      // latch output BIT
    output logic        bias_en,
    output logic        tap_lo,      // MR0, 2-unit reference tap
    output logic        tap_nom,     // normal read, 4-unit tap
    output logic        tap_hi,      // MR1, 8-unit tap
    output logic [15:0] sel,
    output logic        pre,
    output logic        strobe,
    output logic [15:0] data,        // shadow register; fail mask once a program ends
    output logic        done,
    output logic        err,         // a start refused
    output logic        busy,
    output logic        prog_en,     // program driver
    output logic [15:0] prog_sel     // program sinks
);

    // MODES
    localparam logic [1:0] MODE_NORMAL = 2'b00;
    localparam logic [1:0] MODE_MR0 = 2'b01;
    localparam logic [1:0] MODE_MR1 = 2'b10;
    localparam logic [1:0] MODE_NONE = 2'b11;

    // PROGRAM KEY
    // Mixed ones and zeros, so that no stuck or shorted word lines unlock the driver.
    localparam logic [15:0] PROG_KEY = 16'hC59A;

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

    // Each retry doubles the pulse; PSEL stays HOLD_CYCLES after PROG_EN falls, so that the
    // sink pulls PL down through the link before the isolation switch closes.
    localparam int RETRIES = 2;
    localparam int HOLD_CYCLES = 2;
    localparam int COUNT_BITS = $clog2(PULSE_CYCLES << RETRIES);

    typedef enum logic [2:0] {
        P_IDLE,
        P_NEXT,      // pick the next bit, or end
        P_SELECT,    // PSEL up, PROG_EN next edge
        P_PULSE,
        P_HOLD,      // PROG_EN down, PSEL up
        P_GAP,       // both down, EN next edge
        P_VERIFY     // MR1 read of the bit alone
    } prog_state_t;

    prog_state_t          state;
    logic [WAIT_BITS-1:0] settle;
    logic [1:0]           phase;
    logic                 start_last;
    logic                 prog_start_last;
    logic                 closing;   // last bit captured, bias still on
    logic                 verifying;
    logic                 verified;
    logic [15:0]          todo;
    logic [15:0]          target;    // one-hot, the bit in program
    logic [1:0]           attempt;
    logic [COUNT_BITS-1:0] count;

    logic start_edge, prog_edge, refused, launch_read, launch_prog, reading;
    logic [15:0] lowest;

    // Start detection
    assign start_edge  = start && !start_last;
    assign prog_edge   = prog_start && !prog_start_last;
    assign refused     = !busy && ((start_edge && (prog_edge || mode == MODE_NONE))
                         || (prog_edge && (mode != MODE_NORMAL || prog_key != PROG_KEY)));
    assign launch_read = !busy && start_edge && !prog_edge && mode != MODE_NONE;
    assign launch_prog = !busy && prog_edge && !start_edge && mode == MODE_NORMAL
                         && prog_key == PROG_KEY;
    assign reading     = sel != '0;
    assign lowest      = todo & (~todo + 16'd1);

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= P_IDLE;
            start_last      <= 1'b0;
            prog_start_last <= 1'b0;
            closing         <= 1'b0;
            verifying       <= 1'b0;
            verified        <= 1'b0;
            settle          <= '0;
            phase           <= '0;
            todo            <= '0;
            target          <= '0;
            attempt         <= '0;
            count           <= '0;
            bias_en         <= 1'b0;
            tap_lo          <= 1'b0;
            tap_nom         <= 1'b0;
            tap_hi          <= 1'b0;
            sel             <= '0;
            pre             <= 1'b0;
            strobe          <= 1'b0;
            data            <= '0;
            done            <= 1'b0;
            err             <= 1'b0;
            busy            <= 1'b0;
            prog_en         <= 1'b0;
            prog_sel        <= '0;
        end else begin
            start_last      <= start;
            prog_start_last <= prog_start;

            // Refusals
            if (refused) begin
                err  <= 1'b1;
                done <= 1'b1;
            end else if (busy && (start_edge || prog_edge)) begin
                err <= 1'b1;
            end

            // Launches
            if (launch_read) begin
                busy    <= 1'b1;
                bias_en <= 1'b1;
                tap_lo  <= mode == MODE_MR0;
                tap_nom <= mode == MODE_NORMAL;
                tap_hi  <= mode == MODE_MR1;
                done    <= 1'b0;
                err     <= 1'b0;
                settle  <= '0;
                phase   <= '0;
            end else if (launch_prog) begin
                busy  <= 1'b1;
                done  <= 1'b0;
                err   <= 1'b0;
                data  <= '0;
                todo  <= prog_word;
                state <= P_NEXT;
            end

            // READ, AND THE VERIFY READ OF ONE BIT
            if (closing) begin
                // EN clears the SR latch, so it falls one cycle after the last capture
                // to give that capture its hold time.
                closing <= 1'b0;
                bias_en <= 1'b0;
                tap_lo  <= 1'b0;
                tap_nom <= 1'b0;
                tap_hi  <= 1'b0;
                if (verifying) begin
                    verifying <= 1'b0;
                    state     <= P_NEXT;
                    if (verified || attempt == 2'(RETRIES)) begin
                        todo    <= todo & ~target;
                        attempt <= '0;
                        if (!verified)
                            data <= data | target;
                    end else begin
                        attempt <= attempt + 2'd1;
                    end
                end else begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end else if (bias_en) begin
                // First bit after bias settling
                if (!reading) begin
                    settle <= settle + 1'b1;
                    if (settle == WAIT_LAST) begin
                        sel <= verifying ? target : 16'd1;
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
                            if (verifying) begin
                                verified <= bit_in;
                                sel      <= '0;
                                closing  <= 1'b1;
                            end else begin
                                data    <= {bit_in, data[15:1]};
                                sel     <= sel << 1;
                                pre     <= !sel[15];
                                closing <= sel[15];
                            end
                        end
                        default: ;
                    endcase
                end
            end

            // PROGRAM
            // Bits go lowest first, one at a time, and BIAS_EN stays low from PSEL's rise to
            // its fall.
            case (state)
                P_NEXT: begin
                    if (todo == '0) begin
                        state <= P_IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        target   <= lowest;
                        prog_sel <= lowest;
                        state    <= P_SELECT;
                    end
                end
                P_SELECT: begin
                    prog_en <= 1'b1;
                    count   <= COUNT_BITS'((PULSE_CYCLES << attempt) - 1);
                    state   <= P_PULSE;
                end
                P_PULSE: begin
                    count <= count - 1'b1;
                    if (count == '0) begin
                        prog_en <= 1'b0;
                        count   <= COUNT_BITS'(HOLD_CYCLES - 1);
                        state   <= P_HOLD;
                    end
                end
                P_HOLD: begin
                    count <= count - 1'b1;
                    if (count == '0) begin
                        prog_sel <= '0;
                        state    <= P_GAP;
                    end
                end
                P_GAP: begin
                    bias_en   <= 1'b1;
                    tap_hi    <= 1'b1;
                    settle    <= '0;
                    phase     <= '0;
                    verifying <= 1'b1;
                    state     <= P_VERIFY;
                end
                default: ;
            endcase
        end
    end

endmodule
