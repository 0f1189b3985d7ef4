* boostif behavioural model, ports as boostif_analog
* Written by model/defaults.py from the parameter file of a tt run of the model bench
* (make model-defaults); edit the generator, not this file.
.subckt boostif_model vdd vddd vss iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign
+ gain0_db=26.12288 g1_db=13.1858 g2_db=11.10825 att1_db=1.008531 att2_db=2.015276 att3_db=3.020604
+ att4_db=4.024805 att5_db=5.028111 att6_db=6.030704 att7_db=7.032729 att8_db=8.0343 att9_db=9.035504
+ att10_db=10.03641 att11_db=11.03708 att12_db=12.03755 att13_db=13.03785 att14_db=14.038 att15_db=15.03801
+ z1_hz=2.4457e+09 p1_hz=1.496855e+09 p1b_hz=6.059848e+09 pbus_hz=2.053783e+09 z2_hz=5.752492e+08 pz2_hz=8.161405e+08
+ p2_hz=6.184242e+09 z3_hz=1.045162e+10 pz3_hz=1.412781e+10 p3_hz=1.412782e+10 droop_db=1.508555 droop_hz=1.246173e+07
+ tnom=27 vdd_nom=2.5 vcm_nom=1.8 gain_tc1=-0.001163371 gain_tc2=-7.580381e-05 gain_vdd=2.197698
+ gain_vcm=-1.128699 droop_tc1=-0.00795737 droop_tc2=1.063166e-05 droop_vdd=0.7990747 droop_vcm=-1.008223 i3_tc1=0.0001178169
+ i3_tc2=-7.036028e-09 i3_vdd=0.1313576 pole1_tc1=-0.001872732 pole1_tc2=4.067211e-06 pole1_vdd=-0.05951672 pole1_vcm=-0.05943825
+ poleb_tc1=-0.001690156 poleb_tc2=9.561951e-07 poleb_vdd=0.2094855 poleb_vcm=0.4383816 pole2_tc1=-0.0008319527 pole2_tc2=-3.563728e-06
+ pole2_vdd=0.01610522 pole2_vcm=0.005394561 pole3_tc1=0 pole3_tc2=0 pole3_vdd=0 pole3_vcm=0
+ i3=0.003938919 deg3=1.891701 rout=49.18518 vos=1.35879e-09 vos_tc=0.001448616 trim_lsb=0.0008048039
+ trim_tc=0.001448616 cout=3e-14 idd=0.019 rin=40000 viref=0.9 riref=1000
+ vdd_op=0 vcm_op=0
nmodel vdd vddd vss iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign boostif_va
.model boostif_va boostif_model
+ gain0_db={gain0_db} g1_db={g1_db} g2_db={g2_db} att1_db={att1_db} att2_db={att2_db} att3_db={att3_db}
+ att4_db={att4_db} att5_db={att5_db} att6_db={att6_db} att7_db={att7_db} att8_db={att8_db} att9_db={att9_db}
+ att10_db={att10_db} att11_db={att11_db} att12_db={att12_db} att13_db={att13_db} att14_db={att14_db} att15_db={att15_db}
+ z1_hz={z1_hz} p1_hz={p1_hz} p1b_hz={p1b_hz} pbus_hz={pbus_hz} z2_hz={z2_hz} pz2_hz={pz2_hz}
+ p2_hz={p2_hz} z3_hz={z3_hz} pz3_hz={pz3_hz} p3_hz={p3_hz} droop_db={droop_db} droop_hz={droop_hz}
+ tnom={tnom} vdd_nom={vdd_nom} vcm_nom={vcm_nom} gain_tc1={gain_tc1} gain_tc2={gain_tc2} gain_vdd={gain_vdd}
+ gain_vcm={gain_vcm} droop_tc1={droop_tc1} droop_tc2={droop_tc2} droop_vdd={droop_vdd} droop_vcm={droop_vcm} i3_tc1={i3_tc1}
+ i3_tc2={i3_tc2} i3_vdd={i3_vdd} pole1_tc1={pole1_tc1} pole1_tc2={pole1_tc2} pole1_vdd={pole1_vdd} pole1_vcm={pole1_vcm}
+ poleb_tc1={poleb_tc1} poleb_tc2={poleb_tc2} poleb_vdd={poleb_vdd} poleb_vcm={poleb_vcm} pole2_tc1={pole2_tc1} pole2_tc2={pole2_tc2}
+ pole2_vdd={pole2_vdd} pole2_vcm={pole2_vcm} pole3_tc1={pole3_tc1} pole3_tc2={pole3_tc2} pole3_vdd={pole3_vdd} pole3_vcm={pole3_vcm}
+ i3={i3} deg3={deg3} rout={rout} vos={vos} vos_tc={vos_tc} trim_lsb={trim_lsb}
+ trim_tc={trim_tc} cout={cout} idd={idd} rin={rin} viref={viref} riref={riref}
+ vdd_op={vdd_op} vcm_op={vcm_op}
.ends boostif_model
