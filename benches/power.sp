Supply current powered down
.include cells/ennead.spice

.param period = 195.3125n
.param edge0 = 100n

* bench supply for the sources around the macros
Vbench bench 0 {vdd}

* DAC references and input at the common mode
Vrefp vrefp_src 0 {vdd/2 + 0.3}
Rrefp vrefp_src vrefp 100
Vrefn vrefn_src 0 {vdd/2 - 0.3}
Rrefn vrefn_src vrefn 100
Vip vip_src 0 {vdd/2 + 0.12}
Rip vip_src vip 500
Vin vin_src 0 {vdd/2 - 0.12}
Rin vin_src vin 500

* reference current off
Riref_off iref_off 0 10meg

* clock, running and stopped
Vclk clk_src 0 PULSE(0 {vdd} {edge0 - 0.25n} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_src clk 100
Rclk_stop clk_stop 0 100

* enable held low
Ren_off en_off 0 100

* trim code 6
Rt_low trim_low 0 1k
Rt_high trim_high bench 1k

* powered down, first-stage outputs started low
Vdd_low vdd_low 0 {vdd}
xlow vip vin vrefp vrefn iref_off clk en_off
+ trim_low trim_high trim_high trim_low trim_low trim_high trim_high trim_low
+ dout_low ready_low vdd_low 0 ennead

* powered down, first-stage outputs started high
Vdd_high vdd_high 0 {vdd}
xhigh vip vin vrefp vrefn iref_off clk en_off
+ trim_low trim_high trim_high trim_low trim_low trim_high trim_high trim_low
+ dout_high ready_high vdd_high 0 ennead

* powered down with the clock stopped
Vdd_stop vdd_stop 0 {vdd}
xstop vip vin vrefp vrefn iref_off clk_stop en_off
+ trim_low trim_high trim_high trim_low trim_low trim_high trim_high trim_low
+ dout_stop ready_stop vdd_stop 0 ennead

* decimator loads
Cdout_low dout_low 0 5f
Cdout_high dout_high 0 5f
Cdout_stop dout_stop 0 5f

* start the first stages at each rail, so a self-held state would show
.ic v(xlow.xloop.xint1.xota.xcore.stage1p)=0 v(xlow.xloop.xint1.xota.xcore.stage1n)=0
.ic v(xlow.xloop.xint2.xota.xcore.stage1p)=0 v(xlow.xloop.xint2.xota.xcore.stage1n)=0
.ic v(xhigh.xloop.xint1.xota.xcore.stage1p)={vdd} v(xhigh.xloop.xint1.xota.xcore.stage1n)={vdd}
.ic v(xhigh.xloop.xint2.xota.xcore.stage1p)={vdd} v(xhigh.xloop.xint2.xota.xcore.stage1n)={vdd}
.ic v(xstop.xloop.xint1.xota.xcore.stage1p)=0 v(xstop.xloop.xint1.xota.xcore.stage1n)=0
.ic v(xstop.xloop.xint2.xota.xcore.stage1p)=0 v(xstop.xloop.xint2.xota.xcore.stage1n)=0

.control
save i(vdd_low) i(vdd_high) i(vdd_stop)

* run 41 periods
* Nothing moves between clock edges, so a maximum step of 20 ns is enough.
* Against 4.8 ns it moved ipd by at most 0.7% at any corner and saved a
* quarter of the run. At 48 ns ss_cold read 2.3% high.
tran 1n 7.92u 0 20n

* average over edges 30 to 40, whole periods
* At ss_cold the low start still reads about 19% high over edges 20 to 30,
* so the window starts at edge 30.
let from = 100n + 30*195.3125n
let to = 100n + 40*195.3125n
meas tran raw_low avg i(vdd_low) from=$&from to=$&to
meas tran raw_high avg i(vdd_high) from=$&from to=$&to
meas tran raw_stop avg i(vdd_stop) from=$&from to=$&to

* report supply currents drawn from each source
let ipd_low_ua = -raw_low * 1e6
let ipd_high_ua = -raw_high * 1e6
let ipd_ua = ipd_low_ua
if ipd_high_ua > ipd_ua
  let ipd_ua = ipd_high_ua
end
let ipd_stopped_ua = -raw_stop * 1e6
let ipd_clock_ua = ipd_low_ua - ipd_stopped_ua
echo "ipd_low_ua = $&ipd_low_ua"
echo "ipd_high_ua = $&ipd_high_ua"
echo "ipd_ua = $&ipd_ua"
echo "ipd_stopped_ua = $&ipd_stopped_ua"
echo "ipd_clock_ua = $&ipd_clock_ua"
.endc
.end
