program path on-resistance at the slow corner
.lib cornerMOShv.lib mos_ss
.option rshunt=1e12
.temp 125

* Program NMOS, gate at VIO, 0.2 V across it
vgate gate 0 2.97
vdrain drain 0 0.2
XMN1 drain gate 0 0 sg13_hv_nmos w=80u l=0.45u ng=8

* PD driver PMOS, gate at 0, 0.2 V across it
vsupply supply 0 2.97
vgatep gatep 0 0
vdrainp drainp 0 2.77
XMP1 drainp gatep supply supply sg13_hv_pmos w=200u l=0.4u ng=20

.control
set num_threads=1
op
let mn1_ohm = 0.2 / (-i(vdrain))
let pd_pmos_ohm = 0.2 / i(vdrainp)
echo "mn1_on_ohm = $&mn1_ohm"
echo "pd_pmos_on_ohm = $&pd_pmos_ohm"
.endc
.end
