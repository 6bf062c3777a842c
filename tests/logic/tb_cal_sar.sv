`timescale 1ns/1ps

module tb_cal_sar;

    localparam real PERIOD       = 20.0;
    localparam real DETECT_DELAY = 100.0;
    localparam int  SAMPLES      = 64;
    localparam int  DONE_EDGE    = 43;
    localparam int  FAST_EDGE    = 46;
    localparam int  BYPASS_EDGE  = 8;
    localparam int  IDLE_EDGE    = 3;
    localparam real DONE_LIMIT   = 900.0;

    logic       clk = 1'b0;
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

    always #(PERIOD / 2) clk = ~clk;

    // detector and comparator
    int         knee;
    logic [4:0] detected_code;

    // the detector is a transport delay, and a strobe placed less than
    // DETECT_DELAY after a code change reads the previous code. cmp stays high
    // at the knee code itself, because VTH sits half a step above DET there.
    always @(code) detected_code <= #(DETECT_DELAY) code;

    always @(posedge cmp_clk) begin
        #1;
        cmp = (detected_code <= knee);
    end

    // edge count and event times
    int  edges;
    real enable_time;
    real done_time;
    int  fast_rises;
    int  fast_falls;

    always @(posedge clk) edges = edges + 1;
    always @(posedge done) done_time = $realtime;
    always @(posedge fast) fast_rises = fast_rises + 1;
    always @(negedge fast) fast_falls = fast_falls + 1;

    int failures = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %s", what);
    endtask

    task automatic expect_idle(input string name, input string when);
        if (code !== 5'd0 || fast !== 1'b0 || done !== 1'b0 || cmp_clk !== 1'b0)
            fail($sformatf("%s: not idle %s (code %b fast %b done %b cmp_clk %b)",
                           name, when, code, fast, done, cmp_clk));
    endtask

    // en rise, with the run's counters cleared
    task automatic start_enable(input string name);
        fast_rises = 0;
        fast_falls = 0;
        done_time = -1.0;
        en = 1'b1;
        edges = 0;
        enable_time = $realtime;
        #0.001;
        if (fast !== 1'b1)
            fail($sformatf("%s: fast not raised at once by en", name));
    endtask

    // en placed offset ns after a clk rise
    task automatic raise_enable(input string name, input real offset);
        @(posedge clk);
        #(offset);
        start_enable(name);
    endtask

    task automatic drop_enable(input string name);
        @(posedge clk);
        #3;
        en = 1'b0;
        edges = 0;
        #0.001;
        expect_idle(name, "at once after en fell");
        while (edges < IDLE_EDGE) @(posedge clk);
        #1;
        expect_idle(name, $sformatf("%0d cycles after en fell", IDLE_EDGE));
        repeat (4) @(posedge clk);
    endtask

    // samples of one run, row s taken at the clk fall after edge s
    logic [7:0] rows [SAMPLES];
    int         strobes[$];
    int         wanted[$];

    function automatic string edge_list(input bit actual);
        string text;
        text = "";
        if (actual)
            foreach (strobes[i]) text = {text, $sformatf(" %0d", strobes[i])};
        else
            foreach (wanted[i]) text = {text, $sformatf(" %0d", wanted[i])};
        if (text == "")
            text = " none";
        return text.substr(1, text.len() - 1);
    endfunction

    function automatic bit same_edges();
        if (strobes.size() != wanted.size())
            return 1'b0;
        foreach (strobes[i])
            if (strobes[i] != wanted[i])
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic check_run(input string name, input int expected, input bit searching);
        logic [4:0] first_code;
        int         done_edge;
        int         fast_edge;
        int         s;

        for (s = 0; s < SAMPLES; s++)
            rows[s] = 8'bx;
        while (edges < SAMPLES - 1) begin
            @(negedge clk);
            rows[edges] = {done, cmp_clk, fast, code};
        end

        // row 0 is empty when en came just before a clk rise
        s = $isunknown(rows[0]) ? 1 : 0;
        strobes = {};
        done_edge = -1;
        fast_edge = -1;
        first_code = 5'd0;
        for (; s < SAMPLES; s++) begin
            if ($isunknown(rows[s])) begin
                fail($sformatf("%s: unknown output after edge %0d", name, s));
                break;
            end
            if (rows[s][6])
                strobes.push_back(s);
            if (done_edge < 0 && rows[s][7]) begin
                done_edge = s;
                first_code = rows[s][4:0];
            end
            if (done_edge >= 0 && !rows[s][7])
                fail($sformatf("%s: done fell after edge %0d", name, s));
            if (fast_edge < 0 && !rows[s][5])
                fast_edge = s;
            if (fast_edge >= 0 && rows[s][5])
                fail($sformatf("%s: fast rose again after edge %0d", name, s));
            if (done_edge >= 0 && rows[s][4:0] != first_code)
                fail($sformatf("%s: code moved after done, edge %0d", name, s));
            if (!searching && rows[s][4:0] != 5'd0)
                fail($sformatf("%s: code %0d with cal_en low, edge %0d", name, rows[s][4:0], s));
        end

        if (searching) begin
            wanted = '{9, 10, 17, 18, 25, 26, 33, 34, 41, 42};
            if (done_edge != DONE_EDGE)
                fail($sformatf("%s: done at edge %0d, expected %0d", name, done_edge, DONE_EDGE));
            if (done_edge >= 0 && first_code != expected[4:0])
                fail($sformatf("%s: searched code %0d, expected %0d", name, first_code, expected));
            if (fast_edge != FAST_EDGE)
                fail($sformatf("%s: fast fell at edge %0d, expected %0d", name, fast_edge, FAST_EDGE));
            if (done_time < enable_time || done_time - enable_time > DONE_LIMIT)
                fail($sformatf("%s: done %0.1f ns after en", name, done_time - enable_time));
        end else begin
            wanted = {};
            if (done_edge != BYPASS_EDGE)
                fail($sformatf("%s: done at edge %0d with cal_en low, expected %0d", name, done_edge, BYPASS_EDGE));
            if (fast_edge != BYPASS_EDGE)
                fail($sformatf("%s: fast fell at edge %0d with cal_en low, expected %0d", name, fast_edge, BYPASS_EDGE));
        end
        if (!same_edges())
            fail($sformatf("%s: strobes after edges %s, expected %s", name, edge_list(1), edge_list(0)));
        if (fast_rises != 1 || fast_falls != 1)
            fail($sformatf("%s: fast rose %0d and fell %0d times", name, fast_rises, fast_falls));
    endtask

    task automatic full_run(input int knee_code, input real offset, input bit searching);
        string name;
        name = $sformatf("knee %0d, en %0.1f ns after clk, cal_en %b", knee_code, offset, searching);
        knee = knee_code;
        cal_en = searching;
        repeat (3) @(posedge clk);
        // leave a stale latch result that is wrong for the first bit
        cmp = !(5'd16 <= knee_code);
        raise_enable(name, offset);
        check_run(name, knee_code, searching);
        drop_enable(name);
    endtask

    // en dropped after a number of edges, then a full search
    task automatic aborted_run(input int stop_edge, input int knee_code);
        string name;
        name = $sformatf("en dropped after edge %0d", stop_edge);
        knee = (knee_code + 11) % 32;
        cal_en = 1'b1;
        repeat (3) @(posedge clk);
        raise_enable(name, 1.0);
        while (edges < stop_edge - 1) @(posedge clk);
        drop_enable(name);
        full_run(knee_code, 1.0, 1'b1);
    endtask

    // en low for width ns, starting offset ns after the clk rise that ends
    // edge stop_edge, then the search that must follow
    task automatic pulsed_run(input int stop_edge, input real offset, input real width,
                              input bit searching, input int knee_code);
        string name;
        name = $sformatf("en low %0.1f ns, %0.1f ns after edge %0d, cal_en %b",
                         width, offset, stop_edge, searching);
        knee = (knee_code + 11) % 32;
        cal_en = searching;
        repeat (3) @(posedge clk);
        raise_enable(name, 1.0);
        while (edges < stop_edge - 1) @(posedge clk);
        @(posedge clk);
        #(offset);
        en = 1'b0;
        knee = knee_code;
        #0.001;
        expect_idle(name, "at once after en fell");
        #(width - 0.001);
        start_enable(name);
        check_run(name, knee_code, searching);
        drop_enable(name);
    endtask

    initial begin
        rst_n  = 1'b0;
        en     = 1'b0;
        cal_en = 1'b1;
        cmp    = 1'b0;
        knee   = 0;
        edges  = 0;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // every knee, en just after and just before a clk rise
        for (int k = 0; k < 32; k++) begin
            full_run(k, 1.0, 1'b1);
            full_run(k, PERIOD - 1.0, 1'b1);
        end

        // code held at 0
        full_run(31, 1.0, 1'b0);
        full_run(5, PERIOD - 1.0, 1'b0);

        // aborts in every phase
        aborted_run(1, 7);
        aborted_run(2, 24);
        aborted_run(5, 0);
        aborted_run(10, 31);
        aborted_run(11, 16);
        aborted_run(25, 15);
        aborted_run(42, 9);
        aborted_run(43, 22);
        aborted_run(45, 3);
        aborted_run(50, 30);

        // en low for less than a cycle
        pulsed_run(60, 3.0, 5.0, 1'b1, 21);
        pulsed_run(20, 3.0, 5.0, 1'b1, 12);
        pulsed_run(30, 17.0, 6.0, 1'b1, 27);
        pulsed_run(2, 17.0, 6.0, 1'b1, 4);
        pulsed_run(30, 3.0, 5.0, 1'b0, 0);

        $display("failures = %0d", failures);
        $finish;
    end

    // a hung run prints no result line, which the caller counts as a failure
    initial begin
        #2ms;
        $display("watchdog expired");
        $fatal(1);
    end

endmodule
