// Jarcap sequencer reset test

`timescale 1ns / 1ps

module jarcap_seq_reset_tb;

    localparam real HALF_NS = 500.0;
    localparam real PERIOD_NS = 1000.0;
    localparam int  RUN_CLOCKS = 40;
    localparam int  SEED = 4099;
    localparam real TIME_LIMIT_NS = 100000.0;

    // Fewer sampled checks than this means that the test never reached its window
    localparam int  SAMPLES_MIN = 2 * RUN_CLOCKS;

    real vdd = 1.8, vss = 0.0, vrefp = 1.3, vrefn = 0.3, vcm = 0.3;
    real out_pd_low, out_pd_high, out_short;
    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic pd_low = 1'bx;
    logic pd_high = 1'bx;
    logic [7:0] d = 8'hxx;
    logic rst_short_n = 1'bx;
    logic pd_short = 1'bx;
    logic [7:0] d_short = 8'hxx;

    wire [18:0] outputs_pd_low, outputs_pd_high, outputs_short;

    // Reset one DAC with PD low and one with PD high, from the same inputs
    jarcap_seq_reset_dut dut_pd_low (
        .vdd(vdd), .vss(vss), .vrefp(vrefp), .vrefn(vrefn), .vcm(vcm),
        .clk(clk), .rst_n(rst_n), .pd(pd_low), .d(d), .out(out_pd_low), .outputs(outputs_pd_low)
    );

    jarcap_seq_reset_dut dut_pd_high (
        .vdd(vdd), .vss(vss), .vrefp(vrefp), .vrefn(vrefn), .vcm(vcm),
        .clk(clk), .rst_n(rst_n), .pd(pd_high), .d(d), .out(out_pd_high), .outputs(outputs_pd_high)
    );

    // Reset a third DAC with PD low for 100 ns inside one CLK high phase, so that no
    // clock edge helps the reset, with its code known from then on
    jarcap_seq_reset_dut dut_short (
        .vdd(vdd), .vss(vss), .vrefp(vrefp), .vrefn(vrefn), .vcm(vcm),
        .clk(clk), .rst_n(rst_short_n), .pd(pd_short), .d(d_short), .out(out_short), .outputs(outputs_short)
    );

    function automatic string output_name(input int index);
        if (index == 18) return "PH1E";
        if (index == 17) return "PH1";
        if (index == 16) return "PH2";
        if (index >= 8)  return $sformatf("SELP%0d", index - 8);
        return $sformatf("SELN%0d", index);
    endfunction

    // Count every unknown output value and every NaN on OUT, at every check
    int unknown_count = 0;
    int samples = 0;
    bit watching = 1'b0;

    task automatic check_one(input string when, input string which, input logic [18:0] outputs, input real out);
        for (int index = 18; index >= 0; index--) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown_count++;
                $display("UNKNOWN at %0.3f ns (%s, %s): %s is %b", $realtime, when, which, output_name(index), outputs[index]);
            end
        end
        if (out != out) begin
            unknown_count++;
            $display("UNKNOWN at %0.3f ns (%s, %s): OUT is NaN", $realtime, when, which);
        end
    endtask

    task automatic check_known(input string when);
        check_one(when, "PD low", outputs_pd_low, out_pd_low);
        check_one(when, "PD high", outputs_pd_high, out_pd_high);
        check_one(when, "short reset", outputs_short, out_short);
    endtask

    always @(outputs_pd_low, outputs_pd_high, outputs_short) if (watching) check_known("output change");
    always @(out_pd_low, out_pd_high, out_short) if (watching) check_known("OUT change");

    initial begin
        wait (watching);
        forever begin
            @(clk);
            #100;
            check_known("sample");
            samples++;
        end
    end

    // Power up with every input unknown, then start the clock with RST_N still unknown
    initial begin
        #40.0;
        clk = 1'b1;
        forever #(HALF_NS) clk = ~clk;
    end

    // Drive RST_N low off the clock edges, with PD low on one DAC and high on the other,
    // and watch from one period later
    realtime reset_fall;

    initial begin
        integer seed;
        seed = SEED;

        $display("jarcap_seq_reset_tb: inputs unknown from 0 ns, clock from 40 ns");
        #2333.3;
        rst_n = 1'b0;
        pd_low = 1'b0;
        pd_high = 1'b1;
        rst_short_n = 1'b0;
        pd_short = 1'b0;
        d_short = 8'ha5;
        reset_fall = $realtime;
        $display("jarcap_seq_reset_tb: RST_N low at %0.3f ns with D unknown, PD low on one DAC and high on the other",
                 reset_fall);
        #100.0;
        rst_short_n = 1'b1;
        $display("jarcap_seq_reset_tb: RST_N high at %0.3f ns on the DAC with the short reset, its code 0xa5", $realtime);

        #(PERIOD_NS - 100.0);
        watching = 1'b1;
        $display("jarcap_seq_reset_tb: watching from %0.3f ns", $realtime);
        check_known("one period after RST_N fell");

        #(2 * PERIOD_NS + 271.9);
        rst_n = 1'b1;
        $display("jarcap_seq_reset_tb: RST_N high at %0.3f ns, D known from the next rising edge", $realtime);

        // Release PD one period later, in a low phase, and run the codes through its wake count
        fork
            begin
                #(PERIOD_NS);
                pd_high = 1'b0;
                $display("jarcap_seq_reset_tb: PD low at %0.3f ns on the DAC held in power-down", $realtime);
            end
        join_none

        // Run known codes, D changing on the rising edge
        for (int k = 0; k < RUN_CLOCKS; k++) begin
            @(posedge clk);
            d <= $random(seed);
        end
        @(posedge clk);
        #1;

        if (samples < SAMPLES_MIN)
            $fatal(1, "jarcap_seq_reset_tb: %0d sampled checks, fewer than %0d", samples, SAMPLES_MIN);
        $display("jarcap_seq_reset_tb: %0d sampled checks", samples);
        $display("unknown_outputs = %0d", unknown_count);
        $finish;
    end

    // Stop a run that never ends
    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "jarcap_seq_reset_tb: no end after %0.0f ns", TIME_LIMIT_NS);
    end

endmodule

// One DAC model with all 19 sequencer outputs brought out, PH1E first and SELN0 last
module jarcap_seq_reset_dut (
    input  real        vdd,
    input  real        vss,
    input  real        vrefp,
    input  real        vrefn,
    input  real        vcm,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [7:0] d,
    output real        out,
    output wire [18:0] outputs
);

    jarcap_dac_model dut (
        .VDD(vdd), .VSS(vss), .VREFP(vrefp), .VREFN(vrefn), .VCM(vcm),
        .CLK(clk), .RST_N(rst_n), .PD(pd),
        .D7(d[7]), .D6(d[6]), .D5(d[5]), .D4(d[4]),
        .D3(d[3]), .D2(d[2]), .D1(d[1]), .D0(d[0]),
        .OUT(out)
    );

    assign outputs = {
        dut.seq.PH1E, dut.seq.PH1, dut.seq.PH2,
        dut.seq.SELP7, dut.seq.SELP6, dut.seq.SELP5, dut.seq.SELP4,
        dut.seq.SELP3, dut.seq.SELP2, dut.seq.SELP1, dut.seq.SELP0,
        dut.seq.SELN7, dut.seq.SELN6, dut.seq.SELN5, dut.seq.SELN4,
        dut.seq.SELN3, dut.seq.SELN2, dut.seq.SELN1, dut.seq.SELN0
    };

endmodule
