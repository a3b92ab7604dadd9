* Macro testbench drive
* Needs .param vin_diff (peak differential), vin_dc (differential DC), vin_hz and enable (EN rising time).

.param period = 195.3125n
.param edge0 = 100n

* macro supply, and a bench supply for the sources around it
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* DAC references through their source impedance
Vrefp vrefp_src 0 {vdd/2 + 0.3}
Rrefp vrefp_src vrefp 100
Vrefn vrefn_src 0 {vdd/2 - 0.3}
Rrefn vrefn_src vrefn 100

* differential input through its source impedance
Vip vip_src 0 SIN({vdd/2 + vin_dc/2} {vin_diff/2} {vin_hz} 0 0 0)
Rip vip_src vip 500
Vin vin_src 0 SIN({vdd/2 - vin_dc/2} {vin_diff/2} {vin_hz} 0 0 180)
Rin vin_src vin 500

* reference current with its output resistance
Iref bench iref 10u
Riref bench iref 10meg

* clock, rising edges at edge0 + k period
Vclk clk_src 0 PULSE(0 {vdd} {edge0 - 0.25n} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_src clk 100

* enable, asynchronous to the clock
Ven en_src 0 PWL(0 0 {enable} 0 {enable + 0.5n} {vdd})
Ren en_src en 100

* trim pins and RC replicas
* The codes below serve only the replicas' reading. benches/trim_code.inc
* replaces both with the nearest codes before the measured run.
.param t1_code = 0
.param t2_code = 0
.include benches/trim.inc

* device under test
xdut vip vin vrefp vrefn iref clk en
+ t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 dout ready vdd 0 ennead

* decimator input load
Cdout dout 0 5f
Cready ready 0 5f
