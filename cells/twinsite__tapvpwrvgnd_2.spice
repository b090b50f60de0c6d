* twinsite__tapvpwrvgnd_2: ties the n-well to VPWR and the substrate to VGND, no devices

.subckt twinsite__tapvpwrvgnd_2 VGND VPWR
.ends
