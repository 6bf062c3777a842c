`timescale 1ns/1ps

module tb_reset;

    localparam real PERIOD = 20.0;
    localparam int  SEED   = 20240;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       cal_en;
    logic       cmp;
    logic [4:0] code;
    logic       fast;
    logic       cmp_clk;
    logic       done;

    cal_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .cal_en  (cal_en),
        .cmp     (cmp),
        .code    (code),
        .fast    (fast),
        .cmp_clk (cmp_clk),
        .done    (done)
    );

    // comparator with an unknown latch until its first strobe
    int knee = 13;

    always @(posedge cmp_clk) begin
        #1;
        cmp = (code <= knee);
    end

    int  unknown_outputs = 0;
    int  samples = 0;
    int  seed = SEED;
    bit  clock_running = 1'b0;

    always begin
        if (clock_running) begin
            #(PERIOD / 2) clk = ~clk;
        end else begin
            #(PERIOD / 2);
        end
    end

    function automatic logic random_level();
        case ($urandom(seed) % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    task automatic count_unknown();
        logic [7:0] outputs;
        outputs = {done, cmp_clk, fast, code};
        samples = samples + 1;
        for (int i = 0; i < 8; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_outputs = unknown_outputs + 1;
    endtask

    // sampled just after every clk edge, for a number of cycles
    task automatic watch(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #1 count_unknown();
            @(negedge clk);
            #1 count_unknown();
        end
    endtask

    // reset held through an unknown and then a running clock, with the other
    // inputs unknown or random, and released between clk edges
    task automatic reset_with_noise(input logic en_after, input logic cal_en_after);
        rst_n = 1'b0;
        clock_running = 1'b0;
        clk = 1'bx;
        en = 1'bx;
        cal_en = 1'bx;
        cmp = 1'bx;
        #(3 * PERIOD);
        clk = 1'b0;
        clock_running = 1'b1;
        repeat (20) begin
            @(negedge clk);
            en = random_level();
            cal_en = random_level();
            cmp = random_level();
        end
        @(negedge clk);
        en = en_after;
        cal_en = cal_en_after;
        cmp = 1'bx;
        #3 rst_n = 1'b1;
        #1 count_unknown();
    endtask

    initial begin
        rst_n = 1'b0;
        clk = 1'bx;

        // idle after reset, then a search
        reset_with_noise(1'b0, 1'b1);
        watch(20);
        en = 1'b1;
        watch(60);
        en = 1'b0;
        watch(10);

        // search starting straight out of reset
        reset_with_noise(1'b1, 1'b1);
        watch(60);

        // code held at 0 straight out of reset
        reset_with_noise(1'b1, 1'b0);
        watch(20);

        // reset asserted in the middle of a search
        reset_with_noise(1'b0, 1'b1);
        en = 1'b1;
        watch(20);
        reset_with_noise(1'b1, 1'b1);
        watch(60);

        if (samples == 0)
            $fatal(1, "no samples taken");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1ms;
        $display("watchdog expired");
        $fatal(1);
    end

endmodule
