* amp, extracted by Magic
.subckt amp in out bias vdd vss
X0 out bias vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 vdd bias out vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 out bias vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.544p pd=3.88u as=48.2p ps=0.17m w=1.6u l=0.5u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=4u pre_layout=0
X6 in in vss vss sg13_lv_nmos ad=0.304p pd=1.98u as=0.544p ps=3.88u w=1.6u l=0.5u pre_layout=0 rfmode=1
X7 vss in in vss sg13_lv_nmos ad=0.544p pd=3.88u as=0.304p ps=1.98u w=1.6u l=0.5u pre_layout=0 rfmode=1
X9 vss in out vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=4u pre_layout=0
X10 in in vss vss sg13_lv_nmos ad=0.304p pd=1.98u as=0.9p ps=5.1u w=1.6u l=0.5u pre_layout=0 rfmode=1
X11 vdd bias out vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X12 out bias vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X8 in vss cap_cmim l=4u w=4u
Cw0 in out 3.2e-16
Cw1 out vss 2.5e-15
Rfloat0 net_1 0 1e15
.ends amp
