* boostif behavioural model, ports as boostif_analog
* The defaults are estimates from the release-2 ac and steps benches at tt, to be replaced by the tt fit.
.subckt boostif_model vdd vddd vss iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign
+ gain0_db=23.3 g1_db=10.5 g2_db=12.5
+ att1_db=1 att2_db=2 att3_db=3 att4_db=4 att5_db=5 att6_db=6 att7_db=7 att8_db=8
+ att9_db=9 att10_db=10 att11_db=11 att12_db=12 att13_db=13 att14_db=14 att15_db=15
+ z1_hz=2.5e9 p1_hz=1.5e9 p1b_hz=6e9 pbus_hz=2.5e9 z2_hz=0.6e9 pz2_hz=1.2e9 p2_hz=4e9 z3_hz=8e9 pz3_hz=10e9 p3_hz=10e9
+ thermal_db=1.7 thermal_hz=33e6
+ i3=3.8e-3 knee3=2 rout=50 cout=30e-15
+ vos=0 vos_tc=0 trim_lsb=1e-3 trim_tc=0
+ idd=19e-3 rin=20e3 viref=0.9 riref=1e3
nmodel vdd vddd vss iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign boostif_va
.model boostif_va boostif_model
+ gain0_db={gain0_db} g1_db={g1_db} g2_db={g2_db}
+ att1_db={att1_db} att2_db={att2_db} att3_db={att3_db} att4_db={att4_db} att5_db={att5_db}
+ att6_db={att6_db} att7_db={att7_db} att8_db={att8_db} att9_db={att9_db} att10_db={att10_db}
+ att11_db={att11_db} att12_db={att12_db} att13_db={att13_db} att14_db={att14_db} att15_db={att15_db}
+ z1_hz={z1_hz} p1_hz={p1_hz} p1b_hz={p1b_hz} pbus_hz={pbus_hz} z2_hz={z2_hz} pz2_hz={pz2_hz} p2_hz={p2_hz}
+ z3_hz={z3_hz} pz3_hz={pz3_hz} p3_hz={p3_hz}
+ thermal_db={thermal_db} thermal_hz={thermal_hz}
+ i3={i3} knee3={knee3} rout={rout} cout={cout}
+ vos={vos} vos_tc={vos_tc} trim_lsb={trim_lsb} trim_tc={trim_tc}
+ idd={idd} rin={rin} viref={viref} riref={riref}
.ends boostif_model
