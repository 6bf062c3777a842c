`timescale 1ns/1ps

module tb_cal_sar;

    localparam real PERIOD       = 20.0;
    localparam real DETECT_DELAY = 100.0;
    localparam int  SAMPLES      = 64;
    localparam int  DONE_EDGE    = 43;
    localparam int  FAST_EDGE    = 46;
    localparam int  FAST_RISE    = 1;
    localparam int  RESTART_EDGE = 3;
    localparam int  BYPASS_EDGE  = 8;
    localparam int  IDLE_EDGE    = 3;
    localparam int  HOLD_CYCLES  = 12;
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
    real start_time;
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

    task automatic clear_counters();
        fast_rises = 0;
        fast_falls = 0;
        done_time = -1.0;
        edges = 0;
        start_time = $realtime;
    endtask

    // en rise, with the run's counters cleared
    task automatic start_enable(input string name);
        en = 1'b1;
        clear_counters();
        #0.001;
        if (fast !== 1'b0)
            fail($sformatf("%s: fast moved with en before a clk edge", name));
    endtask

    // cal_en rise placed offset ns after a clk rise
    task automatic raise_calibration(input string name, input real offset);
        @(posedge clk);
        #(offset);
        cal_en = 1'b1;
        clear_counters();
    endtask

    // cal_en low for a number of cycles, starting 3 ns after a clk rise
    task automatic drop_calibration(input int cycles);
        @(posedge clk);
        #3;
        cal_en = 1'b0;
        repeat (cycles) @(posedge clk);
    endtask

    // outputs still for a number of cycles, sampled at every clk fall
    task automatic expect_held(input string name, input int cycles, input logic [4:0] held_code,
                               input logic held_done);
        repeat (cycles) begin
            @(negedge clk);
            if (code !== held_code || done !== held_done || fast !== 1'b0 || cmp_clk !== 1'b0)
                fail($sformatf("%s: not held (code %b fast %b done %b cmp_clk %b, expected code %b done %b)",
                               name, code, fast, done, cmp_clk, held_code, held_done));
        end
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

    task automatic sample_rows();
        for (int s = 0; s < SAMPLES; s++)
            rows[s] = 8'bx;
        while (edges < SAMPLES - 1) begin
            @(negedge clk);
            rows[edges] = {done, cmp_clk, fast, code};
        end
    endtask

    // rows from first_edge on, with fast high from rise_edge and rising
    // rises times in all
    task automatic check_rows(input string name, input int expected, input bit searching,
                              input int first_edge, input int rise_edge, input int rises);
        logic [4:0] first_code;
        int         done_edge;
        int         fast_edge;
        int         fast_start;
        int         s;

        // row 0 is empty when the run started just before a clk rise
        s = (first_edge == 0 && $isunknown(rows[0])) ? 1 : first_edge;
        strobes = {};
        done_edge = -1;
        fast_edge = -1;
        fast_start = -1;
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
            if (fast_start < 0 && rows[s][5])
                fast_start = s;
            if (fast_start >= 0 && fast_edge < 0 && !rows[s][5])
                fast_edge = s;
            if (fast_edge >= 0 && rows[s][5])
                fail($sformatf("%s: fast rose again after edge %0d", name, s));
            if (done_edge >= 0 && rows[s][4:0] != first_code)
                fail($sformatf("%s: code moved after done, edge %0d", name, s));
            if (!searching && rows[s][4:0] != 5'd0)
                fail($sformatf("%s: code %0d with cal_en low, edge %0d", name, rows[s][4:0], s));
        end

        if (fast_start != rise_edge)
            fail($sformatf("%s: fast high from edge %0d, expected %0d", name, fast_start, rise_edge));
        if (searching) begin
            wanted = '{9, 10, 17, 18, 25, 26, 33, 34, 41, 42};
            if (done_edge != DONE_EDGE)
                fail($sformatf("%s: done at edge %0d, expected %0d", name, done_edge, DONE_EDGE));
            if (done_edge >= 0 && first_code != expected[4:0])
                fail($sformatf("%s: searched code %0d, expected %0d", name, first_code, expected));
            if (fast_edge != FAST_EDGE)
                fail($sformatf("%s: fast fell at edge %0d, expected %0d", name, fast_edge, FAST_EDGE));
            if (done_time < start_time || done_time - start_time > DONE_LIMIT)
                fail($sformatf("%s: done %0.1f ns after the start", name, done_time - start_time));
        end else begin
            wanted = {};
            if (done_edge != BYPASS_EDGE)
                fail($sformatf("%s: done at edge %0d with cal_en low, expected %0d", name, done_edge, BYPASS_EDGE));
            if (fast_edge != BYPASS_EDGE)
                fail($sformatf("%s: fast fell at edge %0d with cal_en low, expected %0d", name, fast_edge, BYPASS_EDGE));
        end
        if (!same_edges())
            fail($sformatf("%s: strobes after edges %s, expected %s", name, edge_list(1), edge_list(0)));
        if (fast_rises != rises || fast_falls != 1)
            fail($sformatf("%s: fast rose %0d and fell %0d times, expected %0d and 1",
                           name, fast_rises, fast_falls, rises));
    endtask

    // run from an en rise
    task automatic check_run(input string name, input int expected, input bit searching);
        sample_rows();
        check_rows(name, expected, searching, 0, FAST_RISE, 1);
    endtask

    // run from a cal_en rise in HOLD, which keeps the held outputs until the
    // restart edge
    task automatic check_restart(input string name, input int expected, input logic [4:0] held_code);
        sample_rows();
        for (int s = 0; s < RESTART_EDGE; s++)
            if (!$isunknown(rows[s]) && rows[s] != {1'b1, 1'b0, 1'b0, held_code})
                fail($sformatf("%s: outputs %b after edge %0d, before the restart", name, rows[s], s));
        check_rows(name, expected, 1'b1, RESTART_EDGE, RESTART_EDGE, 1);
    endtask

    // en rise and the run that follows, left enabled
    task automatic enabled_run(input string name, input int knee_code, input real offset,
                               input bit searching);
        knee = knee_code;
        cal_en = searching;
        repeat (3) @(posedge clk);
        // leave a stale latch result that is wrong for the first bit
        cmp = !(5'd16 <= knee_code);
        raise_enable(name, offset);
        check_run(name, knee_code, searching);
    endtask

    task automatic full_run(input int knee_code, input real offset, input bit searching);
        string name;
        name = $sformatf("knee %0d, en %0.1f ns after clk, cal_en %b", knee_code, offset, searching);
        enabled_run(name, knee_code, offset, searching);
        drop_enable(name);
    endtask

    // a search, cal_en low in HOLD, then a cal_en rise that searches again
    task automatic rise_after_search(input int first_knee, input int knee_code, input real offset);
        string      name;
        logic [4:0] held;
        name = $sformatf("cal_en rise in hold after a search, knee %0d then %0d, %0.1f ns after clk",
                         first_knee, knee_code, offset);
        enabled_run(name, first_knee, 1.0, 1'b1);
        held = code;
        drop_calibration(2);
        expect_held({name, ", cal_en low"}, HOLD_CYCLES, held, 1'b1);
        knee = knee_code;
        raise_calibration(name, offset);
        check_restart(name, knee_code, held);
        drop_enable(name);
    endtask

    // code 0 held with cal_en low at en, then a cal_en rise that searches
    task automatic rise_after_bypass(input int knee_code, input real offset);
        string name;
        name = $sformatf("cal_en rise in hold after code 0, knee %0d, %0.1f ns after clk",
                         knee_code, offset);
        enabled_run(name, knee_code, 1.0, 1'b0);
        expect_held(name, HOLD_CYCLES, 5'd0, 1'b1);
        raise_calibration(name, offset);
        check_restart(name, knee_code, 5'd0);
        drop_enable(name);
    endtask

    // cal_en low for two cycles from edge fall_edge of a search, then a rise
    // that restarts it with fast still high
    task automatic rise_during_search(input int fall_edge, input int knee_code, input real offset);
        string name;
        name = $sformatf("cal_en rise during a search, low from edge %0d, knee %0d, %0.1f ns after clk",
                         fall_edge, knee_code, offset);
        knee = (knee_code + 11) % 32;
        cal_en = 1'b1;
        repeat (3) @(posedge clk);
        raise_enable(name, 1.0);
        while (edges < fall_edge - 1) @(posedge clk);
        drop_calibration(2);
        knee = knee_code;
        raise_calibration(name, offset);
        sample_rows();
        check_rows(name, knee_code, 1'b1, RESTART_EDGE, RESTART_EDGE, 0);
        drop_enable(name);
    endtask

    // cal_en low at en, then a rise before code 0 is held
    task automatic rise_during_bypass(input int knee_code, input real offset);
        string name;
        name = $sformatf("cal_en rise before code 0 is held, knee %0d, %0.1f ns after clk",
                         knee_code, offset);
        knee = knee_code;
        cal_en = 1'b0;
        repeat (3) @(posedge clk);
        raise_enable(name, 1.0);
        while (edges < RESTART_EDGE) @(posedge clk);
        raise_calibration(name, offset);
        sample_rows();
        check_rows(name, knee_code, 1'b1, RESTART_EDGE, RESTART_EDGE, 0);
        drop_enable(name);
    endtask

    // cal_en falling at edge fall_edge of a search leaves the search alone
    task automatic fall_during_search(input int fall_edge, input int knee_code);
        string name;
        name = $sformatf("cal_en fall at edge %0d of a search, knee %0d", fall_edge, knee_code);
        knee = knee_code;
        cal_en = 1'b1;
        repeat (3) @(posedge clk);
        cmp = !(5'd16 <= knee_code);
        raise_enable(name, 1.0);
        fork
            check_run(name, knee_code, 1'b1);
            begin
                while (edges < fall_edge) @(posedge clk);
                #3 cal_en = 1'b0;
            end
        join
        expect_held({name, ", in hold"}, HOLD_CYCLES, knee_code[4:0], 1'b1);
        drop_enable(name);
    endtask

    // a cal_en rise with en low does nothing, and the next en searches
    task automatic rise_with_en_low(input int knee_code, input real offset);
        string name;
        name = $sformatf("cal_en rise with en low, knee %0d, %0.1f ns after clk", knee_code, offset);
        cal_en = 1'b0;
        repeat (3) @(posedge clk);
        raise_calibration(name, offset);
        expect_held(name, HOLD_CYCLES, 5'd0, 1'b0);
        knee = knee_code;
        raise_enable(name, 1.0);
        check_run(name, knee_code, 1'b1);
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

        // cal_en rises and falls after en
        rise_after_search(13, 22, 1.0);
        rise_after_search(31, 0, PERIOD - 1.0);
        rise_after_search(0, 31, 7.0);
        rise_after_bypass(17, 1.0);
        rise_after_bypass(6, PERIOD - 1.0);
        rise_during_bypass(9, 1.0);
        rise_during_bypass(23, PERIOD - 1.0);
        rise_during_search(5, 28, PERIOD - 1.0);
        rise_during_search(12, 3, 1.0);
        rise_during_search(25, 19, 1.0);
        rise_during_search(35, 14, PERIOD - 1.0);
        fall_during_search(4, 11);
        fall_during_search(20, 25);
        fall_during_search(43, 8);
        fall_during_search(45, 20);
        rise_with_en_low(26, 1.0);
        rise_with_en_low(2, PERIOD - 1.0);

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
