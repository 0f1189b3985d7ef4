* boostif behavioural model, ports as boostif_analog
* Written by model/defaults.py from the parameter file of a tt run of the model bench
* (make model-defaults); edit the generator, not this file.
.subckt boostif_model vdd vddd vss iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign
+ gain0_db=24.603 g1_db=12.09521 g2_db=10.89522 att1_db=1.018526 att2_db=2.035541 att3_db=3.051381
+ att4_db=4.066316 att5_db=5.080568 att6_db=6.094319 att7_db=7.107725 att8_db=8.120923 att9_db=9.134038
+ att10_db=10.14719 att11_db=11.1605 att12_db=12.17411 att13_db=13.18816 att14_db=14.20281 att15_db=15.21829
+ z1_hz=2.718691e+09 p1_hz=1.969541e+09 p1b_hz=6.248899e+09 pbus_hz=1.975215e+09 z2_hz=9.108341e+08 pz2_hz=1.475997e+09
+ p2_hz=6.016781e+09 z3_hz=8.180429e+09 pz3_hz=9.13642e+09 p3_hz=1.902192e+10 droop_db=1.039416 droop_hz=1.308121e+07
+ tnom=27 vdd_nom=2.5 vcm_nom=1.8 gain_tc1=0.002628494 gain_tc2=-8.169777e-05 gain_vdd=2.163479
+ gain_vcm=-1.155714 droop_tc1=-0.004227014 droop_tc2=4.512635e-06 droop_vdd=0.6613868 droop_vcm=-0.9336516 i3_tc1=6.620792e-05
+ i3_tc2=1.804726e-07 i3_vdd=0.1357933 pole1_tc1=-0.002647864 pole1_tc2=6.018621e-06 pole1_vdd=-0.1053018 pole1_vcm=-0.03530985
+ poleb_tc1=-0.001695235 poleb_tc2=8.956826e-07 poleb_vdd=0.2075042 poleb_vcm=0.4432858 pole2_tc1=5.967347e-05 pole2_tc2=-8.601573e-08
+ pole2_vdd=-0.003707535 pole2_vcm=-0.001618368 pole3_tc1=0 pole3_tc2=0 pole3_vdd=0 pole3_vcm=0
+ i3=0.003940856 deg3=1.95203 rout=49.21434 vos=1.400531e-09 vos_tc=0.001290445 trim_lsb=0.0008381234
+ trim_tc=0.001290445 cout=3e-14 idd=0.019 rin=40000 viref=0.9 riref=1000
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
