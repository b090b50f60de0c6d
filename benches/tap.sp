* twinsite__tapvpwrvgnd_2: current from VPWR to VGND at VDD
xtap vgnd vpwr twinsite__tapvpwrvgnd_2
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

.control
op
* the source's current is negative while it delivers, so its size is printed
let supply = abs(i(vpwr))
echo "supply_current = $&supply"
.endc
.end
