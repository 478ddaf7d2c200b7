* transconductor whose output current is clipped at 20 uA, with the ports of the ota, for checking the slew reader
.subckt ota inp inn outp outn cmfb vbp ibias vdd vss
vmid mid vss 0.6
bp mid outp i = max(-20u, min(20u, 70u*(v(inp) - v(inn))))
bn mid outn i = max(-20u, min(20u, 70u*(v(inn) - v(inp))))
rp outp mid 100meg
rn outn mid 100meg
vref vbp vss 0.35
rref ibias vss 50k
.ends ota
