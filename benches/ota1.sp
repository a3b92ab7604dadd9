OTA1 loop gain, DC gain and swing in its integrator
.include cells/bias.spice
.include cells/ota1.spice
.include cells/int1.spice
.include cells/int2.spice

* The differential loop is opened at the OTA1 inputs and the common-mode loop
* between the sense resistors and the CMFB pair, each with a Middlebrook double
* injection (Tian's form). A voltage source in series and a current source at
* the amplifier side give T = (Tv*Ti - 1)/(Tv + Ti + 2) with all loading kept.

* supply and enable
Vdd vdd 0 {vdd}
Venb enb 0 0

* reference current with its output resistance
Iref vdd iref 10u
Riref vdd iref 10meg

* bias cell, IB2 into an OTA2-like diode
xbias iref enb ib1 ib2 vcm vdd 0 bias
XMib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* common-mode level of the loads and the DAC
Vload vload 0 {vdd/2}

* trim pins and RC replicas
.param t1_code = 0
.param t2_code = 0
.include benches/trim.inc

* reset released
Rrst rst 0 1k

* integrator network
xrc vip vin dp dn outp outn sump sumn t1_0 t1_1 t1_2 t1_3 rst vdd 0 int1_rc

* DAC ends, swept differentially for the swing
Vdp dp vload DC 0
Edn dn vload dp vload -1

* Close the differential loop at DC through buffers and large inductors into
* VIP and VIN, which large capacitors hold at AC ground. The integrator has no
* DC path of its own. The buffers pass only the differential output, so that
* Rin neither loads the outputs nor feeds their common mode back at DC.
Efbp fbp vload outp outn 0.5
Efbn fbn vload outn outp 0.5
Lfbp fbp vip 1e9
Lfbn fbn vin 1e9
Cacp vip vload 1
Cacn vin vload 1

* differential break at the amplifier inputs
Vbp inp sump DC 0 AC 0
Vbn inn sumn DC 0 AC 0 180
Ibp 0 inp DC 0 AC 0
Ibn 0 inn DC 0 AC 0 180

* amplifier with its common-mode loop broken
xota inp inn outp outn vcm ib1 enb vdd 0 cmsense cmgate ota1_core
Vbc cmgate cmsense DC 0 AC 0
Ibc 0 cmgate DC 0 AC 0

* next stage, int2 input resistors and the Rf1 pair of the sum with the
* sidewall that ffsum adds at this end, plus wiring
XRi2p outp vload 0 sky130_fd_pr__res_high_po w=0.35 l=401.04
XRi2n outn vload 0 sky130_fd_pr__res_high_po w=0.35 l=401.04
XRf1p outp vload 0 sky130_fd_pr__res_high_po w=0.35 l=211.02
XRf1n outn vload 0 sky130_fd_pr__res_high_po w=0.35 l=211.02
Cside_rf1p outp 0 {55.27e-18*sw_fox_poly_cap*(211.02 + 2*2.08 + 0.35)}
Cside_rf1n outn 0 {55.27e-18*sw_fox_poly_cap*(211.02 + 2*2.08 + 0.35)}
Cwire_outp outp 0 25f
Cwire_outn outn 0 25f

.control
set noaskquit

* set the nearest trim codes
.include benches/trim_code.inc
echo "rc1_unit = $&rc1_unit"
echo "rc2_unit = $&rc2_unit"


* operating point and supply current
op
let raw_iota = -i(vdd)
print raw_iota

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
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* Take the common-mode phase modulo 360 degrees. At ss_cold the opened loop
* can carry a right-half-plane pole from the tail conductance, and its phase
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

* swing from the incremental gain along a DC sweep
dc vdp -0.9 0.9 0.005
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let ginc = db(deriv(vod)/deriv(vid))
meas dc raw_swing_neg find vod when ginc=60 cross=1
meas dc raw_swing_pos find vod when ginc=60 cross=last
let swing_v = abs(raw_swing_neg)
if abs(raw_swing_pos) < swing_v
  let swing_v = abs(raw_swing_pos)
end
echo "swing_v = $&swing_v"

* Take the largest output on each side at which the incremental gain is
* still 0 dB or more. Where the gain never falls that far, this is the
* largest output reached.
* clipping level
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
