First integrator RC against its replica
.include cells/int1.spice
.param code = 6
.func trim_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* supply and common mode
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* differential input, unit amplitude
Vip vip 0 DC {vdd/2} AC 0.5
Vin vin 0 DC {vdd/2} AC -0.5

* trim code and reset released
Vt0 t0 0 {vdd*trim_bit(code, 1)}
Vt1 t1 0 {vdd*trim_bit(code, 2)}
Vt2 t2 0 {vdd*trim_bit(code, 4)}
Vt3 t3 0 {vdd*trim_bit(code, 8)}
Vrst rst 0 0

* Hold both summing nodes at the common mode with an ideal amplifier, so
* that the transfer is the network's own 1/(s Rin C).
xrc vip vin cm cm outp outn sump sumn t0 t1 t2 t3 rst vdd 0 int1_rc
Ep outp cm cm sumn 1e5
En outn cm cm sump 1e5

* replica
Vrep rep_in 0 DC {vdd/2} AC 1
xrep rep_in rep_out 0 int1_replica

.control
* read the network and the replica at one frequency
ac lin 1 80k 80k
let omega = 2*pi*real(frequency)
let gain = abs(v(outp) - v(outn))
let rc_unit = 1/(omega*gain*405.56e-9)
let rep = v(rep_out)
let replica_unit = -imag(rep)/(real(rep)*omega)/1.265347e-06
echo "rc_unit = $&rc_unit"
echo "replica_unit = $&replica_unit"
.endc
.end
