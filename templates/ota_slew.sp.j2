* ota_slew: the ota in its phase-2 connection, driven into slewing by a charge packet each way
{#- Times in ns. The packet is sent at step_on and taken back at step_off. #}
{%- set edge = 0.1 %}
{%- set step_on = 5.0 %}
{%- set step_off = 105.0 %}
{%- set stop = 205.0 %}
{%- macro ns(at) %}{{ "%.3f" | format(at) }}n{% endmacro %}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6
ib vdd ibias dc 10u

xdut inp inn outp outn cmfb vbp ibias vdd vss ota

* Common-mode loop of unity gain around vbp at the operating point, as in ota_step
vref ref 0 dc 0
bcm cmdrive 0 v = v(ref) + 0.5*(v(outp)+v(outn)) - v(vcm)
rcm cmdrive cmfb 1k
ccm cmfb 0 10f
csensep outp cmfb {{ cmfb.sense_ff }}f
csensen outn cmfb {{ cmfb.sense_ff }}f

* Input step, {{ step_v }} V per side on the bottom plates of Cs
vstepp bp 0 pwl(0 0.6 {{ ns(step_on) }} 0.6 {{ ns(step_on + edge) }} {{ 0.6 + step_v }} {{ ns(step_off) }} {{ 0.6 + step_v }} {{ ns(step_off + edge) }} 0.6)
vstepn bn 0 pwl(0 0.6 {{ ns(step_on) }} 0.6 {{ ns(step_on + edge) }} {{ 0.6 - step_v }} {{ ns(step_off) }} {{ 0.6 - step_v }} {{ ns(step_off + edge) }} 0.6)

* Integrator 1 in phase 2, with its wiring. The resistors across Ci set the
* summing nodes at DC and hold a time constant of about 0.7 s, so the nodes
* float through the step. Inductors of ota_fixture stop the transient here.
* Each Cs reaches its summing node through its two phase-2 switches.
rsp bp tp {{ 2 * switch_ohm }}
csp tp inn {{ ota_load.cs_ff }}f
rsn bn tn {{ 2 * switch_ohm }}
csn tn inp {{ ota_load.cs_ff }}f
cip outp inn {{ ota_load.ci_ff }}f
cin outn inp {{ ota_load.ci_ff }}f
rip outp inn 1e12
rin outn inp 1e12
cwsp inn 0 {{ wiring_ff }}f
cwsn inp 0 {{ wiring_ff }}f
cwop outp 0 {{ wiring_ff }}f
cwon outn 0 {{ wiring_ff }}f

.control
op
let vbp_op = v(vbp)
alter vref dc = $&vbp_op
print vbp_op
tran 10p {{ ns(stop) }}
let vod = v(outp) - v(outn)
let step_on = {{ "%.3f" | format(step_on) }}e-9
let step_off = {{ "%.3f" | format(step_off) }}e-9
let step_stop = {{ "%.3f" | format(stop) }}e-9
print step_on step_off step_stop

* Write the outputs for the slew reader
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(outp) v(outn) vod
.endc
.end
