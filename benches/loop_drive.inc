* Loop testbench drive
* Needs .param vin_diff (peak differential), vin_dc (differential DC), vin_hz
* and vin_phase (degrees at t = 0).

.param period = 195.3125n
.param edge0 = 100n
.param release = {edge0 + 12*period}
.param edge_ready = {edge0 + 44*period}

* supply
Vdd vdd 0 {vdd}

* DAC references through their source impedance
Vrefp vrefp_src 0 {vdd/2 + 0.3}
Rrefp vrefp_src vrefp 100
Vrefn vrefn_src 0 {vdd/2 - 0.3}
Rrefn vrefn_src vrefn 100

* differential input through its source impedance
Vip vip_src 0 SIN({vdd/2 + vin_dc/2} {vin_diff/2} {vin_hz} 0 0 {vin_phase})
Rip vip_src vip 500
Vin vin_src 0 SIN({vdd/2 - vin_dc/2} {vin_diff/2} {vin_hz} 0 0 {vin_phase + 180})
Rin vin_src vin 500

* reference current with its output resistance
Iref vdd iref 10u
Riref vdd iref 10meg

* clock, rising edges at edge0 + k period
Vclk clk_src 0 PULSE(0 {vdd} {edge0 - 0.25n} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_src clk 100

* reset released at edge 12, comparator clock enabled in the low phase before it
Vrst rst_src 0 PWL(0 {vdd} {release - 0.5n} {vdd} {release} 0)
Rrst rst_src rst 100
Vcken cken_src 0 PWL(0 0 {release - period/4 - 0.25n} 0 {release - period/4 + 0.25n} {vdd})
Rcken cken_src cken 100
Venb enb 0 0

* trim pins and RC replicas
* The codes below serve only the replicas' reading. benches/trim_code.inc
* replaces both with the nearest codes before the measured run.
.param t1_code = 0
.param t2_code = 0
.include benches/trim.inc

* device under test
xdut vip vin vrefp vrefn iref clk cken rst enb
+ t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 bit vdd 0 loop

* decimator input load
Cbit bit 0 5f
