Recovery read with WWL high, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include efuse_bitcell_bl2k_blb200.spice
.option rshunt=1e12
.temp 25

* rails and word lines
Vvdd vdd 0 1.2
Vwwl wwl 0 3.3
Vrwl rwl 0 1.2
Vpd pd 0 0
Vpdb pdb 0 0

* cell and normal loads
X1 bl blb pd pdb wwl rwl 0 efuse_bitcell
Xload_bl bl 0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xload_blb blb 0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

.control
set num_threads=1
op
let high = (v(bl) - v(blb))*1000
let high_level = v(bl)*1000
echo "rc4.tt.dv_wwl_vio_mv = $&high"
echo "rc4.tt.bl_wwl_vio_mv = $&high_level"
alter vwwl dc=0
op
let low = (v(bl) - v(blb))*1000
let low_level = v(bl)*1000
echo "rc4.tt.dv_wwl_0v_mv = $&low"
echo "rc4.tt.bl_wwl_0v_mv = $&low_level"
.endc
.end
