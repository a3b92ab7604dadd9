Wake-up from enable to ready
.include cells/ennead.spice
.param vin_diff = 0
.param vin_dc = 0
.param vin_hz = 1k
.param enable = 1.03u
.include benches/ennead_drive.inc

.control
save v(vdd) v(en) v(ready) v(xdut.rst) v(xdut.ck_en) v(xdut.xloop.vcm)
tran 1n 12u 0 4.8n

* time from EN to READY
let vhalf = v(vdd)[0] / 2
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let ready_us = (t_ready - t_en) * 1e6
echo "ready_us = $&ready_us"
.endc
.end
