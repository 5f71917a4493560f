* primitive drive: each extracted primitive against a model device of its drawn size

V1 vdd 0 {vdd}

* nMOS primitives, gate and drain at VDD
Vnmin vdd dnmin 0
Xnmin dnmin vdd 0 0 prim_nmos_min
Vrnmin vdd drnmin 0
Xrnmin drnmin vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1

Vnmax vdd dnmax 0
Xnmax dnmax vdd 0 0 prim_nmos_max
Vrnmax vdd drnmax 0
Xrnmax drnmax vdd 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1

Vnfin vdd dnfin 0
Xnfin dnfin vdd 0 0 prim_nmos_fingers
Vrnfin vdd drnfin 0
Xrnfin drnfin vdd 0 0 sg13_lv_nmos w=2.96u l=0.13u ng=4

Vvias vdd dvias 0
Xvias dvias vdd 0 0 prim_vias
Vrvias vdd drvias 0
Xrvias drvias vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1

* pMOS primitives, gate and drain at ground
Vpmin dpmin 0 0
Xpmin dpmin 0 vdd vdd prim_pmos_min
Vrpmin drpmin 0 0
Xrpmin drpmin 0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1

Vpmax dpmax 0 0
Xpmax dpmax 0 vdd vdd prim_pmos_max
Vrpmax drpmax 0 0
Xrpmax drpmax 0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

Vpfin dpfin 0 0
Xpfin dpfin 0 vdd vdd prim_pmos_fingers
Vrpfin drpfin 0 0
Xrpfin drpfin 0 vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4

.control
op
let nmos_min = i(vnmin) / i(vrnmin)
let nmos_max = i(vnmax) / i(vrnmax)
let nmos_fingers = i(vnfin) / i(vrnfin)
let vias = i(vvias) / i(vrvias)
let pmos_min = i(vpmin) / i(vrpmin)
let pmos_max = i(vpmax) / i(vrpmax)
let pmos_fingers = i(vpfin) / i(vrpfin)
print nmos_min nmos_max nmos_fingers vias pmos_min pmos_max pmos_fingers
.endc
.end
