* noise_integrator: the clocked first integrator at zero input, with white noise in series with the ota's input
{#- Times in ns. A switch closes or opens at the 50 % point of its clock edge. #}
{%- set period = 25.0 %}
{%- set edge = 0.1 %}
{#- Every edge starts and ends halfway between two noise breakpoints, because
    breakpoints close together stop the run with too small a time step. #}
{%- set reset_end = 2.05 %}
{%- set phase1_end = 11.95 %}
{%- set phase2_start = 12.45 %}
{%- set phase1_start = period - edge / 2 %}
{%- set phase2_width = 11.9 %}
{%- set stop = (cycles + 1) * period %}
{%- macro ns(at) %}{{ "%.3f" | format(at) }}n{% endmacro %}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6
ib vdd ibias dc 10u

xdut gp gn outp outn cmfb vbp ibias vdd vss ota

* Common-mode loop as in ota_step, with its reference set to vbp at the
* operating point in .control
vref ref 0 dc 0
bcm cmdrive 0 v = v(ref) + 0.5*(v(outp)+v(outn)) - v(vcm)
rcm cmdrive cmfb 1k
ccm cmfb 0 10f
csensep outp cmfb {{ cmfb.sense_ff }}f
csensen outn cmfb {{ cmfb.sense_ff }}f

* Clocks of {{ period }} ns, phase 1 first
vreset reset 0 pwl(0 1 {{ ns(reset_end) }} 1 {{ ns(reset_end + edge) }} 0)
vphase1 phase1 0 pulse(1 0 {{ ns(phase1_end) }} {{ ns(edge) }} {{ ns(edge) }} {{ ns(phase1_start - phase1_end - edge) }} {{ ns(period) }})
vphase2 phase2 0 pulse(0 1 {{ ns(phase2_start) }} {{ ns(edge) }} {{ ns(edge) }} {{ ns(phase2_width) }} {{ ns(period) }})
.model switch sw vt=0.5 vh=0 ron={{ switch_ohm }} roff=1e12

* White noise of {{ "%.4g" | format(noise_rms) }} V rms every {{ noise_step_ns }} ns, split
* between the two inputs and passed only while phase 2 is asserted. The noise
* of phase 1 reaches the output as a first difference and would swamp the
* charge that phase 2 leaves on Ci.
* The record is drawn in Python with a fixed seed and read by XSPICE's
* filesource, because ngspice 45 draws a new trnoise record on every run
* whatever seed is set.
anoise %vd([noise 0]) noiserecord
.model noiserecord filesource (file="{{ noise_file }}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
bnoisep gp inp v = 0.5*v(noise)*v(phase2)
bnoisen gn inn v = -0.5*v(noise)*v(phase2)

* Zero input
vip ip 0 0.6
vin in 0 0.6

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

* The time step is held at the noise step, where the source breaks anyway
tran {{ noise_step_ns }}n {{ ns(stop) }} 0 {{ noise_step_ns }}n
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata vod.txt vod
.endc
.end
