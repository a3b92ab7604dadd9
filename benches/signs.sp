Loop signs, input to comparator in AC
.include cells/loop.spice

* supply and references, balanced so that no DAC current flows at DC
Vdd vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rrefp vref_src vrefp 100
Rrefn vref_src vrefn 100

* differential AC input at the common mode
Vip vip_src 0 DC {vdd/2} AC 0.5
Rip vip_src vip 500
Vin vin_src 0 DC {vdd/2} AC 0.5 180
Rin vin_src vin 500

* bias, clock held low, comparator idle
Iref vdd iref 10u
Riref vdd iref 10meg
Rclk clk 0 100
Rcken cken 0 100
Rrst rst 0 100
Venb enb 0 0

* trim pins and RC replicas
.param t1_code = 0
.param t2_code = 0
.include benches/trim.inc

xdut vip vin vrefp vrefn iref clk cken rst enb
+ t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 bit vdd 0 loop

.control
* set the nearest trim codes
.include benches/trim_code.inc


ac dec 20 1k 100meg

* phase of the loop filter from VIP - VIN to QP - QN
let h = (v(xdut.qp) - v(xdut.qn)) / (v(vip) - v(vin))
let phase = 180/pi * cph(h)
meas ac phase_at_low find phase at=10k
meas ac phase_at_high find phase at=5meg
meas ac zero_at when phase=-135
let zero_khz = zero_at / 1000
echo "phase_10k_deg = $&phase_at_low"
echo "phase_5m_deg = $&phase_at_high"
echo "zero_khz = $&zero_khz"
.endc
.end
