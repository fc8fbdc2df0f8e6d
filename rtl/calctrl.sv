// SAR calibration of the I and Q mixer load trims against the blocker-induced baseband DC.
module calctrl #(
    parameter int VOTES      = 7,    // comparisons a decision at most, odd
    parameter int ROUNDING   = 3,    // comparisons at each code of the rounding step
    parameter int WAIT_CODE  = 260,  // cycles of settling after a code or sel_q change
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
    localparam int ROUND_BITS = $clog2(ROUNDING + 1);
    localparam int AGREE_BITS = $clog2(2 * ROUNDING + 1);

    localparam logic [WAIT_BITS-1:0]  CODE_CYCLES  = WAIT_BITS'(WAIT_CODE - 1);
    localparam logic [WAIT_BITS-1:0]  AZ_CYCLES    = WAIT_BITS'(WAIT_AZ - 1);
    localparam logic [WAIT_BITS-1:0]  LATCH_CYCLES = WAIT_BITS'(WAIT_LATCH - 1);
    localparam logic [TALLY_BITS-1:0] ONE_SHORT    = TALLY_BITS'(MAJORITY - 1);
    localparam logic [ROUND_BITS-1:0] ROUND_LAST   = ROUND_BITS'(ROUNDING - 1);
    localparam logic [AGREE_BITS-1:0] ROUND_HALF   = AGREE_BITS'(ROUNDING);

    typedef enum logic [2:0] {IDLE, SETTLE, AUTOZERO, RELEASE, LATCH} state_t;

    state_t                state;
    logic [WAIT_BITS-1:0]  wait_count;
    logic [TALLY_BITS-1:0] ones;
    logic [TALLY_BITS-1:0] zeros;
    logic [2:0]            bit_index;   // 5 is the sign
    logic                  start_prev;
    logic                  rounding;    // comparisons after bit 0
    logic                  round_other; // at the second code of the rounding step
    logic [ROUND_BITS-1:0] round_count;
    logic [AGREE_BITS-1:0] agree;

    logic [5:0] code;                   // mixer under calibration
    logic [5:0] next_code;
    logic       sign;
    logic       decided;
    logic [5:0] floor_code;             // frozen by bit 0, magnitude m
    logic [5:0] outer_code;             // magnitude m + 1
    logic [5:0] other_code;
    logic [5:0] final_code;
    logic [AGREE_BITS-1:0] agree_next;
    logic       freeze;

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

    // ROUNDING
    // After bit 0 the trim still holds bit 0's trial code, which is m or m + 1. Comparisons there
    // and at the other of the two are pooled, and m + 1 is frozen when more than half agree with
    // the sign, so a tie keeps m. Full scale has no m + 1, so the step is skipped there.
    assign outer_code = {floor_code[5], floor_code[4:0] + 5'd1};
    assign other_code = code == floor_code ? outer_code : floor_code;
    assign agree_next = agree + AGREE_BITS'(cmp == sign);

    always_comb begin
        freeze     = 1'b0;
        final_code = next_code;
        if (rounding) begin
            freeze     = round_other && round_count == ROUND_LAST;
            final_code = agree_next > ROUND_HALF ? outer_code : floor_code;
        end else if (bit_index == 3'd0) begin
            freeze = decided && next_code[4:0] == 5'b11111;
        end
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            wait_count  <= '0;
            ones        <= '0;
            zeros       <= '0;
            bit_index   <= 3'd5;
            start_prev  <= 1'b1;           // a start held high through reset is no edge
            rounding    <= 1'b0;
            round_other <= 1'b0;
            round_count <= '0;
            agree       <= '0;
            floor_code  <= '0;
            trim_i      <= '0;
            trim_q      <= '0;
            cal_en      <= 1'b0;
            sel_q       <= 1'b0;
            az          <= 1'b1;
            blk_en      <= 1'b0;
            done        <= 1'b0;
        end else begin
            start_prev <= start;

            if (start && !start_prev) begin
                state      <= SETTLE;
                wait_count <= CODE_CYCLES;
                ones       <= '0;
                zeros      <= '0;
                bit_index  <= 3'd5;
                rounding   <= 1'b0;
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

                            if (freeze) begin
                                ones     <= '0;
                                zeros    <= '0;
                                rounding <= 1'b0;
                                if (sel_q)
                                    trim_q <= final_code;
                                else
                                    trim_i <= final_code;

                                if (!sel_q) begin
                                    sel_q      <= 1'b1;
                                    bit_index  <= 3'd5;
                                    state      <= SETTLE;
                                    wait_count <= CODE_CYCLES;
                                end else begin
                                    state  <= IDLE;
                                    cal_en <= 1'b0;
                                    done   <= 1'b1;
                                end
                            end else if (rounding) begin
                                agree <= agree_next;
                                if (round_count != ROUND_LAST) begin
                                    round_count <= round_count + 1'b1;
                                    state       <= AUTOZERO;
                                    wait_count  <= AZ_CYCLES;
                                end else begin
                                    round_count <= '0;
                                    round_other <= 1'b1;
                                    if (sel_q)
                                        trim_q <= other_code;
                                    else
                                        trim_i <= other_code;
                                    state      <= SETTLE;
                                    wait_count <= CODE_CYCLES;
                                end
                            end else if (!decided) begin
                                if (cmp)
                                    ones <= ones + 1'b1;
                                else
                                    zeros <= zeros + 1'b1;
                                state      <= AUTOZERO;
                                wait_count <= AZ_CYCLES;
                            end else begin
                                ones  <= '0;
                                zeros <= '0;
                                if (bit_index != 3'd0) begin
                                    if (sel_q)
                                        trim_q <= next_code;
                                    else
                                        trim_i <= next_code;
                                    bit_index  <= bit_index - 3'd1;
                                    state      <= SETTLE;
                                    wait_count <= CODE_CYCLES;
                                end else begin
                                    // bit 0's trial code stays on the trim, so no code wait
                                    rounding    <= 1'b1;
                                    round_other <= 1'b0;
                                    round_count <= '0;
                                    agree       <= '0;
                                    floor_code  <= next_code;
                                    state       <= AUTOZERO;
                                    wait_count  <= AZ_CYCLES;
                                end
                            end
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
