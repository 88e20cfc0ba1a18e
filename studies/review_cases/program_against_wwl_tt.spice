Program current against WWL, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include efuse_bitcell_bl200.spice
.option rshunt=1e12
.temp 25

* ideal PD at VIO, no driver
Vpd pd 0 3.3
Vpdb pdb 0 0
Vrwl rwl 0 0
Vwwl wwl 0 3.3
X1 bl blb pd pdb wwl rwl 0 efuse_bitcell

.control
set num_threads=1
dc vwwl 0 3.3 0.005
let link_ma = -i(vpd)*1000
let full = link_ma[length(link_ma)-1]
meas dc wwl_10ma find v(wwl) when link_ma=10
meas dc wwl_1ma find v(wwl) when link_ma=1
echo "rc3.tt.link_current_wwl_vio_ma = $&full"
echo "rc3.tt.wwl_at_10ma_v = $&wwl_10ma"
echo "rc3.tt.wwl_at_1ma_v = $&wwl_1ma"
.endc
.end
