* ota_ac: open-loop gain of the ota with the phase-2 load of the integrator
{% with summing_ff = ota_load.cs_ff, output_ff = 0 %}{% include "ota_fixture.sp.j2" %}{% endwith %}

.control
op
let out_cm_v = 0.5*(v(outp)+v(outn))
let cm_error_mv = 1000*abs(out_cm_v - v(vcm))
print out_cm_v
if cm_error_mv > 30
  echo ERROR output common mode is more than 30 mV from vcm
  quit 1
end

ac dec 40 1 10g
let adiff = v(outp) - v(outn)
let gain_db = db(adiff)
meas ac dc_gain_db find gain_db at=10
meas ac gbw when gain_db=0
let gbw_mhz = gbw/1e6
print gbw_mhz
.endc
.end
