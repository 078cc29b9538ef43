* quad_div2, extracted by Magic (a test input written for tests/test_quad_div2_extracted.py)
.subckt quad_div2 ckp ckn ip in qp qn ibias vdd gnd
X0 gnd ibias tail gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.5u pre_layout=0
X1 tail ibias gnd gnd sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=2u w=4u l=0.5u pre_layout=0
X2 hold clock_gate_n tail gnd sg13_lv_nmos ad=0.646p pd=3.78u as=0.646p ps=3.78u w=3.4u l=0.13u pre_layout=0
X3 track clock_gate_p tail gnd sg13_lv_nmos ad=0.646p pd=3.78u as=0.646p ps=3.78u w=3.4u l=0.13u pre_layout=0
X4 hold clock_gate_n tail gnd sg13_lv_nmos ad=0.646p pd=3.78u as=0.646p ps=3.78u w=3.4u l=0.25u pre_layout=0
X14 ckp clock_gate_p cap_cmim l=26u w=26u
XQhold_p ip in hold gnd npn13g2 nx=1
Cw0 ckn ckp 1.39005e-15
.ends
