// Jarcap phase sequencer

module jarcap_seq (
    input  wire CLK,
    input  wire RST_N,
    input  wire PD,
    input  wire D7,
    input  wire D6,
    input  wire D5,
    input  wire D4,
    input  wire D3,
    input  wire D2,
    input  wire D1,
    input  wire D0,
    output wire PH1E,
    output wire PH1,
    output wire PH2,
    output wire SELP7,
    output wire SELP6,
    output wire SELP5,
    output wire SELP4,
    output wire SELP3,
    output wire SELP2,
    output wire SELP1,
    output wire SELP0,
    output wire SELN7,
    output wire SELN6,
    output wire SELN5,
    output wire SELN4,
    output wire SELN3,
    output wire SELN2,
    output wire SELN1,
    output wire SELN0
);

    // Stop the flops' clock in power-down
    // The flops see no CLK edge while PD is high, so a running CLK costs no supply
    // current then. The clock is held high rather than low, so that releasing PD
    // never makes a rising edge and the wake count starts at a real one.
    wire clk_run;

    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__or2_1 clock_gate (.A(CLK), .B(PD), .X(clk_run));

    // Count the wake cycles
    // RST_N low empties the count, as PD high does, so amplify waits four rising
    // edges after the later of the two releases, in either order and at any skew,
    // and a reset alone leaves every flop known. Every reset therefore also waits
    // the count, 4 us at 1 MHz. A release on a CLK edge can make the first stage
    // resolve late, which only adds a cycle.
    localparam int WAKE_STAGES = 3;
    wire [WAKE_STAGES:0] wake;
    wire run_clear_n = RST_N & ~PD;

    assign wake[0] = 1'b1;

    for (genvar i = 0; i < WAKE_STAGES; i++) begin : wake_stage
        sky130_fd_sc_hd__dfrtp_1 wake_flop (
            .CLK(clk_run), .D(wake[i]), .RESET_B(run_clear_n), .Q(wake[i+1])
        );
    end

    // Enable amplify from a rising CLK edge
    // The enable is set only on a rising edge, so the first amplify after the
    // wake count is always a whole CLK low phase.
    logic run;

    always_ff @(posedge clk_run or negedge run_clear_n) begin
        if (!run_clear_n) run <= 1'b0;
        else              run <= wake[WAKE_STAGES];
    end

    wire amp;

    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__nor2b_1 amp_gate (.A(CLK), .B_N(run), .Y(amp));

    // Generate the phases
    // Each phase edge is gated by the delayed pin of the phase before it, so
    // the order holds on both edges whatever the loads on the pins.
    wire ph1e_off, ph1_off, ph2_on, ph2_off;
    wire ph1e_raw, ph1_raw, ph2_raw, ph2d;
    wire ph1e_n, ph1_n, ph2_n;

    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__nor2b_1 ph1e_gate (.A(amp), .B_N(ph2_off), .Y(ph1e_raw));
    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__buf_4 ph1e_drive (.A(ph1e_raw), .X(PH1E));

    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__a21boi_1 ph1_gate (.A1(amp), .A2(ph1e_off), .B1_N(ph2_off), .Y(ph1_raw));
    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__buf_4 ph1_drive (.A(ph1_raw), .X(PH1));

    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__and2_1 ph2_gate (.A(amp), .B(ph1_off), .X(ph2_raw));
    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__buf_4 ph2_drive (.A(ph2_raw), .X(PH2));

    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__and2_2 ph2d_gate (.A(PH2), .B(ph2_on), .X(ph2d));

    // Delay each phase edge
    // Every chain carries a rising edge for the gap it sets, because the
    // delay cells spread less over corners on that edge.
    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__inv_1 ph1e_invert (.A(PH1E), .Y(ph1e_n));
    jarcap_seq_delay ph1e_delay (.A(ph1e_n), .X(ph1e_off));

    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__inv_1 ph1_invert (.A(PH1), .Y(ph1_n));
    jarcap_seq_delay ph1_delay (.A(ph1_n), .X(ph1_off));

    jarcap_seq_delay ph2_rise_delay (.A(PH2), .X(ph2_on));

    (* keep = 1, dont_touch = "true" *)
    sky130_fd_sc_hd__inv_1 ph2_invert (.A(PH2), .Y(ph2_n));
    // Clear this chain at once when PH2 rises. RST_N can end amplify a few ns
    // after PH2 rose, and a plain chain would still hold the old high level and
    // close PH1E and PH1 with no gap, then open them again.
    jarcap_seq_delay #(.CLEAR(1)) ph2_fall_delay (.A(ph2_n), .X(ph2_off));

    // Capture the code on falling CLK
    // RST_N and PD clear the code only after PH1 has been back high for one
    // chain delay. Clearing it in amplify would race SELP rising against SELN
    // falling on a set bit. Taken straight from PH1, the clear's release is timed
    // from the falling edge through amp_gate and misses the flop's removal time
    // behind clock_gate at the slow corner.
    logic [7:0] code;
    wire code_clear_n = run_clear_n | ph1_off;

    always_ff @(negedge clk_run or negedge code_clear_n) begin
        if (!code_clear_n) code <= '0;
        else               code <= {D7, D6, D5, D4, D3, D2, D1, D0};
    end

    // Decode the bottom-plate selects
    wire [7:0] seln = code & {8{ph2d}};
    wire [7:0] selp = ~code | {8{PH1}};

    assign {SELN7, SELN6, SELN5, SELN4, SELN3, SELN2, SELN1, SELN0} = seln;
    assign {SELP7, SELP6, SELP5, SELP4, SELP3, SELP2, SELP1, SELP0} = selp;

endmodule

module jarcap_seq_delay #(
    parameter int STAGES = 8,
    parameter bit CLEAR  = 0
) (
    input  wire A,
    output wire X
);

    wire [STAGES:0] tap;

    assign tap[0] = A;

    // Chain the stages
    // Use clkdlybuf4s50_1 here. The dlygate4sd3_1 stops ngspice at ss and
    // -40 C with a BSIM4 parameter error in its long PMOS, and dlymetal6s6s_1
    // needs 18 stages a gap, which makes the whole-DAC decks slow.
    for (genvar i = 0; i < STAGES; i++) begin : stage
        if (CLEAR) begin : cleared
            wire delayed;
            (* keep = 1, dont_touch = "true" *)
            sky130_fd_sc_hd__clkdlybuf4s50_1 delay_cell (.A(tap[i]), .X(delayed));
            (* keep = 1, dont_touch = "true" *)
            sky130_fd_sc_hd__and2_1 clear_gate (.A(delayed), .B(A), .X(tap[i+1]));
        end
        else begin : plain
            (* keep = 1, dont_touch = "true" *)
            sky130_fd_sc_hd__clkdlybuf4s50_1 delay_cell (.A(tap[i]), .X(tap[i+1]));
        end
    end

    assign X = tap[STAGES];

endmodule
