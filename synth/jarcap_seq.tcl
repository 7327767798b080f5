# Jarcap sequencer synthesis

yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cells $kit/spice/sky130_fd_sc_hd.spice
set build build/seq
set ports {
    CLK RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 PH1E PH1 PH2
    SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
    SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0
}

proc step {text} {
    puts "jarcap_seq: $text"
    flush stdout
}

# Clear old outputs, so a failed run leaves none behind
file mkdir $build
file delete -force {*}[glob -nocomplain $build/jarcap_seq.*]

step "reading $liberty"
read_liberty -lib $liberty

step "reading rtl/jarcap_seq.sv"
read_slang rtl/jarcap_seq.sv --top jarcap_seq
hierarchy -check -top jarcap_seq

step "synthesising"
synth -top jarcap_seq -flatten

# Map without the lpflow cells
# They are isolation and level-shift cells for split power domains, which the
# sky130hd flow platform also marks dont_use. abc otherwise takes
# lpflow_isobufsrc_1 for the AND of RST_N and the inverted PD.
step "mapping flops and logic to sky130_fd_sc_hd"
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean

# Tie constants to a kit cell, never to a rail in the netlist
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean

step "checking the mapped netlist"
check -assert -noinit
tee -o $build/jarcap_seq.stat stat -liberty $liberty

# Fail on any cell that is not a kit cell
select -assert-none t:\$*

# Fail if the gap delay chains were lost
select -assert-min 32 t:sky130_fd_sc_hd__clkdlybuf4s50_1

step "writing $build/jarcap_seq.v"
write_verilog -noattr $build/jarcap_seq.v
write_json $build/jarcap_seq.json

step "writing $build/jarcap_seq.spice"
exec tclsh synth/netlist_spice.tcl $build/jarcap_seq.json $cells $build/jarcap_seq.spice {*}$ports >@ stdout

# List the kept cells, which the flow makes dont_touch and checks after routing
step "writing $build/jarcap_seq.kept"
exec tclsh synth/kept_cells.tcl $build/jarcap_seq.json $build/jarcap_seq.kept >@ stdout

step "done"
