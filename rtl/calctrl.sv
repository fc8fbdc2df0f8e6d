// SAR calibration of the I and Q mixer load trims against the blocker-induced baseband DC.
module calctrl #(
    parameter int VOTES      = 7,    // comparisons a decision at most, odd
    parameter int WAIT_CODE  = 500,  // cycles of settling after a code or sel_q change
    parameter int WAIT_AZ    = 240,  // cycles of auto-zero before each comparison
    parameter int WAIT_LATCH = 200   // cycles from blk_en rising to the cmp sample
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [5:0] trim_i,
    output logic [5:0] trim_q,
    output logic       cal_en,
    output logic       sel_q,
    output logic       az,
    output logic       blk_en,
    output logic       done
);

    // SIZES
    localparam int MAJORITY   = (VOTES + 1) / 2;
    localparam int WAIT_MAX   = WAIT_CODE > WAIT_AZ ? (WAIT_CODE > WAIT_LATCH ? WAIT_CODE : WAIT_LATCH)
                                                    : (WAIT_AZ > WAIT_LATCH ? WAIT_AZ : WAIT_LATCH);
    localparam int WAIT_BITS  = $clog2(WAIT_MAX + 1);
    localparam int TALLY_BITS = $clog2(MAJORITY + 1);

    localparam logic [WAIT_BITS-1:0]  CODE_CYCLES  = WAIT_BITS'(WAIT_CODE - 1);
    localparam logic [WAIT_BITS-1:0]  AZ_CYCLES    = WAIT_BITS'(WAIT_AZ - 1);
    localparam logic [WAIT_BITS-1:0]  LATCH_CYCLES = WAIT_BITS'(WAIT_LATCH - 1);
    localparam logic [TALLY_BITS-1:0] ONE_SHORT    = TALLY_BITS'(MAJORITY - 1);

    typedef enum logic [2:0] {IDLE, SETTLE, AUTOZERO, RELEASE, LATCH} state_t;

    state_t                state;
    logic [WAIT_BITS-1:0]  wait_count;
    logic [TALLY_BITS-1:0] ones;
    logic [TALLY_BITS-1:0] zeros;
    logic [2:0]            bit_index;   // 5 is the sign
    logic                  start_prev;

    logic [5:0] code;                   // mixer under calibration
    logic [5:0] next_code;
    logic       sign;
    logic       decided;

    // DECISION
    // The vote that brings its own side to a majority ends the decision and is its value.
    assign code    = sel_q ? trim_q : trim_i;
    assign sign    = code[5];
    assign decided = cmp ? ones == ONE_SHORT : zeros == ONE_SHORT;

    always_comb begin
        next_code = code;
        if (bit_index == 3'd5)
            next_code[5] = cmp;
        else
            next_code[bit_index] = cmp == sign;
        if (bit_index != 3'd0)
            next_code[bit_index - 3'd1] = 1'b1;
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            wait_count <= '0;
            ones       <= '0;
            zeros      <= '0;
            bit_index  <= 3'd5;
            start_prev <= 1'b1;         // a start held high through reset is no edge
            trim_i     <= '0;
            trim_q     <= '0;
            cal_en     <= 1'b0;
            sel_q      <= 1'b0;
            az         <= 1'b1;
            blk_en     <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_prev <= start;

            if (start && !start_prev) begin
                state      <= SETTLE;
                wait_count <= CODE_CYCLES;
                ones       <= '0;
                zeros      <= '0;
                bit_index  <= 3'd5;
                trim_i     <= '0;
                trim_q     <= '0;
                cal_en     <= 1'b1;
                sel_q      <= 1'b0;
                az         <= 1'b1;
                blk_en     <= 1'b0;
                done       <= 1'b0;
            end else begin
                case (state)
                    SETTLE:
                        if (wait_count == '0) begin
                            state      <= AUTOZERO;
                            wait_count <= AZ_CYCLES;
                        end else begin
                            wait_count <= wait_count - 1'b1;
                        end

                    AUTOZERO:
                        if (wait_count == '0) begin
                            state <= RELEASE;
                            az    <= 1'b0;
                        end else begin
                            wait_count <= wait_count - 1'b1;
                        end

                    RELEASE: begin
                        state      <= LATCH;
                        blk_en     <= 1'b1;
                        wait_count <= LATCH_CYCLES;
                    end

                    LATCH:
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else begin
                            blk_en <= 1'b0;
                            az     <= 1'b1;

                            if (!decided) begin
                                if (cmp)
                                    ones <= ones + 1'b1;
                                else
                                    zeros <= zeros + 1'b1;
                                state      <= AUTOZERO;
                                wait_count <= AZ_CYCLES;
                            end else begin
                                ones  <= '0;
                                zeros <= '0;
                                if (sel_q)
                                    trim_q <= next_code;
                                else
                                    trim_i <= next_code;

                                if (bit_index != 3'd0) begin
                                    bit_index  <= bit_index - 3'd1;
                                    state      <= SETTLE;
                                    wait_count <= CODE_CYCLES;
                                end else if (!sel_q) begin
                                    sel_q      <= 1'b1;
                                    bit_index  <= 3'd5;
                                    state      <= SETTLE;
                                    wait_count <= CODE_CYCLES;
                                end else begin
                                    state  <= IDLE;
                                    cal_en <= 1'b0;
                                    done   <= 1'b1;
                                end
                            end
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
