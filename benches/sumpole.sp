Feedforward sum node pole
.include cells/ffsum.spice
.include cells/comp.spice

* supply and common mode
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* integrator outputs
* Drive the OTA outputs from ideal sources. Each OTA closes its loop through
* its integrating capacitor, so its output impedance is small beside Rf1 and
* Rf2 and the pole belongs to the sum node alone.
Vo1p out1p cm DC 0 AC 0
Vo1n out1n cm DC 0 AC 0
Vo2p out2p cm DC 0 AC 0.5
Vo2n out2n cm DC 0 AC -0.5

* sum network
xsum out1p out1n out2p out2n qp qn 0 ffsum

* Hold the clock low with the comparator enabled. The comparator samples QP
* and QN at the rising edge, so the load that sets the pole is the one it
* presents while it precharges.
Rclk clk 0 100
Rcken vdd cken 100
xcomp qp qn clk cken bit bit_b vdd 0 comp

.control
save qp qn

* run the AC response from the second state
echo "sumpole: AC from OUT2P - OUT2N to QP - QN"
ac dec 50 10k 10g
let h = v(qp) - v(qn)
let h_db = db(h)
let corner_db = h_db[0] - 3.0103
meas ac raw_f3db when h_db=$&corner_db fall=1

* convert the corner to a time constant
let tau_ns = 1e9/(2*pi*raw_f3db)
let f3db_mhz = raw_f3db/1e6
let dc_gain = mag(h[0])
echo "dc_gain = $&dc_gain"
echo "f3db_mhz = $&f3db_mhz"
echo "tau_ns = $&tau_ns"
.endc
.end
