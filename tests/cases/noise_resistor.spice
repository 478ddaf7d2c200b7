* noiseless amplifier of differential gain 1000 behind a 10 kohm resistor in inp, with the ports of the ota, for checking the noise reader
.subckt ota inp inn outp outn cmfb vbp ibias vdd vss
vmid mid vss 0.6
rgate inp gate 10k
ep outp mid gate inn 500
en outn mid inn gate 500
vref vbp vss 0.35
rref ibias vss 50k
.ends ota
