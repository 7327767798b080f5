// Jarcap model code sweep

`timescale 1ns / 1ps

module jarcap_model_sweep;

    // Rising CLK edges from RST_N rising to the first amplify
    localparam int WAKE_EDGES = 4;

    real vdd = 1.8, vrefp = 1.3, vrefn = 0.3, vcm = 0.3;
    real out;
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic pd = 1'b0;
    logic [7:0] code = 8'h00;

    jarcap_dac_model dut (
        .VDD(vdd), .VSS(0.0), .VREFP(vrefp), .VREFN(vrefn), .VCM(vcm),
        .CLK(clk), .RST_N(rst_n), .PD(pd),
        .D7(code[7]), .D6(code[6]), .D5(code[5]), .D4(code[4]),
        .D3(code[3]), .D2(code[2]), .D1(code[1]), .D0(code[0]),
        .OUT(out)
    );

    // Read a level in volts from +NAME=V, or keep the default
    function automatic real level(input string name, input real default_value);
        string text, rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text)) return default_value;
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "jarcap_model_sweep: +%s=%s is not a number", name, text);
        return value;
    endfunction

    // Clock at 1 MHz, high for reset
    always #500 clk = ~clk;

    // Step through every code, one a clock, and record OUT at the end of amplify
    initial begin
        string path;
        int    file;

        if (!$value$plusargs("record=%s", path)) $fatal(1, "jarcap_model_sweep: give +record=PATH");

        // Take the reference pins' DC levels
        vrefp = level("vrefp", vrefp);
        vrefn = level("vrefn", vrefn);
        $display("jarcap_model_sweep: VREFP %.6f V, VREFN %.6f V", vrefp, vrefn);

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "jarcap_model_sweep: cannot write %s", path);
        $fdisplay(file, "# code, OUT (V) at the end of amplify, from rtl/jarcap_dac_model.sv");

        // Wait out the wake count that the reset started
        #200 rst_n = 1'b1;
        repeat (WAKE_EDGES) @(posedge clk);
        for (int k = 0; k < 256; k++) begin
            code = k[7:0];
            @(negedge clk);
            #497;
            $fdisplay(file, "%0d %.12e", k, out);
            @(posedge clk);
        end
        $fclose(file);
        $finish;
    end

endmodule
