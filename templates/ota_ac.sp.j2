* ota_ac: open-loop gain of the ota with the phase-2 load of the integrator
{% with summing_ff = ota_load.cs_ff, output_ff = 0 %}{% include "ota_fixture.sp.j2" %}{% endwith %}

.control
op
let out_cm_v = 0.5*(v(outp)+v(outn))
let cm_error_mv = 1000*abs(out_cm_v - v(vcm))
let in_cm_v = 0.5*(v(inp)+v(inn))
let out_diff_v = v(outp) - v(outn)
print out_cm_v in_cm_v out_diff_v
if cm_error_mv > 30
  echo ERROR output common mode is more than 30 mV from vcm
  quit 1
end

ac dec 40 1 10g
let adiff = v(outp) - v(outn)
let gain_db = db(adiff)
let gain_real = real(adiff)
let gain_phase = 180/pi*cph(adiff)
meas ac gain_10hz_db find gain_db at=10
meas ac dc_gain_real find gain_real at=10
meas ac dc_phase_deg find gain_phase at=10

* A regenerative first stage has the gain's magnitude but the opposite sign.
* Its DC gain is then given the floor of -120 dB, a figure that fails every
* gain row, because a run that stops gives the sign-off no figure to judge.
if dc_gain_real <= 0
  echo REGENERATIVE the first stage is regenerative because the gain at 10 Hz is not positive
  let dc_gain_db = -120
  print dc_gain_db
else
  let dc_gain_db = gain_10hz_db
  print dc_gain_db
  meas ac gbw when gain_db=0
  let gbw_mhz = gbw/1e6
  print gbw_mhz
end
.endc
.end
