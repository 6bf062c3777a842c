`timescale 1ns/1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       fast,
    output logic       cmp_clk,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE,
        SEARCH,
        SETTLE,
        BYPASS,
        HOLD
    } state_t;

    localparam logic [2:0] BIT_WAIT    = 3'd5;
    localparam logic [2:0] STROBE_WAIT = 3'd1;
    localparam logic [2:0] SETTLE_WAIT = 3'd2;
    localparam logic [2:0] BYPASS_WAIT = 3'd4;

    logic       clear_n;
    logic [1:0] en_sync;
    logic [2:0] cal_sync;
    logic       enabled;
    logic       restart;
    state_t     state;
    logic [4:0] trial;
    logic [2:0] wait_count;

    // en low clears every flop below at once, so even a short low pulse
    // restarts the search. The clear is released without a synchronizer, which
    // is safe because no flop but fast leaves its cleared value before en_sync
    // has carried the rise through both stages. fast is set on the first edge
    // and feeds no flop, so a release close to that edge only delays it.
    assign clear_n = rst_n & en;

    // synchronizers
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], 1'b1};
    end

    // kept running while en is low, so cal_en already high at en's rise is
    // taken as a level, not a rise
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cal_sync <= 3'b000;
        else
            cal_sync <= {cal_sync[1:0], cal_en};
    end

    assign enabled = en_sync[1];

    // after IDLE a cal_en rise restarts the search, and a fall is ignored so
    // the code stays put while the loop locks
    assign restart = cal_sync[1] & ~cal_sync[2] & (state != IDLE);

    // search
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state      <= IDLE;
            code       <= 5'd0;
            trial      <= 5'd0;
            wait_count <= 3'd0;
            cmp_clk    <= 1'b0;
            done       <= 1'b0;
            fast       <= 1'b0;
        end else if (restart) begin
            state      <= SEARCH;
            code       <= 5'b10000;
            trial      <= 5'b10000;
            wait_count <= BIT_WAIT;
            cmp_clk    <= 1'b0;
            done       <= 1'b0;
            fast       <= 1'b1;
        end else begin
            case (state)
                // fast set on the first edge after en
                IDLE: begin
                    fast <= 1'b1;
                    if (enabled && cal_sync[1]) begin
                        state      <= SEARCH;
                        code       <= 5'b10000;
                        trial      <= 5'b10000;
                        wait_count <= BIT_WAIT;
                    end else if (enabled) begin
                        state      <= BYPASS;
                        wait_count <= BYPASS_WAIT;
                    end
                end

                // the strobe lasts two cycles and cmp is taken on the edge that
                // ends it, because at ss the comparator decides up to 25 ns
                // after its clock rises
                SEARCH: begin
                    if (cmp_clk && wait_count != 3'd0) begin
                        wait_count <= wait_count - 3'd1;
                    end else if (cmp_clk) begin
                        cmp_clk <= 1'b0;
                        code    <= (cmp ? code : code & ~trial) | (trial >> 1);
                        trial   <= trial >> 1;
                        if (trial[0]) begin
                            state      <= SETTLE;
                            done       <= 1'b1;
                            wait_count <= SETTLE_WAIT;
                        end else begin
                            wait_count <= BIT_WAIT;
                        end
                    end else if (wait_count == 3'd0) begin
                        cmp_clk    <= 1'b1;
                        wait_count <= STROBE_WAIT;
                    end else begin
                        wait_count <= wait_count - 3'd1;
                    end
                end

                SETTLE, BYPASS: begin
                    if (wait_count == 3'd0) begin
                        state    <= HOLD;
                        done     <= 1'b1;
                        fast     <= 1'b0;
                    end else begin
                        wait_count <= wait_count - 3'd1;
                    end
                end

                // held until en falls or cal_en rises
                default: ;
            endcase
        end
    end

endmodule
