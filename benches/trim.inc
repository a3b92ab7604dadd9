* Trim drive and RC replicas
* Needs .param t1_code and t2_code. benches/trim_code.inc sets both from the
* replicas before the measured run.

.func trim_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* first integrator's trim pins, bit 0 the LSB
Vt1_0 t1_0_src 0 {vdd*trim_bit(t1_code, 1)}
Rt1_0 t1_0_src t1_0 1k
Vt1_1 t1_1_src 0 {vdd*trim_bit(t1_code, 2)}
Rt1_1 t1_1_src t1_1 1k
Vt1_2 t1_2_src 0 {vdd*trim_bit(t1_code, 4)}
Rt1_2 t1_2_src t1_2 1k
Vt1_3 t1_3_src 0 {vdd*trim_bit(t1_code, 8)}
Rt1_3 t1_3_src t1_3 1k

* second integrator's trim pins, bit 0 the LSB
Vt2_0 t2_0_src 0 {vdd*trim_bit(t2_code, 1)}
Rt2_0 t2_0_src t2_0 1k
Vt2_1 t2_1_src 0 {vdd*trim_bit(t2_code, 2)}
Rt2_1 t2_1_src t2_1 1k
Vt2_2 t2_2_src 0 {vdd*trim_bit(t2_code, 4)}
Rt2_2 t2_2_src t2_2 1k
Vt2_3 t2_3_src 0 {vdd*trim_bit(t2_code, 8)}
Rt2_3 t2_3_src t2_3 1k

* RC replicas at mid-rail, as the integrators' resistors sit
Vrep1 rep1_in 0 DC {vdd/2} AC 1
xrep1 rep1_in rep1_out 0 int1_replica
Vrep2 rep2_in 0 DC {vdd/2} AC 1
xrep2 rep2_in rep2_out 0 int2_replica

* Set forced_code to a code from 0 to 15 to hold both integrators there in
* place of the nearest codes, for runs at the ends of the trim range.
.param forced_code = -1
.csparam trim_forced = {forced_code}

* trim bank, C = Cnom (trim_fixed + trim_unit code)
.csparam trim_fixed = 0.78
.csparam trim_unit = 0.036

* replica time constants at nominal RC, 4 Rin 0.78 C1nom and 4 Ri2 0.78 C2nom
.csparam rep1_tau_nominal = 1.265347e-06
.csparam rep2_tau_nominal = 2.966122e-06
