Function measurement on an OUT of known levels at the end of each amplify
.param e0=0 e1=0 e64=0 e127=0 e128=0 e192=0 e254=0 e255=0

* One clock of OUT: 0.3 V in reset, 20 mV high until 900 ns, then the level until CLK rises at 1 us
.subckt amplify_window A B start=0 level=0
Vwindow A B pwl(0 0 {start+501n} 0 {start+502n} {level+20m} {start+900n} {level+20m} {start+901n} {level}
+ {start+1001n} {level} {start+1002n} 0)
.ends amplify_window

* Codes 0 1 64 127 128 192 254 255 in turn, each error in mV added to its ideal level
Vreset n0 0 0.3
Xcode0 n1 n0 amplify_window start=0 level={0/256 + e0*1m}
Xcode1 n2 n1 amplify_window start=1u level={1/256 + e1*1m}
Xcode64 n3 n2 amplify_window start=2u level={64/256 + e64*1m}
Xcode127 n4 n3 amplify_window start=3u level={127/256 + e127*1m}
Xcode128 n5 n4 amplify_window start=4u level={128/256 + e128*1m}
Xcode192 n6 n5 amplify_window start=5u level={192/256 + e192*1m}
Xcode254 n7 n6 amplify_window start=6u level={254/256 + e254*1m}
Xcode255 out n7 amplify_window start=7u level={255/256 + e255*1m}
Rload out 0 1k

.control
tran 1n 8u
.endc
.include bench/measure/function.spice
.end
