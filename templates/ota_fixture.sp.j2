* supplies and references; vicm is the input common mode and vod the differential output held at DC
.param vicm={{ input_cm | default(0.6) }} vod={{ vod_target | default(0) }}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6
ib vdd ibias dc 10u

xdut inp inn outp outn cmfb vbp ibias vdd vss ota

* Ideal common-mode loop on the control input. The clamp keeps the operating
* point search away from the dead state with both outputs at a rail.
bcm cmdrive 0 v = max(0, min(v(vdd), v(vbp) + 1000*(0.5*(v(outp)+v(outn)) - v(vcm))))
{%- if cm_sense_ff is defined %}
lcm cmdrive cmhold 1e9
ccm cmhold 0 1
vcmprobe cmfb cmhold dc 0 ac 1

* Capacitive sense of a switched-capacitor CMFB, loaded as the cmfb node is
csensep outp sense {{ cm_sense_ff }}f
csensen outn sense {{ cm_sense_ff }}f
cgates sense 0 {{ cm_gate_ff }}f
lsense sense vbp 1e9
{%- else %}
lcm cmdrive cmfb 1e9
ccm cmfb 0 1p
{%- endif %}

* Differential DC path: the inputs follow the output difference around vicm
bfp fbp 0 v = {vicm} - 0.5*(v(outp)-v(outn)-{vod})
bfn fbn 0 v = {vicm} + 0.5*(v(outp)-v(outn)-{vod})
lfp fbp inp 1e9
lfn fbn inn 1e9

* AC drive
vac acp 0 dc 0 ac {{ 0 if cm_sense_ff is defined else 0.5 }}
eac acn 0 acp 0 -1
cacp acp inp 1
cacn acn inn 1

* Load of the integrator: Ci to the summing node, which sees {{ summing_ff }} fF to vcm
cip outp sump {{ ota_load.ci_ff }}f
csp sump vcm {{ summing_ff }}f
lsp sump vcm 1e9
cin outn sumn {{ ota_load.ci_ff }}f
csn sumn vcm {{ summing_ff }}f
lsn sumn vcm 1e9
{%- if output_ff %}
* integrator 2 samples the output
cop outp vcm {{ output_ff }}f
con outn vcm {{ output_ff }}f
{%- endif %}
