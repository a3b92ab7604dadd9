Supply current, converting and powered down
.include cells/ennead.spice

.param period = 195.3125n
.param edge0 = 100n
.param enable = 1.03u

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

* reference current on for the active macro, off for the others
Iref bench iref_on 10u
Riref bench iref_on 10meg
Riref_off iref_off 0 10meg

* clock, running and stopped
Vclk clk_src 0 PULSE(0 {vdd} {edge0 - 0.25n} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_src clk 100
Rclk_stop clk_stop 0 100

* enable for the active macro
Ven en_src 0 PWL(0 0 {enable} 0 {enable + 0.5n} {vdd})
Ren en_src en 100
Ren_off en_off 0 100

* trim code 6
Rt_low trim_low 0 1k
Rt_high trim_high bench 1k

* active macro
Vdd_active vdd_active 0 {vdd}
xactive vip vin vrefp vrefn iref_on clk en
+ trim_low trim_high trim_high trim_low trim_low trim_high trim_high trim_low
+ dout_active ready_active vdd_active 0 ennead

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
Cdout_active dout_active 0 5f
Cdout_low dout_low 0 5f
Cdout_high dout_high 0 5f
Cdout_stop dout_stop 0 5f

* start the first stages at each rail, so a self-held state would show
.ic v(xlow.xloop.xint1.xota.xcore.stage1p)=0 v(xlow.xloop.xint1.xota.xcore.stage1n)=0
.ic v(xlow.xloop.xint2.xota.xcore.stage1p)=0 v(xlow.xloop.xint2.xota.xcore.stage1n)=0
.ic v(xhigh.xloop.xint1.xota.xcore.stage1p)={vdd} v(xhigh.xloop.xint1.xota.xcore.stage1n)={vdd}
.ic v(xhigh.xloop.xint2.xota.xcore.stage1p)={vdd} v(xhigh.xloop.xint2.xota.xcore.stage1n)={vdd}

.control
save i(vdd_active) i(vdd_low) i(vdd_high) i(vdd_stop) v(ready_active)
tran 1n 19.7u 0 4.8n

* average over edges 60 to 100, whole periods
let from = 100n + 60*195.3125n
let to = 100n + 100*195.3125n
meas tran raw_active avg i(vdd_active) from=$&from to=$&to
meas tran raw_low avg i(vdd_low) from=$&from to=$&to
meas tran raw_high avg i(vdd_high) from=$&from to=$&to
meas tran raw_stop avg i(vdd_stop) from=$&from to=$&to

* report supply currents drawn from each source
let iactive_ma = -raw_active * 1e3
let ipd_low_ua = -raw_low * 1e6
let ipd_high_ua = -raw_high * 1e6
let ipd_ua = ipd_low_ua
if ipd_high_ua > ipd_ua
  let ipd_ua = ipd_high_ua
end
let ipd_stopped_ua = -raw_stop * 1e6
let ipd_clock_ua = ipd_low_ua - ipd_stopped_ua
echo "iactive_ma = $&iactive_ma"
echo "ipd_low_ua = $&ipd_low_ua"
echo "ipd_high_ua = $&ipd_high_ua"
echo "ipd_ua = $&ipd_ua"
echo "ipd_stopped_ua = $&ipd_stopped_ua"
echo "ipd_clock_ua = $&ipd_clock_ua"
.endc
.end
