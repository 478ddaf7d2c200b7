* ota halves drawn as mirror images, parasitics rc
.subckt ota inp inn outp outn cmfb vbp ibias vdd vss
X0 fa__a_10_20t0 inp__label0xt0 tail vss sg13_lv_nmos w=5u l=0.5u
X1 fb__a_30_20t0 inn__label1xt0 tail vss sg13_lv_nmos w=5u l=0.5u
X2 vdd vbp fa vdd sg13_lv_pmos w=4.25u l=0.5u
X3 vdd vbp fb vdd sg13_lv_pmos w=4.25u l=0.5u
X4 o1a__a_10_40t0 vcp fa__a_10_20t1 vdd sg13_lv_pmos w=4u l=0.13u
X5 o1b__a_30_40t0 vcp fb__a_30_20t1 vdd sg13_lv_pmos w=4u l=0.13u
X6 outp__label2xt0 o1a vss vss sg13_lv_nmos
+ w=3u l=0.2u
X7 outn__label3xt0 o1b vss vss sg13_lv_nmos
+ w=3u l=0.2u
X8 mza outp__label2xt1 cap_cmim l=11.85u w=11.85u
X9 mzb outn__label3xt1 cap_cmim l=11.85u w=11.85u
X10 o1a__a_10_40t1 mza__a_12_50t0 vss rppd l=4.45u w=0.5u
X11 o1b__a_30_40t1 mzb__a_32_50t0 vss rppd l=4.45u w=0.5u
Rw0 inp inp__label0xn1 18.1
Rw1 inp__label0xn1 inp__label0xt0 17.8
Rw2 inn inn__label1xn1 18.1
Rw3 inn__label1xn1 inn__label1xt0 17.8
Rw4 fa fa__a_10_20n1 36.3
Rw5 fa__a_10_20n1 fa__a_10_20t0 41
Rw6 fa__a_10_20n1 fa__a_10_20t1 1.2k
Rw7 fa__a_10_20t0 fa__a_10_20t1 135
Rw8 fb fb__a_30_20n1 36.3
Rw9 fb__a_30_20n1 fb__a_30_20t0 41
Rw10 fb__a_30_20n1 fb__a_30_20t1 1.2k
Rw11 fb__a_30_20t0 fb__a_30_20t1 135
Rw12 o1a o1a__a_10_40t0 59.4
Rw13 o1a o1a__a_10_40t1 126.9
Rw14 o1b o1b__a_30_40t0 59.4
Rw15 o1b o1b__a_30_40t1 126.9
Rw16 outp outp__label2xt0 12.4
Rw17 outp outp__label2xt1 800m
Rw18 outn outn__label3xt0 12.4
Rw19 outn outn__label3xt1 800m
Rw20 mza mza__a_12_50t0 53.96
Rw21 mzb mzb__a_32_50t0 53.96
Cw0 inp__label0xt0 inn__label1xt0 0.148f
Cw1 inp__label0xt0 vss 1.4e-15
Cw2 inn__label1xt0 vss 1.4e-15
Cw3 inp__label0xn1 fa__a_10_20t0 0.67fF
Cw4 inn__label1xn1 fb__a_30_20t0 0.67fF
Cw5 fa__a_10_20n1 fb__a_30_20n1 302e-18
Cw6 fa__a_10_20t1 o1a__a_10_40t0 6.4f
Cw7 fb__a_30_20t1 o1b__a_30_40t0 6.4f
Cw8 fa vdd 5.2f
Cw9 fb vdd 5.2f
Cw10 fa__a_10_20t0 tail 3.9f
Cw11 fb__a_30_20t0 tail 3.9f
Cw12 o1a vss 6.1f
Cw13 o1b vss 6.1f
Cw14 o1a__a_10_40t1 outp__label2xt0 1.04f
Cw15 o1b__a_30_40t1 outn__label3xt0 1.04f
Cw16 outp vdd 9.5f
Cw17 outn vdd 9.5f
Cw18 outp__label2xt0 outn__label3xt0 0.27p
Cw19 outp__label2xt1 mza 1.175f
Cw20 outn__label3xt1 mzb 1.175f
Cw21 mza vss 1.85f
Cw22 mzb vss 1.85f
Cw23 mza__a_12_50t0 net_2_5_n1_1 3.9e-17
Cw24 mzb__a_32_50t0 net_2_5_n1_1 3.9e-17
Rfloat0 net_2_5_n1_1 0 1e15
.ends ota
