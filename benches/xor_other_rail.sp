* ks_xor2_1 rise of one rail against the load on the other

V1 vdd 0 {vdd}

* Hold A low and switch B, so Y rises and Y_N falls
VA a 0 0
VAN an 0 {vdd}
VB b 0 pwl(0 0 100p 0 150p {vdd})
VBN bn 0 pwl(0 {vdd} 100p {vdd} 150p 0)

* Light: both rails at 3 fF
X1 a an b bn y1 yn1 vdd 0 ks_xor2_1
C1 y1 0 3f
C2 yn1 0 3f

* Heavy: Y at 3 fF, Y_N at 40 fF
X2 a an b bn y2 yn2 vdd 0 ks_xor2_1
C3 y2 0 3f
C4 yn2 0 40f

.tran 1p 3n
.meas tran light trig v(b) val={vdd/2} rise=1 targ v(y1) val={vdd/2} rise=1
.meas tran heavy trig v(b) val={vdd/2} rise=1 targ v(y2) val={vdd/2} rise=1
.meas tran light_ps param='light*1e12'
.meas tran heavy_ps param='heavy*1e12'
.meas tran ratio param='heavy/light'
.end
