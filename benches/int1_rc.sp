First integrator RC against its replica
.include cells/int1.spice
.include cells/int2.spice

* supply and common mode
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* differential input, unit amplitude
Vip vip 0 DC {vdd/2} AC 0.5
Vin vin 0 DC {vdd/2} AC -0.5

* trim pins and RC replicas, reset released
.param t1_code = 6
.param t2_code = 6
.include benches/trim.inc
Vrst rst 0 0

* Hold both summing nodes at the common mode with an ideal amplifier, so
* that the transfer is the network's own 1/(s Rin C).
xrc vip vin cm cm outp outn sump sumn t1_0 t1_1 t1_2 t1_3 rst vdd 0 int1_rc
Ep outp cm cm sumn 1e5
En outn cm cm sump 1e5

.control
* read the network and the replica at one frequency
ac lin 1 80k 80k
let omega = 2*pi*real(frequency)
let gain = abs(v(outp) - v(outn))
let rin_cnom = rep1_tau_nominal/(4*trim_fixed)
let rc_unit = 1/(omega*gain*rin_cnom)
let rep = v(rep1_out)
let replica_unit = -imag(rep)/(real(rep)*omega)/rep1_tau_nominal
echo "rc_unit = $&rc_unit"
echo "replica_unit = $&replica_unit"
.endc
.end
