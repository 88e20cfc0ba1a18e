* Program path on-resistance with 0.2 V across each device
.param drop=0.2
.csparam drop={drop}

* Program NMOS, gate at VIO
vgate gate 0 {vio}
vdrain drain 0 {drop}
XMN1 drain gate 0 0 sg13_hv_nmos w=80u l=0.45u ng=8

* PD driver PMOS, gate at 0
vsupply supply 0 {vio}
vgatep gatep 0 0
vdrainp drainp 0 {vio-drop}
XMP1 drainp gatep supply supply sg13_hv_pmos w=200u l=0.4u ng=20

.control
op
let mn1_ohm = drop / (-i(vdrain))
let pd_pmos_ohm = drop / i(vdrainp)
echo "mn1_on_ohm = $&mn1_ohm"
echo "pd_pmos_on_ohm = $&pd_pmos_ohm"
.endc
.end
