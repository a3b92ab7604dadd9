Integrator swing at -3 dBFS
.include cells/loop.spice
.param vin_diff = {0.6*0.70795}
.param vin_dc = 0
.param vin_hz = 10k
.param vin_phase = 0
.include benches/loop_drive.inc

* state record for the swing plot, off in sign-off runs
.param write_states = 0
.csparam states_wanted = {write_states}

.control
* set the nearest trim codes
.include benches/trim_code.inc

save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
tran 1n 109u 0 4.8n

* measure both state peaks
.include benches/state_peaks.inc

* write the four state nodes when asked
if states_wanted > 0
  set numdgt=8
  wrdata states.txt v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
end
.endc
.end
