* ota_step: the ota integrating a full-scale charge packet in the phase-2 connection
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6
ib vdd ibias dc 10u

xdut inp inn outp outn cmfb vbp ibias vdd vss ota

* Common-mode loop with the unity gain of a switched-capacitor CMFB. The
* inductor loop of ota_ac would hold the control input still through the step.
* Its reference is vbp at the operating point (set in .control), held through
* the run as the sampled reference of such a CMFB is.
vref ref 0 dc 0
bcm cmdrive 0 v = v(ref) + 0.5*(v(outp)+v(outn)) - v(vcm)
rcm cmdrive cmfb 1k
ccm cmfb 0 10f

* Integrator: Ci in feedback, Cs driven by a step of {{ step_v }} V per side
cip outp inn {{ ota_load.ci_ff }}f
cin outn inp {{ ota_load.ci_ff }}f
* DC path that fixes the input common mode at vcm, as the switches do. It
* opens 1 ns into the run, so the summing nodes float through the step. A 1 GH
* inductor in its place lost charge on them with the extracted netlist.
bfp fbp 0 v = v(vcm) - 0.5*(v(outp)-v(outn))
bfn fbn 0 v = v(vcm) + 0.5*(v(outp)-v(outn))
vsw swctl 0 pulse(1 0 1n 10p 10p 1 2)
sfp fbp inp swctl 0 dcpath
sfn fbn inn swctl 0 dcpath
.model dcpath sw vt=0.5 vh=0 ron=1k roff=1e15
csp dp inn {{ ota_load.cs_ff }}f
csn dn inp {{ ota_load.cs_ff }}f
cpp inn 0 {{ wiring_ff }}f
cpn inp 0 {{ wiring_ff }}f
clp outp 0 {{ wiring_ff }}f
cln outn 0 {{ wiring_ff }}f
vdp dp 0 pulse(0.6 {{ 0.6 + step_v }} 5n 100p 100p 200n 400n)
vdn dn 0 pulse(0.6 {{ 0.6 - step_v }} 5n 100p 100p 200n 400n)

.control
op
let vbp_op = v(vbp)
alter vref dc = $&vbp_op
print vbp_op
tran 10p 110n
let vod = v(outp) - v(outn)
let t0 = 5.05e-9
meas tran vod_start find vod at=5.05n
meas tran vod_final find vod at=105.05n
let dev = abs(vod - vod_final)
meas tran dev_max max dev from=15.05n to=16.55n
let error_pct = 100*dev_max/abs(vod_final - vod_start)
print error_pct
print vod_final
* Skip the first 0.3 ns, where the summing node kicks the outputs through Ci
let slope_p = deriv(v(outp))
let slope_n = deriv(v(outn))
meas tran output_fall min slope_p from=5.35n to=15.05n
meas tran output_rise max slope_n from=5.35n to=15.05n
* Slewing proper: the first stage charging each compensation capacitor, outp
* to fa and outn to fb. Start 0.5 ns after the step, because the charge packet
* kicks fa and its own capacitance drives a short current spike through Cc.
let comp_p = deriv(v(outp) - v(xdut.fa))
let comp_n = deriv(v(outn) - v(xdut.fb))
meas tran comp_fall min comp_p from=5.55n to=15.05n
meas tran comp_rise max comp_n from=5.55n to=15.05n
print output_fall output_rise comp_fall comp_rise
.endc
.end
