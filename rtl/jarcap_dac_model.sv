// Jarcap DAC real-number model

`timescale 1ns / 1ps

module jarcap_dac_model (
    input  real VDD,
    input  real VSS,
    input  real VREFP,
    input  real VREFN,
    input  real VCM,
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
    output real OUT
);

    localparam int  VD_POINTS = 64;
    localparam real UNIT = 9.2e-15;

    // Array, feedback and parasitic capacitances (F)
    real c_bit [8];
    real c_bt;
    real c_f;
    real c_p;

    // Op-amp DC input voltage V(INP) - V(INN) against its output, and the
    // constant offset of the reset-to-amplify transfer
    real vd_out [VD_POINTS];
    real vd_in  [VD_POINTS];
    int  vd_count;
    real v_res;

    // Output held from the last reset
    real v_reset;

    // Sequencer
    wire       ph1e, ph1, ph2;
    wire [7:0] selp, seln;

    jarcap_seq seq (
        .CLK  (CLK),   .RST_N(RST_N), .PD   (PD),
        .D7   (D7),    .D6   (D6),    .D5   (D5),    .D4   (D4),
        .D3   (D3),    .D2   (D2),    .D1   (D1),    .D0   (D0),
        .PH1E (ph1e),  .PH1  (ph1),   .PH2  (ph2),
        .SELP7(selp[7]), .SELP6(selp[6]), .SELP5(selp[5]), .SELP4(selp[4]),
        .SELP3(selp[3]), .SELP2(selp[2]), .SELP1(selp[1]), .SELP0(selp[0]),
        .SELN7(seln[7]), .SELN6(seln[6]), .SELN5(seln[5]), .SELN4(seln[4]),
        .SELN3(seln[3]), .SELN2(seln[2]), .SELN1(seln[1]), .SELN0(seln[0])
    );

    // Op-amp DC input voltage at an output level, linear between sweep points
    function automatic real vd(input real v);
        int k;
        if (vd_count < 2) return 0.0;
        k = 0;
        while (k < vd_count - 2 && v > vd_out[k + 1]) k++;
        return vd_in[k] + (vd_in[k + 1] - vd_in[k]) * (v - vd_out[k]) / (vd_out[k + 1] - vd_out[k]);
    endfunction

    // Total capacitance on S
    function automatic real c_total();
        real sum;
        sum = c_f + c_bt + c_p;
        for (int i = 0; i < 8; i++) sum += c_bit[i];
        return sum;
    endfunction

    // Reset: unity feedback, so OUT = VCM - Vd(OUT), which is VCM + Vos
    function automatic real reset_level();
        real v;
        v = VCM;
        for (int n = 0; n < 50; n++) v = VCM - vd(v);
        return v;
    endfunction

    // Amplify: C_F (OUT - VCM - Vres) = (VREFP - VREFN) sum b_i C_i
    //                                   - (C_F + C_arr + C_p)(Vd(OUT) - Vd(reset))
    function automatic real amplify_level(input logic [7:0] bits);
        real charge, v, v_next;
        charge = 0.0;
        for (int i = 0; i < 8; i++) if (bits[i]) charge += (VREFP - VREFN) * c_bit[i];
        v = VCM + v_res + charge / c_f;
        for (int n = 0; n < 50; n++) begin
            v_next = VCM + v_res + (charge - c_total() * (vd(v) - vd(v_reset))) / c_f;
            if (v_next - v < 1e-12 && v - v_next < 1e-12) return v_next;
            v = v_next;
        end
        return v;
    endfunction

    // Load the parameters: ideal values, or the file named by +jarcap_model=PATH
    // Each line of the file is a name and a value, or "vd OUT VD" for one sweep point.
    initial begin
        string path, line, name;
        int    file, count;
        real   first, second;

        for (int i = 0; i < 8; i++) c_bit[i] = UNIT * (1 << i);
        c_bt     = UNIT;
        c_f      = 256 * UNIT;
        c_p      = 0.0;
        v_res    = 0.0;
        vd_count = 0;

        if ($value$plusargs("jarcap_model=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "jarcap_dac_model: cannot open %s", path);
            while ($fgets(line, file)) begin
                count = $sscanf(line, "%s %f %f", name, first, second);
                if (count <= 0 || name.substr(0, 0) == "#") begin
                    // blank line or comment
                end
                else if (count < 2) $fatal(1, "jarcap_dac_model: unreadable line in %s: %s", path, line);
                else if (name == "vd") begin
                    if (count != 3 || vd_count == VD_POINTS)
                        $fatal(1, "jarcap_dac_model: bad or too many vd points in %s", path);
                    vd_out[vd_count] = first;
                    vd_in[vd_count]  = second;
                    vd_count++;
                end
                else if (name == "c_b0") c_bit[0] = first;
                else if (name == "c_b1") c_bit[1] = first;
                else if (name == "c_b2") c_bit[2] = first;
                else if (name == "c_b3") c_bit[3] = first;
                else if (name == "c_b4") c_bit[4] = first;
                else if (name == "c_b5") c_bit[5] = first;
                else if (name == "c_b6") c_bit[6] = first;
                else if (name == "c_b7") c_bit[7] = first;
                else if (name == "c_bt") c_bt = first;
                else if (name == "c_f")  c_f = first;
                else if (name == "c_p")  c_p = first;
                else if (name == "v_res") v_res = first;
                else $fatal(1, "jarcap_dac_model: unknown parameter %s in %s", name, path);
            end
            $fclose(file);
            for (int k = 1; k < vd_count; k++)
                if (vd_out[k] <= vd_out[k - 1])
                    $fatal(1, "jarcap_dac_model: vd points in %s do not rise", path);
        end
    end

    // Keep OUT within the rails
    function automatic real rail(input real v);
        if (v > VDD) return VDD;
        if (v < VSS) return VSS;
        return v;
    endfunction

    // Follow the phases
    // Between phases every switch is open, so OUT holds its last value. In
    // power-down the switches tie OUT to VCM, whatever the phases.
    initial OUT = 0.0;

    always @(ph1e, ph2, seln, selp, PD, VCM, VREFP, VREFN, VDD, VSS) begin
        if (PD === 1'b1) begin
            OUT = VCM;
        end
        else if ((selp & seln) != 8'h00 || (ph1e && ph2)) begin
            $error("jarcap_dac_model: overlap at %t: PH1E %b PH2 %b SELP %b SELN %b", $realtime, ph1e, ph2, selp, seln);
            OUT = 0.0 / 0.0;
        end
        else if (ph1e) begin
            v_reset = reset_level();
            OUT = rail(v_reset);
        end
        else if (ph2) begin
            OUT = rail(amplify_level(seln));
        end
    end

endmodule
