* A transient far longer than its time-out
Vsine drive 0 sin(0 1 1g)
Rload drive 0 1k

.control
tran 1p 1m
let last_v = v(drive)[length(v(drive))-1]
echo "last_v = $&last_v"
.endc
