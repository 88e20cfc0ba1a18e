* Divider from VDD and an rsil link with 1 mA forced through it
Vsupply supply 0 {vdd}
Rtop supply middle 1k
Rbottom middle 0 1k
Xlink plus 0 body rsil w=0.5u l=5u
Iforce 0 plus 1m

.control
op
let middle_v = v(middle)
let link_ohm = v(plus)/1e-3
echo "middle_v = $&middle_v"
echo "link_ohm = $&link_ohm"
.endc
