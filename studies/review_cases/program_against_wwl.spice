* Program current against WWL
.include efuse_bitcell_bl200.spice
.csparam vio={vio}

* ideal PD at VIO, no driver
Vpd pd 0 {vio}
Vpdb pdb 0 0
Vrwl rwl 0 0
Vwwl wwl 0 {vio}
X1 bl blb pd pdb wwl rwl 0 efuse_bitcell

.control
dc vwwl 0 $&vio 0.005
let link_ma = -i(vpd)*1000
let full = link_ma[length(link_ma)-1]
meas dc wwl_10ma find v(wwl) when link_ma=10
meas dc wwl_1ma find v(wwl) when link_ma=1
echo "link_current_wwl_vio_ma = $&full"
echo "wwl_at_10ma_v = $&wwl_10ma"
echo "wwl_at_1ma_v = $&wwl_1ma"
.endc
.end
