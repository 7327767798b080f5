* Supply rejection measurement

.control
* Read the supply gain to OUT at each level
* Every result is preset to an impossible value, because a failed meas keeps its old value.
let gain_10k_0 = 1e30
let gain_1m_0 = 1e30
let gain_10k_128 = 1e30
let gain_1m_128 = 1e30
let gain_10k_255 = 1e30
let gain_1m_255 = 1e30
meas ac gain_10k_0 find vdb(xcode0.out) at=10k
meas ac gain_1m_0 find vdb(xcode0.out) at=1meg
meas ac gain_10k_128 find vdb(xcode128.out) at=10k
meas ac gain_1m_128 find vdb(xcode128.out) at=1meg
meas ac gain_10k_255 find vdb(xcode255.out) at=10k
meas ac gain_1m_255 find vdb(xcode255.out) at=1meg
let gain_10k = vector(3)
let gain_1m = vector(3)
let gain_10k[0] = gain_10k_0
let gain_10k[1] = gain_10k_128
let gain_10k[2] = gain_10k_255
let gain_1m[0] = gain_1m_0
let gain_1m[1] = gain_1m_128
let gain_1m[2] = gain_1m_255
if (vecmax(gain_10k) > 1e29) | (vecmax(gain_1m) > 1e29)
  echo "psrr: a level has no supply gain at 10 kHz or 1 MHz"
  quit 1
end

* Figures: the lowest rejection of the three levels
let psrr_10k_code0_db = -gain_10k_0
let psrr_1m_code0_db = -gain_1m_0
let psrr_10k_code128_db = -gain_10k_128
let psrr_1m_code128_db = -gain_1m_128
let psrr_10k_code255_db = -gain_10k_255
let psrr_1m_code255_db = -gain_1m_255
echo "psrr_10k_code0_db = $&psrr_10k_code0_db"
echo "psrr_10k_code128_db = $&psrr_10k_code128_db"
echo "psrr_10k_code255_db = $&psrr_10k_code255_db"
echo "psrr_1m_code0_db = $&psrr_1m_code0_db"
echo "psrr_1m_code128_db = $&psrr_1m_code128_db"
echo "psrr_1m_code255_db = $&psrr_1m_code255_db"
let psrr_10k_db = -vecmax(gain_10k)
let psrr_1m_db = -vecmax(gain_1m)
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_1m_db = $&psrr_1m_db"
.endc
