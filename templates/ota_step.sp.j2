* ota_step: the ota in the first integrator, clocked through a phase-2 charge transfer and a phase-1 load
{#- Times in ns. A switch closes or opens at the 50 % point of its clock edge. #}
{%- set edge = 0.1 %}
{%- set gap = 0.5 %}
{%- set reset_end = 2.0 %}
{%- set phase1_end = 5.0 %}
{%- set phase2_start = phase1_end + edge + gap %}
{%- set phase2_end = 110.0 %}
{%- set phase1_start = phase2_end + edge + gap %}
{%- set t2 = phase2_start + edge / 2 %}
{%- set t1 = phase1_start + edge / 2 %}
{%- set stop = t1 + 101 %}
{#- With polarity 1 the charge packet drives outp down and outn up, and -1 reverses it. #}
{%- set falling, rising = ("outp", "outn") if polarity == 1 else ("outn", "outp") %}
{%- set falling_mz, rising_mz = ("mza", "mzb") if polarity == 1 else ("mzb", "mza") %}
{%- macro ns(at) %}{{ "%.3f" | format(at) }}n{% endmacro %}
{%- macro rise(at) %}{{ ns(at) }} 0 {{ ns(at + edge) }} 1{% endmacro %}
{%- macro fall(at) %}{{ ns(at) }} 1 {{ ns(at + edge) }} 0{% endmacro %}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6
ib vdd ibias dc 10u

xdut inp inn outp outn cmfb vbp ibias vdd vss ota

* Common-mode loop with the unity gain of a switched-capacitor CMFB. The
* inductor loop of ota_ac would hold the control input still through the step.
* Its reference is vbp at the operating point (set in .control), held through
* the run as the sampled reference of such a CMFB is. The sense capacitors
* load the outputs as the CMFB's own do.
vref ref 0 dc 0
bcm cmdrive 0 v = v(ref) + 0.5*(v(outp)+v(outn)) - v(vcm)
rcm cmdrive cmfb 1k
ccm cmfb 0 10f
csensep outp cmfb {{ cmfb.sense_ff }}f
csensen outn cmfb {{ cmfb.sense_ff }}f

* Clocks
vreset reset 0 pwl(0 1 {{ fall(reset_end) }})
vphase1 phase1 0 pwl(0 1 {{ fall(phase1_end) }} {{ rise(phase1_start) }})
vphase2 phase2 0 pwl(0 0 {{ rise(phase2_start) }} {{ fall(phase2_end) }})
.model switch sw vt=0.5 vh=0 ron={{ switch_ohm }} roff=1e12

* Full-scale input, {{ step_v }} V per side, polarity {{ polarity }}
vip ip 0 {{ 0.6 + polarity * step_v }}
vin in 0 {{ 0.6 - polarity * step_v }}

* Integrator 1 with its wiring
cip outp inn {{ ota_load.ci_ff }}f
cin outn inp {{ ota_load.ci_ff }}f
srp outp inn reset 0 switch
srn outn inp reset 0 switch
cwsp inn 0 {{ wiring_ff }}f
cwsn inp 0 {{ wiring_ff }}f
cwop outp 0 {{ wiring_ff }}f
cwon outn 0 {{ wiring_ff }}f

* Sampling capacitors of integrator 1
s1ap ip bp phase1 0 switch
s2ap vcm bp phase2 0 switch
csp bp tp {{ ota_load.cs_ff }}f
s1tp tp vcm phase1 0 switch
s2tp tp inp phase2 0 switch
s1an in bn phase1 0 switch
s2an vcm bn phase2 0 switch
csn bn tn {{ ota_load.cs_ff }}f
s1tn tn vcm phase1 0 switch
s2tn tn inn phase2 0 switch

* Sampling capacitors of integrator 2, emptied in phase 2
s1op outp op phase1 0 switch
s2op op vcm phase2 0 switch
cop op fp {{ ota_load.cs_ff }}f
s1fp fp vcm phase1 0 switch
s2fp fp vcm phase2 0 switch
s1on outn on phase1 0 switch
s2on on vcm phase2 0 switch
con on fn {{ ota_load.cs_ff }}f
s1fn fn vcm phase1 0 switch
s2fn fn vcm phase2 0 switch

.control
op
let vbp_op = v(vbp)
alter vref dc = $&vbp_op
print vbp_op
tran 10p {{ ns(stop) }}
let vod = v(outp) - v(outn)

* Phase 2
let phase2_edge = {{ "%.3f" | format(t2) }}e-9
meas tran vod_hold find vod at={{ ns(phase2_start) }}
meas tran vod_final find vod at={{ ns(t2 + 100) }}
let dev = abs(vod - vod_final)
meas tran dev_max max dev from={{ ns(t2 + 10) }} to={{ ns(t2 + 11.5) }}
let error_pct = 100*dev_max/abs(vod_final - vod_hold)
print phase2_edge error_pct vod_final vod_hold

* Phase 1. The output of an ideal integrator comes back to where it was held
* after the kick, so this error is taken relative to the full-scale output
* (phase1_vod_final) instead of a settled change.
let phase1_edge = {{ "%.3f" | format(t1) }}e-9
meas tran phase1_vod_hold find vod at={{ ns(phase1_start) }}
meas tran phase1_vod_final find vod at={{ ns(t1 + 100) }}
let phase1_dev = abs(vod - phase1_vod_final)
meas tran phase1_dev_max max phase1_dev from={{ ns(t1 + 10) }} to={{ ns(t1 + 11.5) }}
let phase1_error_pct = 100*phase1_dev_max/abs(phase1_vod_final)
meas tran phase1_dev_peak max phase1_dev from={{ ns(t1) }} to={{ ns(stop) }}
let overshoot_mv = 1e3*phase1_dev_peak
print phase1_edge phase1_error_pct phase1_vod_final phase1_vod_hold overshoot_mv

* Write the waveform for the ringing of the phase-1 kick
set wr_singlescale
set wr_vecnames
wrdata vod.txt vod

* Slopes of the outputs and across the compensation capacitors, from each
* output to its Miller node behind the zero resistor. Start 0.2 ns after the
* switches close, because until the charge packet has passed them its kick
* through Ci spikes both slopes.
let slope_fall = deriv(v({{ falling }}))
let slope_rise = deriv(v({{ rising }}))
meas tran output_fall min slope_fall from={{ ns(t2 + 0.2) }} to={{ ns(t2 + 10) }}
meas tran output_rise max slope_rise from={{ ns(t2 + 0.2) }} to={{ ns(t2 + 10) }}
let comp_fall_slope = deriv(v({{ falling }}) - v(xdut.{{ falling_mz }}))
let comp_rise_slope = deriv(v({{ rising }}) - v(xdut.{{ rising_mz }}))
meas tran comp_fall min comp_fall_slope from={{ ns(t2 + 0.2) }} to={{ ns(t2 + 10) }}
meas tran comp_rise max comp_rise_slope from={{ ns(t2 + 0.2) }} to={{ ns(t2 + 10) }}
print output_fall output_rise comp_fall comp_rise
.endc
.end
