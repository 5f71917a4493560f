* ks_regen_1 input levels that still give full-swing outputs

V1 vdd 0 {vdd}

* Ramp A slowly up to the supply and back, so that each output follows its static curve
VA a 0 pwl(0 0 5n 0 105n {vdd} 115n {vdd} 215n 0)

* Cell under test, each output loaded with four kit inverter inputs
XDUT a y y_n vdd 0 ks_regen_1
XLY1 ly1 y vdd 0 sg13g2_inv_1
XLY2 ly2 y vdd 0 sg13g2_inv_1
XLY3 ly3 y vdd 0 sg13g2_inv_1
XLY4 ly4 y vdd 0 sg13g2_inv_1
XLYN1 lyn1 y_n vdd 0 sg13g2_inv_1
XLYN2 lyn2 y_n vdd 0 sg13g2_inv_1
XLYN3 lyn3 y_n vdd 0 sg13g2_inv_1
XLYN4 lyn4 y_n vdd 0 sg13g2_inv_1

.tran 10p 220n

* Read A where either output first leaves its rail by 25 mV, on the way up and on the way down
.meas tran up_y find v(a) when v(y)=0.025 rise=1
.meas tran up_yn find v(a) when v(y_n)='vdd-0.025' fall=1
.meas tran down_y find v(a) when v(y)='vdd-0.025' fall=1
.meas tran down_yn find v(a) when v(y_n)=0.025 rise=1

* Summarise as the largest low and the margin below the supply of the smallest high, in mV
* The REGEN pair latches, so the outputs leave a state only well past the middle, later on the way up than on the
* way down. A level is read the same from either state only below the fall's crossing or above the rise's.
.meas tran low_level_mv param='1000*min(down_y, down_yn)'
.meas tran high_margin_mv param='1000*(vdd - max(up_y, up_yn))'
.end
