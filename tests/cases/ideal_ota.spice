* ideal single-pole transconductor with the ports of the ota, for checking testbench measurements
.subckt ota inp inn outp outn cmfb vbp ibias vdd vss
vmid mid vss 0.6
gp mid outp inp inn 1m
gn mid outn inn inp 1m
cp outp mid 3p
cn outn mid 3p
vref vbp vss 0.35
rref ibias vss 50k
* stand in for the folding nodes that ota_step probes
rfa outp fa 1k
rfb outn fb 1k
.ends ota
