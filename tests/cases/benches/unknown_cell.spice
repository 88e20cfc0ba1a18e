* A cell that no file defines
Vsupply supply 0 {vdd}
X1 supply 0 nosuchcell
Rload supply 0 1k

.control
op
let supply_v = v(supply)
echo "supply_v = $&supply_v"
.endc
