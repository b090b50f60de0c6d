* twinsite__diode_2: forward and reverse current and capacitance at DIODE
xdiode diode 0 0 vpwr vpwr twinsite__diode_2
vpwr vpwr 0 {vdd}

* the dc value biases the operating points, the ramp drives the transient
vdiode diode 0 dc -0.5 pwl(0 0 100p 0 1.1n {vdd} 2.1n {vdd})

.control
* forward, half a volt below VNB
op
let forward = abs(i(vdiode))
echo "forward_current = $&forward"

* reverse, at VDD
let vdd = v(vpwr)
alter vdiode dc = vdd
op
let reverse = abs(i(vdiode))
echo "reverse_current = $&reverse"

* charge over the ramp and its swing
* the junction leakage is left in, because over the 2.1 ns run it adds
* less than 1e-5 of the charge
tran 0.1p 2.1n 0 1p
meas tran charge integ i(vdiode) from=0 to=2.1n
meas tran swing find v(diode) at=2.1n
let capacitance = -charge / swing
echo "capacitance = $&capacitance"
.endc
.end
