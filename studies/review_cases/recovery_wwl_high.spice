* Recovery read with WWL high
.include efuse_bitcell_bl2k_blb200.spice

* rails and word lines
Vvdd vdd 0 {vdd}
Vwwl wwl 0 {vio}
Vrwl rwl 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 0

* cell and normal loads
X1 bl blb pd pdb wwl rwl 0 efuse_bitcell
Xload_bl bl 0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xload_blb blb 0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

.control
op
let high = (v(bl) - v(blb))*1000
let high_level = v(bl)*1000
echo "dv_wwl_vio_mv = $&high"
echo "bl_wwl_vio_mv = $&high_level"
alter vwwl dc=0
op
let low = (v(bl) - v(blb))*1000
let low_level = v(bl)*1000
echo "dv_wwl_0v_mv = $&low"
echo "bl_wwl_0v_mv = $&low_level"
.endc
.end
