* Read after a blown-link read
.include efuse_bitcell_bl50.spice

* rails and word lines
Vvdd vdd 0 {vdd}
Vrwl rwl 0 pwl(0 0 100p 0 150p {vdd})
Vwwl wwl 0 0
Vpdb pdb 0 0

* bit line left at VDD, loads off
Xleft bl_left blb_left pd_left pdb wwl rwl 0 efuse_bitcell
Vpd_left pd_left 0 0
Cbl_left bl_left 0 30f
Cblb_left blb_left 0 30f

* bit line left at VDD, load on
Xloaded bl_loaded blb_loaded pd_loaded pdb wwl rwl 0 efuse_bitcell
Vpd_loaded pd_loaded 0 0
Cbl_loaded bl_loaded 0 30f
Cblb_loaded blb_loaded 0 30f
Xload_loaded bl_loaded 0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* bit line discharged, load on after RWL
Xclean bl_clean blb_clean pd_clean pdb wwl rwl 0 efuse_bitcell
Vpd_clean pd_clean 0 0
Cbl_clean bl_clean 0 30f
Cblb_clean blb_clean 0 30f
Vloadb loadb 0 pwl(0 {vdd} 200p {vdd} 250p 0)
Xload_clean bl_clean loadb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

.ic v(bl_left)={vdd} v(blb_left)=0 v(blb_loaded)=0 v(bl_clean)=0 v(blb_clean)=0

.control
tran 0.5p 4n 0 0.5p
let left = vecmax(abs(i(vpd_left)))*1e6
let loaded = vecmax(abs(i(vpd_loaded)))*1e6
let clean = vecmax(abs(i(vpd_clean)))*1e6
meas tran steady find i(vpd_clean) at=3.9n
let steady_ua = abs(steady)*1e6
echo "peak_link_current_bl_vdd_no_load_ua = $&left"
echo "peak_link_current_bl_vdd_load_ua = $&loaded"
echo "peak_link_current_bl_0v_ua = $&clean"
echo "steady_link_current_ua = $&steady_ua"
.endc
.end
