Function measurement on an OUT of known levels at the end of each amplify
.param e0=0 e1=0 e15=0 e51=0 e85=0 e127=0 e128=0 e255=0 early=1
.param p0=1.8 p1=1.8 p2=1.8 p3=1.8 p4=1.8 p5=1.8 p6=1.8 p7=1.8 ph2_end=1001n

* One clock of OUT and PH2, from the CLK fall at start+500 ns
* OUT is 0.3 V in reset, 20 mV high until 900 ns, then the level until CLK rises at 1 us. PH2 rises at 507.5 ns
* and falls at ph2_end.
.subckt amplify_window A B P Q start=0 level=0 ph2=1.8 ph2_end=1001n
Vwindow A B pwl(0 0 {start+501n} 0 {start+502n} {level+20m} {start+900n} {level+20m} {start+901n} {level}
+ {start+1001n} {level} {start+1002n} 0)
Vph2 P Q pwl(0 0 {start+507n} 0 {start+508n} {ph2} {start+ph2_end} {ph2} {start+ph2_end+1n} 0)
.ends amplify_window

* CLK as the bench start gives it: three 10 ns pulses from 170 ns, high from 250 ns, and falling at 500 ns
* With early=0 CLK stays low until 250 ns.
Vclk clk clk_early pulse(1.8 0 500n 1n 1n 499n 1u)
Vclk_early clk_early 0 pwl(0 -1.8 170n -1.8 171n {-1.8+1.8*early} 180n {-1.8+1.8*early} 181n -1.8
+ 190n -1.8 191n {-1.8+1.8*early} 200n {-1.8+1.8*early} 201n -1.8 210n -1.8 211n {-1.8+1.8*early}
+ 220n {-1.8+1.8*early} 221n -1.8 250n -1.8 251n 0)

* Codes 0 1 15 51 85 127 128 255 in turn, each error in mV added to its ideal level
Vreset n0 0 0.3
Xcode0 n1 n0 q1 0 amplify_window start=0 level={0/256 + e0*1m} ph2={p0} ph2_end={ph2_end}
Xcode1 n2 n1 q2 q1 amplify_window start=1u level={1/256 + e1*1m} ph2={p1} ph2_end={ph2_end}
Xcode15 n3 n2 q3 q2 amplify_window start=2u level={15/256 + e15*1m} ph2={p2} ph2_end={ph2_end}
Xcode51 n4 n3 q4 q3 amplify_window start=3u level={51/256 + e51*1m} ph2={p3} ph2_end={ph2_end}
Xcode85 n5 n4 q5 q4 amplify_window start=4u level={85/256 + e85*1m} ph2={p4} ph2_end={ph2_end}
Xcode127 n6 n5 q6 q5 amplify_window start=5u level={127/256 + e127*1m} ph2={p5} ph2_end={ph2_end}
Xcode128 n7 n6 q7 q6 amplify_window start=6u level={128/256 + e128*1m} ph2={p6} ph2_end={ph2_end}
Xcode255 out n7 ph2 q7 amplify_window start=7u level={255/256 + e255*1m} ph2={p7} ph2_end={ph2_end}
Rload out 0 1k
Rph2 ph2 0 1k
Rclk clk 0 1k

.control
tran 1n 8.02u
let function_out = v(out)
let function_clk = v(clk)
let function_ph2 = v(ph2)
.endc
.include bench/measure/function.spice
.end
