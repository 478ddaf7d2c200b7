* ota nets split into pieces with coupling capacitors, parasitics rc
.subckt ota inp inn outp outn cmfb vbp ibias vdd vss
X0 vdd__label7xt0 o1a__a_0_n3784t12 outp__label4xt2 vdd__label7xt0 sg13_lv_pmos w=5u l=0.2u
X1 vdd__label7xt1 o1b__a_786_n4258t11 outn__label2xt0 vdd__label7xt0 sg13_lv_pmos w=5u l=0.2u
X2 o1a__a_0_n3784t7 vdd__label7xt2 fa__a_0_n5528t1 vss sg13_lv_nmos w=4u l=0.2u
X3 o1b__a_786_n4258t5 vdd__label7xt3 fb__a_3080_n5528t1 vss sg13_lv_nmos w=4u l=0.2u
Rw0 o1a__a_0_n3784t12 o1a__a_0_n3784n1 12.5
Rw1 o1a__a_0_n3784n1 o1a__a_0_n3784t7 8.25
Rw2 o1b__a_786_n4258t11 o1b__a_786_n4258t5 20.0
Rw3 cmfb__label5xn5 cmfb__label5xt3 9.4757
Cw0 o1a__a_0_n3784t12 o1b__a_786_n4258t11 4e-16
Cw1 o1b__a_786_n4258t5 o1a__a_0_n3784n1 3.5e-16
Cw2 o1a o1b__a_786_n4258t5 2.5e-16
Cw3 o1a__a_0_n3784t12 o1a__a_0_n3784t7 7e-15
Cw4 fa__a_0_n5528t1 fb__a_3080_n5528t1 1.25e-16
Cw5 fa__a_0_n5528n0 fb__a_3080_n5528t1 1.25e-16
Cw6 outp__label4xt2 outn__label2xt0 1e-15
Cw7 cmfb__label5xt3 outn__label2xt0 2e-15
Cw8 cmfb__label5xn5 outp__label4xt2 7.5e-16
Cw9 cmfb__label5xn5 vss 9e-15
.ends ota
