OTA2 loop gain and DC gain in its integrator
.include cells/bias.spice
.include cells/ota2.spice
.include cells/int2.spice

* The differential loop is opened at the OTA2 inputs and the common-mode loop
* between the sense resistors and the CMFB pair, each with a Middlebrook double
* injection (Tian's form). A voltage source in series and a current source at
* the amplifier side give T = (Tv*Ti - 1)/(Tv + Ti + 2) with all loading kept.

* supply and enable
Vdd vdd 0 {vdd}
Venb enb 0 0

* reference current with its output resistance
Iref vdd iref 10u
Riref vdd iref 10meg

* bias cell, IB1 into an OTA1-like diode
xbias iref enb ib1 ib2 vcm_bias vdd 0 bias
XMib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Step the common-mode reference by 10 mV at 50 ns in the transient. The source
* is 0 V in the operating point and the AC runs.
Vcmstep vcm vcm_bias DC 0 PWL(0 0 50n 0 50.1n 10m)

* common-mode level of the loads and the first integrator
Vload vload 0 {vdd/2}

* trim code 6, reset released
Vhigh trim_high 0 {vdd}
Rt0 t0 0 1k
Rt1 t1 trim_high 1k
Rt2 t2 trim_high 1k
Rt3 t3 0 1k
Rrst rst 0 1k

* integrator network
xrc inp_rc inn_rc outp outn sump sumn t0 t1 t2 t3 rst vdd 0 int2_rc

* Close the differential loop at DC through buffers and large inductors into
* the Ri2 inputs, which large capacitors hold at AC ground. The integrator has
* no DC path of its own. The buffers pass only the differential output, so that
* Ri2 neither loads the outputs nor feeds their common mode back at DC.
Efbp fbp vload outp outn 0.5
Efbn fbn vload outn outp 0.5
Lfbp fbp inp_rc 1e9
Lfbn fbn inn_rc 1e9
Cacp inp_rc vload 1
Cacn inn_rc vload 1

* differential break at the amplifier inputs
Vbp inp sump DC 0 AC 0
Vbn inn sumn DC 0 AC 0 180
Ibp 0 inp DC 0 AC 0
Ibn 0 inn DC 0 AC 0 180

* amplifier with its common-mode loop broken
xota inp inn outp outn vcm ib2 enb vdd 0 cmsense cmgate ota2_core
Vbc cmgate cmsense DC 0 AC 0
Ibc 0 cmgate DC 0 AC 0

* Rf2 pair of the sum with the sidewall that ffsum adds at this end, plus
* wiring
XRf2p outp vload 0 sky130_fd_pr__res_high_po w=0.35 l=64.36
XRf2n outn vload 0 sky130_fd_pr__res_high_po w=0.35 l=64.36
Cside_rf2p outp 0 {55.27e-18*sw_fox_poly_cap*(64.36 + 2*2.08 + 0.35)}
Cside_rf2n outn 0 {55.27e-18*sw_fox_poly_cap*(64.36 + 2*2.08 + 0.35)}
Cwire_outp outp 0 15f
Cwire_outn outn 0 15f

.control
set noaskquit

* operating point and supply current
op
let raw_idd = -i(vdd)
print raw_idd

* differential loop, voltage then current injection
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = 0.5
ac dec 20 1 10g
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = 0.5
ac dec 20 1 10g
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0

* common-mode loop, voltage then current injection
alter @vbc[acmag] = 1
ac dec 20 1 10g
alter @vbc[acmag] = 0
alter @ibc[acmag] = 1
ac dec 20 1 10g
alter @ibc[acmag] = 0

* differential loop gain
setplot ac1
let vx = v(inp) - v(inn)
let tv = -(v(sump) - v(sumn)) / vx
let gain = (v(outp) - v(outn)) / vx
let iy = ac2.vbp#branch - ac2.vbn#branch
let ti = iy / (1 - iy)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
meas ac raw_ugf when tdm_db=0 fall=last
meas ac raw_dm_phase find tdm_deg at=raw_ugf
let gain_db = db(gain[0])
let dm_phase = raw_dm_phase
while dm_phase > 0
  let dm_phase = dm_phase - 360
end
let pm_deg = 180 + dm_phase
let ugf_mhz = raw_ugf/1e6
echo "pm_deg = $&pm_deg"
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"

* Take the common-mode phase modulo 360 degrees. At ss_cold the opened loop
* carries a right-half-plane pole from the tail conductance, and its phase
* then climbs from 0 instead of falling.
* common-mode loop gain
setplot ac3
let tvc = -v(cmsense) / v(cmgate)
let iyc = ac4.vbc#branch
let tic = iyc / (1 - iyc)
let tcm = (tvc*tic - 1) / (tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac raw_cm_ugf when tcm_db=0 fall=last
meas ac raw_cm_phase find tcm_deg at=raw_cm_ugf
let cm_phase = raw_cm_phase
while cm_phase > 0
  let cm_phase = cm_phase - 360
end
let cm_pm_deg = 180 + cm_phase
echo "cm_pm_deg = $&cm_pm_deg"

* Judge the closed common-mode loop by a step of its reference, because the
* margin above is no stability test across the right-half-plane pole at
* ss_cold. The summing nodes take the step through C2 and return through Ri2
* in about 1 us, and the output common mode follows a few % of that slow
* tail, so the run lasts 5 us and the final value comes from its last 0.5 us.
* step the common-mode reference
echo "ota2: closed common-mode loop, 10 mV reference step at 50 ns"
tran 0.1n 5.05u 0 2n
let cm = (v(outp) + v(outn))/2
meas tran raw_cm_start avg cm from=10n to=50n
meas tran raw_cm_final avg cm from=4.55u to=5.05u
meas tran raw_cm_max max cm from=50n to=5.05u
let cm_step_mv = (raw_cm_final - raw_cm_start)*1e3
echo "cm_step_mv = $&cm_step_mv"

* print the overshoot only when the output followed the step
if cm_step_mv > 5
  let cm_overshoot_pct = 100*(raw_cm_max - raw_cm_final)/(raw_cm_final - raw_cm_start)
  echo "cm_overshoot_pct = $&cm_overshoot_pct"
else
  echo "ota2: output common mode moved $&cm_step_mv mV for a 10 mV step, no overshoot printed"
end

* find the last exit from the 1% band
let cm_band = abs(raw_cm_final - raw_cm_start)/100
let cm_error = abs(cm - raw_cm_final)
let cm_error_end = cm_error[length(cm_error) - 1]
meas tran raw_cm_settled when cm_error=$&cm_band fall=last
if cm_error_end < cm_band
  let cm_settle_ns = (raw_cm_settled - 50n)*1e9
  echo "cm_settle_ns = $&cm_settle_ns"
else
  echo "ota2: output common mode still outside 1% at the end of the run"
end
.endc
.end
