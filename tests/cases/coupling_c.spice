* ota nets with coupling capacitors, parasitics c
.subckt ota inp inn outp outn cmfb vbp ibias vdd vss
X0 vdd o1a outp vdd sg13_lv_pmos w=5u l=0.2u
X1 vdd o1b outn vdd sg13_lv_pmos w=5u l=0.2u
X2 o1a vdd fa vss sg13_lv_nmos w=4u l=0.2u
X3 o1b vdd fb vss sg13_lv_nmos w=4u l=0.2u
Cw0 o1a o1b 1.2e-15
Cw1 o1b o1a 3e-16
Cw2 outp outn 2.5e-15
Cw3 outn outp 500e-18
Cw4 cmfb outp 1.5f
Cw5 o1a vss 4e-15
Cw6 cmfb vss 1.8e-14
.ends ota
