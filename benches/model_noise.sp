First integrator input-referred noise
.include cells/bias.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/dac.spice

* Keep the Sparse solver. KLU gives wrong .noise results in ngspice.
.option sparse

* supply and enable
Vdd vdd 0 {vdd}
Venb enb 0 0

* reference current with its output resistance
Iref vdd iref 10u
Riref vdd iref 10meg

* bias cell, IB2 into an OTA2-like diode
xbias iref enb ib1 ib2 vcm vdd 0 bias
XMib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Drive VIP and VIN from one source through noiseless buffers, so that the
* input-referred noise is the converter's own and per volt of VIP - VIN.
* differential input at mid-rail
Vmid mid 0 {vdd/2}
Vsig sig 0 DC 0 AC 1
Eip vip mid sig 0 0.5
Ein vin mid sig 0 -0.5

* DAC references through their source impedance
Vrefp vrefp_src 0 {vdd/2 + 0.3}
Rrefp vrefp_src vrefp 100
Vrefn vrefn_src 0 {vdd/2 - 0.3}
Rrefn vrefn_src vrefn 100

* DAC with BIT held high, one pair of transmission gates closed
Vbit bit 0 {vdd}
Vbitb bit_b 0 0
xdac bit bit_b enb vrefp vrefn dp dn vdd 0 dac
Cwire_dp dp 0 15f
Cwire_dn dn 0 15f

* trim pins and RC replicas, set to the nearest codes in the control block
.param t1_code = 0
.param t2_code = 0
.include benches/trim.inc

* first integrator, reset released, with its wire loads in the loop
Rrst rst 0 1k
xrc vip vin dp dn outp outn sump sumn t1_0 t1_1 t1_2 t1_3 rst vdd 0 int1_rc
xota sump sumn outp outn vcm ib1 enb vdd 0 ota1
Cwire_sump sump 0 3f
Cwire_sumn sumn 0 3f
Cwire_outp outp 0 28f
Cwire_outn outn 0 28f

* Hold the summing nodes at DC through buffers and large inductors, which
* carry the DAC's DC current and set the outputs near the common mode. The
* inductors are noiseless, and at 10 Hz their path carries a sixteenth of
* the current through C1, falling with the square of frequency, so the
* input-referred noise keeps its value in band.
Efbn fbn mid outp outn 0.5
Efbp fbp mid outn outp 0.5
Lfbn fbn sumn 1e9
Lfbp fbp sump 1e9

.control
* set the nearest trim codes
.include benches/trim_code.inc

* noise from 10 Hz to 20 kHz, with each device's share
echo "model_noise: .noise of the first integrator, 10 Hz to 20 kHz"
noise v(outp, outn) vsig dec 20 10 20k 1

* average the input-referred density over the band
let noise_nv_rthz = 1e9*inoise_total/sqrt(20e3 - 10)
echo "noise_nv_rthz = $&noise_nv_rthz"

* write each device's integrated share for the poly resistor check
print all > noise_totals.txt
.endc
.end
