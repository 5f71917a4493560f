* ks_xor2_1 static output levels over every legal input vector

V1 vdd 0 {vdd}

* Drive each input rail from a kit inverter
* The sources carry the complement of each rail. Vectors (A, B) are 10, 00, 01, 11, 10 with steps at 1, 4, 7 and 10 ns.
VSA sa 0 pwl(0 0 1n 0 1.02n {vdd} 7n {vdd} 7.02n 0)
VSAN san 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 7n 0 7.02n {vdd})
VSB sb 0 pwl(0 {vdd} 4n {vdd} 4.02n 0 10n 0 10.02n {vdd})
VSBN sbn 0 pwl(0 0 4n 0 4.02n {vdd} 10n {vdd} 10.02n 0)
XDA a sa vdd 0 sg13g2_inv_1
XDAN an san vdd 0 sg13g2_inv_1
XDB b sb vdd 0 sg13g2_inv_1
XDBN bn sbn vdd 0 sg13g2_inv_1

* Cell under test
XDUT a an b bn y yn vdd 0 ks_xor2_1

* Load each output rail with four kit inverter inputs
XLY1 ly1 y vdd 0 sg13g2_inv_1
XLY2 ly2 y vdd 0 sg13g2_inv_1
XLY3 ly3 y vdd 0 sg13g2_inv_1
XLY4 ly4 y vdd 0 sg13g2_inv_1
XLYN1 lyn1 yn vdd 0 sg13g2_inv_1
XLYN2 lyn2 yn vdd 0 sg13g2_inv_1
XLYN3 lyn3 yn vdd 0 sg13g2_inv_1
XLYN4 lyn4 yn vdd 0 sg13g2_inv_1

.tran 1p 13n

* Take each level as its worst from 2.45 ns to 2.95 ns into its step
.meas tran y_ab00 max v(y) from=3.45n to=3.95n
.meas tran yn_ab00 min v(yn) from=3.45n to=3.95n
.meas tran y_ab01 min v(y) from=6.45n to=6.95n
.meas tran yn_ab01 max v(yn) from=6.45n to=6.95n
.meas tran y_ab11 max v(y) from=9.45n to=9.95n
.meas tran yn_ab11 min v(yn) from=9.45n to=9.95n
.meas tran y_ab10 min v(y) from=12.45n to=12.95n
.meas tran yn_ab10 max v(yn) from=12.45n to=12.95n

* Read the supply at the end of the last window
* A window past the end of the run reads 0 without failing, so this find, which does fail there, voids the summaries.
.meas tran vdd_end find v(vdd) at=12.95n

* Summarise both rails over all vectors in mV
.meas tran low_max_mv param='1000*max(max(y_ab00, yn_ab01), max(y_ab11, yn_ab10))'
.meas tran high_min_mv param='1000*min(min(yn_ab00, y_ab01), min(yn_ab11, y_ab10))'
.meas tran high_drop_mv param='1000*vdd_end - high_min_mv'
.meas tran swing_miss_mv param='max(low_max_mv, high_drop_mv)'
.end
