// Jarcap sequencer logic bench

`timescale 1ns / 1ps

module jarcap_seq_tb;

    localparam real HALF_NS = 500.0;

    // Every phase gap is one chain of eight 0.5 ns delay cells
    localparam real GAP_MIN_NS = 4.0;

    // PH1E and PH1 return one chain after RST_N falls or PD rises, and the code clears one chain later
    localparam real RESET_SETTLE_NS = 5.0;
    localparam real CODE_SETTLE_NS = 10.0;

    // Rising CLK edges that the release of PD or RST_N holds reset for
    localparam int  WAKE_EDGES = 4;

    // PD pulses below, and the first amplify phases that follow a finished wake count
    localparam int  PD_PULSES = 12;
    localparam int  WAKE_AMPLIFIES = 11;

    localparam real OUT_TOLERANCE = 1e-6;
    localparam int  RANDOM_CODES = 260;
    localparam int  SEED = 7919;
    localparam real TIME_LIMIT_NS = 400000.0;

    // Read edge times 1 ps after an edge, so that every edge of the same time step is recorded first
    localparam real SETTLE_STEP_NS = 0.001;

    real vdd = 1.8, vss = 0.0, vrefp = 1.3, vrefn = 0.3, vcm = 0.3;
    real out;
    logic clk = 1'b1;
    logic rst_n = 1'bx;
    logic pd = 1'b0;
    logic [7:0] d = 8'h00;

    jarcap_dac_model dut (
        .VDD(vdd), .VSS(vss), .VREFP(vrefp), .VREFN(vrefn), .VCM(vcm),
        .CLK(clk), .RST_N(rst_n), .PD(pd),
        .D7(d[7]), .D6(d[6]), .D5(d[5]), .D4(d[4]),
        .D3(d[3]), .D2(d[2]), .D1(d[1]), .D0(d[0]),
        .OUT(out)
    );

    // Sequencer pins
    wire ph1e = dut.seq.PH1E;
    wire ph1  = dut.seq.PH1;
    wire ph2  = dut.seq.PH2;
    wire [7:0] selp = {dut.seq.SELP7, dut.seq.SELP6, dut.seq.SELP5, dut.seq.SELP4,
                       dut.seq.SELP3, dut.seq.SELP2, dut.seq.SELP1, dut.seq.SELP0};
    wire [7:0] seln = {dut.seq.SELN7, dut.seq.SELN6, dut.seq.SELN5, dut.seq.SELN4,
                       dut.seq.SELN3, dut.seq.SELN2, dut.seq.SELN1, dut.seq.SELN0};

    // Sequencer nets inside: the flops' gated clock and the code register
    wire clk_run = dut.seq.clk_run;
    wire [7:0] code_held = dut.seq.code;

    int failures = 0;
    int amplify_checks = 0;
    bit armed = 1'b0;
    bit amplified [256];

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // Clock at 1 MHz, high for reset
    always #(HALF_NS) clk = ~clk;

    // Count the rising edges since the later of PD falling and RST_N rising, up to the wake count
    // RST_N low empties the count as PD high does, as both empty the sequencer's wake register.
    int wake_edges = 0;

    always @(posedge pd) wake_edges = 0;
    always @(negedge rst_n) wake_edges = 0;
    always @(posedge clk) if (pd === 1'b0 && rst_n === 1'b1 && wake_edges < WAKE_EDGES) wake_edges <= wake_edges + 1;

    // Expect amplify after a rising edge with RST_N high, PD low and the wake count done,
    // on the code that D held at the falling edge
    logic run_expected = 1'b0;
    logic [7:0] code_expected = 8'h00;
    logic [7:0] d_at_rise = 8'h00;

    always @(posedge clk or negedge rst_n or posedge pd) begin
        if (!rst_n || pd) run_expected <= 1'b0;
        else              run_expected <= (wake_edges >= WAKE_EDGES - 1);
    end

    always @(negedge clk) begin
        if (rst_n && !pd) code_expected = d;
        else              code_expected = 8'h00;
    end

    always @(posedge clk) d_at_rise = d;

    // Record phase edges
    realtime ph1e_fall = -1.0e9, ph1_fall = -1.0e9, ph2_rise = -1.0e9, ph2_fall = -1.0e9;
    realtime reset_fall = -1.0e9, pd_rise = -1.0e9, clk_fall = -1.0e9;

    always @(negedge ph1e)  ph1e_fall  = $realtime;
    always @(negedge ph1)   ph1_fall   = $realtime;
    always @(posedge ph2)   ph2_rise   = $realtime;
    always @(negedge ph2)   ph2_fall   = $realtime;
    always @(negedge rst_n) reset_fall = $realtime;
    always @(posedge pd)    pd_rise    = $realtime;
    always @(negedge clk)   clk_fall   = $realtime;

    // Check the order leaving reset
    always @(negedge ph1) if (armed) begin
        realtime now;
        now = $realtime;
        #(SETTLE_STEP_NS);
        if (ph1e !== 1'b0)
            fail($sformatf("PH1 fell while PH1E was %b", ph1e));
        else if (now - ph1e_fall < GAP_MIN_NS)
            fail($sformatf("PH1 fell %0.3f ns after PH1E, less than %0.1f ns", now - ph1e_fall, GAP_MIN_NS));
    end

    always @(posedge ph2) if (armed) begin
        realtime now;
        now = $realtime;
        #(SETTLE_STEP_NS);
        if (ph1 !== 1'b0 || ph1e !== 1'b0)
            fail($sformatf("PH2 rose while PH1E was %b and PH1 was %b", ph1e, ph1));
        else if (now - ph1_fall < GAP_MIN_NS)
            fail($sformatf("PH2 rose %0.3f ns after PH1 fell, less than %0.1f ns", now - ph1_fall, GAP_MIN_NS));
    end

    // Check that SELN rises a chain after PH2, with PH2D
    logic [7:0] seln_last = 8'h00;

    always @(seln) begin
        logic [7:0] rising;
        realtime now;
        rising = seln & ~seln_last;
        seln_last = seln;
        now = $realtime;
        if (armed && rising != 8'h00) begin
            #(SETTLE_STEP_NS);
            if (ph2 !== 1'b1)
                fail($sformatf("SELN %b rose while PH2 was %b", rising, ph2));
            else if (now - ph2_rise < GAP_MIN_NS)
                fail($sformatf("SELN %b rose %0.3f ns after PH2, less than %0.1f ns", rising, now - ph2_rise, GAP_MIN_NS));
        end
    end

    // Check the order leaving amplify
    always @(negedge ph2) if (armed) begin
        #(SETTLE_STEP_NS);
        if (seln !== 8'h00) fail($sformatf("SELN %b still high after PH2 fell", seln));
    end

    always @(posedge ph1) if (armed) begin
        realtime now;
        now = $realtime;
        #(SETTLE_STEP_NS);
        if (ph2 !== 1'b0)
            fail("PH1 rose while PH2 was high");
        else if (now - ph2_fall < GAP_MIN_NS)
            fail($sformatf("PH1 rose %0.3f ns after PH2 fell, less than %0.1f ns", now - ph2_fall, GAP_MIN_NS));
    end

    always @(posedge ph1e) if (armed) begin
        realtime now;
        now = $realtime;
        #(SETTLE_STEP_NS);
        if (ph2 !== 1'b0)
            fail("PH1E rose while PH2 was high");
        else if (now - ph2_fall < GAP_MIN_NS)
            fail($sformatf("PH1E rose %0.3f ns after PH2 fell, less than %0.1f ns", now - ph2_fall, GAP_MIN_NS));
    end

    // Check overlaps at every change
    // These are read at once, not 1 ps later, because the model reacts to the same instant.
    always @(ph1e, ph1, ph2, selp, seln) if (armed) begin
        if (ph2 !== 1'b0 && (ph1 !== 1'b0 || ph1e !== 1'b0))
            fail($sformatf("phase overlap: PH1E %b PH1 %b PH2 %b", ph1e, ph1, ph2));
        if ((selp & seln) !== 8'h00)
            fail($sformatf("select overlap: SELP %b SELN %b", selp, seln));
    end

    // Check the reset hold at every change
    task automatic check_reset_hold(input string when);
        if (ph1e !== 1'b1 || ph1 !== 1'b1 || ph2 !== 1'b0 || seln !== 8'h00 || selp !== 8'hff)
            fail($sformatf("%s with RST_N low: PH1E %b PH1 %b PH2 %b SELP %b SELN %b",
                           when, ph1e, ph1, ph2, selp, seln));
    endtask

    always @(ph1e, ph1, ph2, selp, seln)
        if (armed && !rst_n && $realtime - reset_fall >= RESET_SETTLE_NS) check_reset_hold("output change");

    always @(negedge rst_n) begin
        #(RESET_SETTLE_NS);
        if (armed && !rst_n) check_reset_hold("settled");
    end

    // Check that no phase leaves reset while RST_N is low
    always @(negedge ph1e) if (armed && !rst_n) fail("PH1E fell with RST_N low");
    always @(negedge ph1)  if (armed && !rst_n) fail("PH1 fell with RST_N low");
    always @(posedge ph2)  if (armed && !rst_n) fail("PH2 rose with RST_N low");

    // Check the power-down hold: reset, no SELN and OUT at VCM
    int pd_checks = 0;
    int pd_settled = 0;

    task automatic check_pd_hold(input string when);
        pd_checks++;
        if (ph1e !== 1'b1 || ph1 !== 1'b1 || ph2 !== 1'b0 || seln !== 8'h00 || selp !== 8'hff)
            fail($sformatf("%s with PD high: PH1E %b PH1 %b PH2 %b SELP %b SELN %b",
                           when, ph1e, ph1, ph2, selp, seln));
        if (!(out - vcm <= OUT_TOLERANCE && vcm - out <= OUT_TOLERANCE))
            fail($sformatf("%s with PD high: OUT %.9f V, expected VCM %.9f V", when, out, vcm));
    endtask

    always @(ph1e, ph1, ph2, selp, seln)
        if (armed && pd === 1'b1 && $realtime - pd_rise >= RESET_SETTLE_NS) check_pd_hold("output change");

    always @(posedge pd) begin
        #(RESET_SETTLE_NS);
        if (armed && pd === 1'b1) begin
            pd_settled++;
            check_pd_hold("settled");
        end
    end

    // Check that the code register holds 0 in power-down
    task automatic check_pd_code(input string when);
        pd_checks++;
        if (code_held !== 8'h00) fail($sformatf("code register %b %s with PD high", code_held, when));
    endtask

    always @(posedge pd) begin
        #(CODE_SETTLE_NS);
        if (armed && pd === 1'b1) check_pd_code("settled");
    end

    // Check that no flop's clock moves in power-down
    // The gated clock may rise with PD itself, when PD comes in a CLK low phase.
    always @(clk_run) if (armed && pd === 1'b1 && $realtime > pd_rise)
        fail($sformatf("flop clock moved to %b with PD high", clk_run));

    // OUT and SELN react to PD at once, so they are checked without the settling time
    always @(out)
        if (armed && pd === 1'b1 && !(out - vcm <= OUT_TOLERANCE && vcm - out <= OUT_TOLERANCE))
            fail($sformatf("OUT %.9f V with PD high, expected VCM %.9f V", out, vcm));

    always @(posedge pd) begin
        #(SETTLE_STEP_NS);
        if (armed && pd === 1'b1 && !(out - vcm <= OUT_TOLERANCE && vcm - out <= OUT_TOLERANCE))
            fail($sformatf("OUT %.9f V just after PD rose, expected VCM %.9f V", out, vcm));
    end

    logic [7:0] seln_before = 8'h00;

    always @(seln) begin
        if (armed && pd === 1'b1 && (seln & ~seln_before) != 8'h00)
            fail($sformatf("SELN %b rose with PD high", seln & ~seln_before));
        seln_before = seln;
    end

    // Check that no phase leaves reset while PD is high or during the wake count
    always @(negedge ph1e) if (armed && (pd || wake_edges < WAKE_EDGES))
        fail($sformatf("PH1E fell with PD %b, %0d rising edges into the wake count", pd, wake_edges));
    always @(negedge ph1)  if (armed && (pd || wake_edges < WAKE_EDGES))
        fail($sformatf("PH1 fell with PD %b, %0d rising edges into the wake count", pd, wake_edges));
    always @(posedge ph2)  if (armed && (pd || wake_edges < WAKE_EDGES))
        fail($sformatf("PH2 rose with PD %b, %0d rising edges into the wake count", pd, wake_edges));

    // Check the first amplify after each wake count
    // It must start at a falling CLK edge at least four rising edges after the later of PD
    // falling and RST_N rising, whatever their order, keep PH2 high to the end of the CLK low
    // phase and end on the code captured at that falling edge.
    int  wake_amplifies = 0;
    int  rises_since_release = 0;
    bit  wake_pending = 1'b0;

    always @(posedge pd) wake_pending = 1'b0;
    always @(negedge pd) begin
        wake_pending = 1'b1;
        rises_since_release = 0;
    end
    always @(negedge rst_n) rises_since_release = 0;
    always @(posedge rst_n) rises_since_release = 0;
    always @(posedge clk) if (pd === 1'b0 && rst_n === 1'b1) rises_since_release++;

    // Check that every amplify, after a wake or a reset alone, follows a whole count
    always @(negedge ph1e) if (armed && rises_since_release < WAKE_EDGES)
        fail($sformatf("amplify began %0d rising edges after PD fell or RST_N rose, fewer than %0d",
                       rises_since_release, WAKE_EDGES));

    always @(negedge ph1e) if (armed && wake_pending) begin
        realtime start;
        logic [7:0] code;
        real target;
        start = $realtime;
        wake_pending = 1'b0;
        wake_amplifies++;
        if (clk !== 1'b0 || start - clk_fall > SETTLE_STEP_NS)
            fail($sformatf("first amplify after the wake count began %0.3f ns after the falling CLK edge",
                           start - clk_fall));
        #(HALF_NS - 1.0);
        code = code_expected;
        target = expected_out(code);
        if (ph2 !== 1'b1 || ph2_fall > start)
            fail($sformatf("first amplify after the wake count was cut short: PH2 %b, last fell at %0.3f ns",
                           ph2, ph2_fall));
        if (!(out - target <= OUT_TOLERANCE && target - out <= OUT_TOLERANCE))
            fail($sformatf("OUT %.9f V at the end of the first amplify after the wake count, expected %.9f V for code %0d",
                           out, target, code));
        $display("first amplify after the wake count from %0.3f ns, %0d rising edges after the last release, code %0d",
                 start, rises_since_release, code);
    end

    // Check OUT for NaN at every change
    always @(out) if (armed && out != out) fail("OUT is NaN");

    // Check the state and OUT against the reference
    function automatic real expected_out(input logic [7:0] code);
        return vcm + code / 256.0 * (vrefp - vrefn);
    endfunction

    task automatic check_state(input bit phase_end);
        real target;
        if (!rst_n && $realtime - reset_fall < RESET_SETTLE_NS) return;
        if (pd && $realtime - pd_rise < RESET_SETTLE_NS) return;
        if (pd) begin
            check_pd_hold("sample");
            check_pd_code("in a sample");
        end

        if (run_expected && !clk) begin
            if (ph1e !== 1'b0 || ph1 !== 1'b0 || ph2 !== 1'b1)
                fail($sformatf("not in amplify: PH1E %b PH1 %b PH2 %b", ph1e, ph1, ph2));
            if (seln !== code_expected || selp !== ~code_expected)
                fail($sformatf("SELP %b SELN %b in amplify, expected code %b (D at the falling edge), D at the rising edge was %b",
                               selp, seln, code_expected, d_at_rise));
            target = expected_out(code_expected);
            if (phase_end) begin
                amplify_checks++;
                amplified[code_expected] = 1'b1;
            end
        end
        else begin
            if (ph1e !== 1'b1 || ph1 !== 1'b1 || ph2 !== 1'b0 || seln !== 8'h00 || selp !== 8'hff)
                fail($sformatf("not in reset: PH1E %b PH1 %b PH2 %b SELP %b SELN %b", ph1e, ph1, ph2, selp, seln));
            target = vcm;
        end

        if (phase_end && !(out - target <= OUT_TOLERANCE && target - out <= OUT_TOLERANCE))
            fail($sformatf("OUT %.9f V at the end of %s, expected %.9f V",
                           out, (run_expected && !clk) ? "amplify" : "reset", target));
    endtask

    // Sample after the edges have settled and 1 ns before the next clock edge
    initial begin
        wait (armed);
        forever begin
            @(clk);
            #100;
            check_state(1'b0);
            #399;
            check_state(1'b1);
        end
    end

    // Pull RST_N low in a reset phase, then at instants inside each gap and in amplify
    task automatic pulse_reset(input realtime start, input realtime stop, input string where);
        #(start - $realtime);
        $display("RST_N low at %0.3f ns, %s", $realtime, where);
        rst_n = 1'b0;
        #(stop - start);
        rst_n = 1'b1;
        $display("RST_N high at %0.3f ns", $realtime);
    endtask

    // Take RST_N low from unknown, since the registers clear on its falling edge alone
    initial begin
        #1;
        rst_n = 1'b0;
        #199;
        rst_n = 1'b1;
        pulse_reset( 30250.0,  33250.0, "in a reset phase, held three periods");
        pulse_reset( 60737.3,  62811.7, "in amplify");
        pulse_reset( 90502.0,  91123.4, "between PH1E and PH1 leaving reset");
        pulse_reset(120506.0, 121902.6, "between PH1 and PH2");
        pulse_reset(150510.0, 151644.4, "between PH2 and SELN");
        pulse_reset(180002.0, 182499.1, "between PH2 and PH1 leaving amplify");
    end

    // Raise PD in a reset phase, in amplify, in the wake count, with RST_N and inside the gaps
    task automatic set_input(input realtime at, input string line, input logic level, input string what);
        #(at - $realtime);
        if (line == "PD") pd = level;
        else              rst_n = level;
        $display("%s at %0.3f ns", what, $realtime);
    endtask

    initial begin
        set_input( 20250.0, "PD", 1'b1, "PD high in a reset phase, held three periods");
        set_input( 23250.0, "PD", 1'b0, "PD low");
        set_input( 40737.3, "PD", 1'b1, "PD high in amplify");
        set_input( 42811.7, "PD", 1'b0, "PD low in amplify");
        set_input( 70250.0, "PD", 1'b1, "PD high in a reset phase");
        set_input( 71250.3, "PD", 1'b0, "PD low");
        set_input( 73650.0, "PD", 1'b1, "PD high again two rising edges into the wake count");
        set_input( 74100.5, "PD", 1'b0, "PD low");
        set_input(100250.0, "RST_N", 1'b0, "RST_N low before PD");
        set_input(100700.0, "PD", 1'b1, "PD high with RST_N low");
        set_input(102300.0, "RST_N", 1'b1, "RST_N high with PD high");
        set_input(103400.0, "PD", 1'b0, "PD low after RST_N");
        set_input(130737.3, "PD", 1'b1, "PD high in amplify before RST_N");
        set_input(131300.0, "RST_N", 1'b0, "RST_N low with PD high");
        set_input(132650.0, "PD", 1'b0, "PD low with RST_N low");
        set_input(134200.0, "RST_N", 1'b1, "RST_N high two rising edges after PD fell");
        set_input(160250.0, "PD", 1'b1, "PD high before RST_N");
        set_input(160650.0, "RST_N", 1'b0, "RST_N low with PD high");
        set_input(161250.0, "PD", 1'b0, "PD low with RST_N low");
        set_input(166300.0, "RST_N", 1'b1, "RST_N high five rising edges after PD fell");
        set_input(190502.0, "PD", 1'b1, "PD high between PH1E and PH1 leaving reset");
        set_input(192999.5, "PD", 1'b0, "PD low 0.5 ns before a rising edge");
        set_input(200510.0, "PD", 1'b1, "PD high between PH2 and SELN");
        set_input(201700.0, "PD", 1'b0, "PD low in a low phase");
        set_input(210002.0, "PD", 1'b1, "PD high between PH2 and PH1 leaving amplify");
        set_input(211250.0, "PD", 1'b0, "PD low");
        set_input(220250.0, "PD", 1'b1, "PD high with RST_N");
        set_input(220250.0, "RST_N", 1'b0, "RST_N low with PD");
        set_input(222948.0, "PD", 1'b0, "PD low 2 ns before RST_N rises, 52 ns before a rising edge");
        set_input(222950.0, "RST_N", 1'b1, "RST_N high");
        set_input(240250.0, "PD", 1'b1, "PD high with RST_N");
        set_input(240250.0, "RST_N", 1'b0, "RST_N low with PD");
        set_input(242948.0, "RST_N", 1'b1, "RST_N high 2 ns before PD falls, 52 ns before a rising edge");
        set_input(242950.0, "PD", 1'b0, "PD low");
    end

    // Drive the codes, D changing on the rising edge
    int directed[$] = '{0, 1, 2, 4, 8, 15, 16, 31, 32, 63, 64, 127, 128, 191, 192, 255};

    initial begin
        integer seed;
        seed = SEED;

        #100;
        armed = 1'b1;

        // Wait out the wake count that the first reset started
        repeat (WAKE_EDGES) @(posedge clk);
        $display("jarcap_seq_tb: %0d directed codes", directed.size());
        foreach (directed[k]) begin
            @(posedge clk);
            d <= directed[k];
        end

        $display("jarcap_seq_tb: %0d random codes, seed %0d", RANDOM_CODES, SEED);
        for (int k = 0; k < RANDOM_CODES; k++) begin
            @(posedge clk);
            d <= $random(seed);
        end

        // Finish after the last amplify has been sampled
        @(posedge clk);
        #1;

        foreach (directed[k])
            if (!amplified[directed[k]]) fail($sformatf("code %0d never reached the end of an amplify", directed[k]));
        if (wake_amplifies != WAKE_AMPLIFIES)
            fail($sformatf("%0d first amplify phases after a wake count, %0d expected", wake_amplifies, WAKE_AMPLIFIES));
        if (pd_settled != PD_PULSES)
            fail($sformatf("%0d PD pulses checked once settled, %0d expected", pd_settled, PD_PULSES));
        $display("jarcap_seq_tb: %0d amplify ends checked", amplify_checks);
        $display("jarcap_seq_tb: %0d power-down hold checks, %0d first amplify phases after a wake count",
                 pd_checks, wake_amplifies);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that never ends
    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "jarcap_seq_tb: no end after %0.0f ns", TIME_LIMIT_NS);
    end

endmodule
