Supply rejection measurement on three paths of known gain
.param flat0=-45 hp0=0 flat128=-50 hp128=0 flat255=-200 hp255=0.5

* Supply path: a flat gain in dB plus a high-pass of gain hp at 1 MHz
.subckt supply_path VDD flat=-200 hp=0
Eflat OUT mid VDD 0 {10**(flat/20)}
Chp VDD nhp {1/(6.283185307179586*1meg*1k)}
Rhp nhp 0 1k
Ehp mid 0 nhp 0 {hp}
.ends supply_path

Vdd vdd 0 dc 1.8 ac 1
Xcode0 vdd supply_path flat={flat0} hp={hp0}
Xcode128 vdd supply_path flat={flat128} hp={hp128}
Xcode255 vdd supply_path flat={flat255} hp={hp255}

.control
ac dec 10 1k 10meg
.endc
.include bench/measure/psrr.spice
.end
