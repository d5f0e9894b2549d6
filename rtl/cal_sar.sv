`timescale 1ns / 1ps

module cal_sar #(
    parameter int SETTLE_CYCLES = 200,
    parameter int VOTES = 215,
    parameter int RELEASE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       cmp_a,
    input  logic       cmp_b,
    output logic       cal,
    output logic [5:0] trim_a,
    output logic [5:0] trim_b,
    output logic       cal_done
);

    localparam int WAIT_WIDTH = $clog2(SETTLE_CYCLES + RELEASE_CYCLES + 1);
    localparam int VOTE_WIDTH = $clog2(VOTES + 1);

    typedef enum logic [1:0] {SETTLE, SEARCH, RELEASE, DONE} state_t;

    // comparator outputs and the request are asynchronous to clk
    logic [1:0] sync_a, sync_b, sync_req;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_a   <= '0;
            sync_b   <= '0;
            sync_req <= '0;
        end else begin
            sync_a   <= {sync_a[0], cmp_a};
            sync_b   <= {sync_b[0], cmp_b};
            sync_req <= {sync_req[0], cal_req};
        end
    end

    wire decision_a = sync_a[1];
    wire decision_b = sync_b[1];
    wire request    = sync_req[1];

    state_t                  state;
    logic [WAIT_WIDTH-1:0]   wait_count;
    logic [2:0]              bit_index;
    logic [1:0]              phase;
    logic [VOTE_WIDTH-1:0]   vote_count;
    logic [VOTE_WIDTH-1:0]   ones_a, ones_b;
    logic                    armed;

    // a bit takes two cycles for the dac and the synchroniser, then VOTES samples
    wire last_vote = (phase == 2'd2) && (vote_count == VOTE_WIDTH'(VOTES - 1));
    wire keep_a    = (ones_a + VOTE_WIDTH'(decision_a)) > VOTE_WIDTH'(VOTES / 2);
    wire keep_b    = (ones_b + VOTE_WIDTH'(decision_b)) > VOTE_WIDTH'(VOTES / 2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= SETTLE;
            wait_count <= '0;
            bit_index  <= 3'd5;
            phase      <= 2'd0;
            vote_count <= '0;
            ones_a     <= '0;
            ones_b     <= '0;
            armed      <= 1'b0;
            cal        <= 1'b1;
            cal_done   <= 1'b0;
            trim_a     <= 6'd32;
            trim_b     <= 6'd32;
        end else begin
            case (state)
                SETTLE: begin
                    if (wait_count == WAIT_WIDTH'(SETTLE_CYCLES - 1)) begin
                        state      <= SEARCH;
                        wait_count <= '0;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                SEARCH: begin
                    if (phase != 2'd2) begin
                        phase <= phase + 1'b1;
                    end else if (!last_vote) begin
                        vote_count <= vote_count + 1'b1;
                        ones_a     <= ones_a + VOTE_WIDTH'(decision_a);
                        ones_b     <= ones_b + VOTE_WIDTH'(decision_b);
                    end else begin
                        // keep the trial bit while the comparator still reads 1
                        trim_a[bit_index] <= keep_a;
                        trim_b[bit_index] <= keep_b;
                        phase      <= 2'd0;
                        vote_count <= '0;
                        ones_a     <= '0;
                        ones_b     <= '0;
                        if (bit_index == 3'd0) begin
                            state <= RELEASE;
                            cal   <= 1'b0;
                        end else begin
                            bit_index             <= bit_index - 1'b1;
                            trim_a[bit_index - 1] <= 1'b1;
                            trim_b[bit_index - 1] <= 1'b1;
                        end
                    end
                end

                // inputs reconnected, half step in; done only once the path has settled
                RELEASE: begin
                    if (wait_count == WAIT_WIDTH'(RELEASE_CYCLES - 1)) begin
                        state      <= DONE;
                        wait_count <= '0;
                        cal_done   <= 1'b1;
                        armed      <= 1'b0;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                // four-phase handshake: a new run needs the request low, then high
                DONE: begin
                    if (!request) begin
                        armed <= 1'b1;
                    end else if (armed) begin
                        state     <= SETTLE;
                        armed     <= 1'b0;
                        cal       <= 1'b1;
                        cal_done  <= 1'b0;
                        bit_index <= 3'd5;
                        trim_a    <= 6'd32;
                        trim_b    <= 6'd32;
                    end
                end

                default: state <= SETTLE;
            endcase
        end
    end

endmodule
