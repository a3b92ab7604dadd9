Wake-up and conversion of the whole macro
.include cells/ennead.spice
.param vin_diff = 0
.param vin_dc = 0.24
.param vin_hz = 1k
.param enable = 1.03u
.include benches/ennead_drive.inc

.control
* set the nearest trim codes
.include benches/trim_code.inc

save v(vdd) v(en) v(clk) v(ready) v(dout) v(xdut.bit) v(xdut.en_b) v(xdut.xloop.vcm) i(vdd)

* run 32 bits past READY
* The clock edges set the timestep, so a maximum step of 48 ns only thins
* the quiet stretches between them. Against 4.8 ns it moved vcm_settle_us by
* at most 2.4 ns and iactive_ma by 0.07% at any corner.
tran 1n 16.4u 0 48n

* time from EN to READY
let vhalf = v(vdd)[0] / 2
meas tran raw_t_en when v(en)=$&vhalf rise=1
meas tran raw_t_ready when v(ready)=$&vhalf rise=1
let ready_us = (raw_t_ready - raw_t_en) * 1e6
echo "ready_us = $&ready_us"

* time from EN_B falling until VCM stays within 1 mV of its final value
meas tran raw_enb_fall when v(xdut.en_b)=$&vhalf fall=1
let vcm = v(xdut.xloop.vcm)
let vcm_final = vcm[length(vcm) - 1]
let vcm_error = abs(vcm - vcm_final)
meas tran raw_vcm_settled when vcm_error=1m fall=last
let vcm_settle_us = (raw_vcm_settled - raw_enb_fall) * 1e6
let vcm_v = vcm_final
echo "vcm_settle_us = $&vcm_settle_us"
echo "vcm_v = $&vcm_v"

* average the macro's own supply current over the 32 periods after READY
* The window starts at the first CLK edge after READY rises and ends at the
* edge that latches the 32nd bit, so it holds whole periods of conversion.
let first_edge = ceil((raw_t_ready - 100n) / 195.3125n)
let active_from = 100n + first_edge * 195.3125n
let active_to = active_from + 32 * 195.3125n
meas tran raw_active avg i(vdd) from=$&active_from to=$&active_to
let iactive_ma = -raw_active * 1e3
echo "iactive_ma = $&iactive_ma"

* write what the decimator sees, with BIT, for the post script
wrdata decimator.txt v(clk) v(ready) v(dout) v(xdut.bit)
.endc
.end
