* Jarcap top level

* Switched capacitor network: array, switches and the wiring between them
.subckt jarcap_dac_network VDD VSS VREFP VREFN VCM S OUT PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD
Xarray S F VREFP B7 B6 B5 B4 B3 B2 B1 B0 VSS jarcap_array
Xsw VDD VSS VREFP VREFN VCM S F OUT B7 B6 B5 B4 B3 B2 B1 B0 PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD jarcap_switches

* Estimated wire loads between blocks, until the core is drawn
Cw_out OUT VSS 30f
Cw_vcm VCM VSS 20f
Cw_vrefp VREFP VSS 40f
Cw_vrefn VREFN VSS 40f
.ends jarcap_dac_network

* Analog core: op-amp, bias and the switched capacitor network
.subckt jarcap_dac_core VDD VSS VREFP VREFN VCM S OUT PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD
Xamp VDD VSS VCM S OUT IBIAS PD jarcap_opamp
Xbias VDD VSS IBIAS PD jarcap_bias
Xnet VDD VSS VREFP VREFN VCM S OUT PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD jarcap_dac_network

* Estimated wire load on the bias line, until the core is drawn
Cw_ibias IBIAS VSS 10f
.ends jarcap_dac_core

* Whole DAC: sequencer and analog core
.subckt jarcap_dac VDD VSS VREFP VREFN VCM CLK RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 OUT
Xseq CLK RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 VDD VSS jarcap_seq
Xcore VDD VSS VREFP VREFN VCM S OUT PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD jarcap_dac_core

* Estimated wire loads on the control lines, until the core is drawn
Cw_pd PD VSS 15f
Cw_ph1e PH1E VSS 15f
Cw_ph1 PH1 VSS 15f
Cw_ph2 PH2 VSS 15f
.ends jarcap_dac
