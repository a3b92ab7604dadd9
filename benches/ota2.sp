OTA2 loop gain and DC gain in its integrator
.include cells/bias.spice
.include cells/ota2.spice
.include cells/int1.spice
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

* trim pins and RC replicas
.param t1_code = 0
.param t2_code = 0
.include benches/trim.inc

* reset released
Rrst rst 0 1k

* integrator network
xrc inp_rc inn_rc outp outn sump sumn t2_0 t2_1 t2_2 t2_3 rst vdd 0 int2_rc

* Close the differential loop at DC through buffers and large inductors into
* the Ri2 inputs, which large capacitors hold at AC ground. The integrator has
* no DC path of its own. The buffers pass only the differential output, so that
* Ri2 neither loads the outputs nor feeds their common mode back at DC. Vsw
* offsets the buffers differentially for the DC sweep of the clipping level
* and is 0 V in every other run.
Vsw swp vload DC 0
Eswn swn vload swp vload -1
Efbp fbp swp outp outn 0.5
Efbn fbn swn outn outp 0.5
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

* set the nearest trim codes
.include benches/trim_code.inc


* operating point and supply current
op
let raw_idd = -i(vdd)
print raw_idd

* Keep each plot's name as it is made. The replica reading runs an AC of
* its own first, so the plots are not ac1 to ac4.
* differential loop, voltage then current injection
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = 0.5
ac dec 20 1 10g
set dm_voltage = $curplot
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = 0.5
ac dec 20 1 10g
set dm_current = $curplot
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0

* common-mode loop, voltage then current injection
alter @vbc[acmag] = 1
ac dec 20 1 10g
set cm_voltage = $curplot
alter @vbc[acmag] = 0
alter @ibc[acmag] = 1
ac dec 20 1 10g
set cm_current = $curplot
alter @ibc[acmag] = 0

* differential loop gain
setplot $dm_voltage
let vx = v(inp) - v(inn)
let tv = -(v(sump) - v(sumn)) / vx
let gain = (v(outp) - v(outn)) / vx
let iy = {$dm_current}.vbp#branch - {$dm_current}.vbn#branch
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
setplot $cm_voltage
let tvc = -v(cmsense) / v(cmgate)
let iyc = {$cm_current}.vbc#branch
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

* Sweep the buffers' offset so that the output runs into its limits, as the
* DAC sweep of the ota1 bench does. Take the largest output on each side at
* which the incremental gain is still 0 dB or more.
* clipping level
dc vsw -0.9 0.9 0.01
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let ginc = db(deriv(vod)/deriv(vid))
let linear = ginc ge 0
let clip_pos = vecmax(vod*linear)
let clip_neg = -vecmin(vod*linear)
let clip_v = clip_pos
if clip_neg < clip_v
  let clip_v = clip_neg
end
echo "clip_v = $&clip_v"
.endc
.end
