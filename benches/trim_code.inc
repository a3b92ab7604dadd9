* Nearest trim code from the RC replicas
* Include inside .control before the measured run. It reads both replicas
* with an .ac at one frequency, sets t1_code and t2_code to the nearest code
* of C = Cnom (0.78 + 0.036 code) and resets the deck, which keeps the
* mismatch sample. The on-chip RC calibration will supply the same two codes.

* The replica's resistor is four input units in series, so its own mismatch
* is about 0.3% of its RC against 0.4% for the integrator's pair, by the kit's
* Pelgrom figures. Their difference, about 0.5%, is a seventh of the 3.6% code
* step: it can shift the code only for an RC within that distance of a
* decision level, and then by one code and to at most about 2.3% of error.

* preset the time constants, so that a failed analysis reads out of range
let rep1_tau = -1
let rep2_tau = -1

* read both replicas at one frequency
echo "trim: reading the RC replicas"
ac lin 1 80k 80k
let omega = 2*pi*real(frequency)
let rep1_h = v(rep1_out)
let rep2_h = v(rep2_out)
let rep1_tau = -imag(rep1_h)/(real(rep1_h)*omega)
let rep2_tau = -imag(rep2_h)/(real(rep2_h)*omega)

* refuse a reading outside the process range, never falling back to a code
let rc1_unit = rep1_tau/rep1_tau_nominal
let rc2_unit = rep2_tau/rep2_tau_nominal
if (rc1_unit lt 0.6) or (rc1_unit gt 1.6) or (rc2_unit lt 0.6) or (rc2_unit gt 1.6)
  echo "trim: replica reading out of range, rc1_unit $&rc1_unit, rc2_unit $&rc2_unit"
  quit 1
end

* pick the nearest codes
let code1 = floor((1/rc1_unit - trim_fixed)/trim_unit + 0.5)
let code2 = floor((1/rc2_unit - trim_fixed)/trim_unit + 0.5)
if code1 lt 0
  let code1 = 0
end
if code1 gt 15
  let code1 = 15
end
if code2 lt 0
  let code2 = 0
end
if code2 gt 15
  let code2 = 15
end

* hold both codes where the run asks for one
if trim_forced ge 0
  echo "trim: nearest codes $&code1 and $&code2, both held at code $&trim_forced instead"
  let code1 = trim_forced
  let code2 = trim_forced
end

* print the codes and the RC error left at them
let rc1_error_pct = (rc1_unit*(trim_fixed + trim_unit*code1) - 1)*100
let rc2_error_pct = (rc2_unit*(trim_fixed + trim_unit*code2) - 1)*100
echo "t1_code = $&code1"
echo "t2_code = $&code2"
echo "rc1_error_pct = $&rc1_error_pct"
echo "rc2_error_pct = $&rc2_error_pct"

* apply the codes
alterparam t1_code = $&code1
alterparam t2_code = $&code2
reset
