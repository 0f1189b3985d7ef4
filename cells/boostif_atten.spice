* boostif tap attenuator
.subckt boostif_atten vdd vss inp inn busp busn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15

* The ladder is 430 ohm differential. The tap source impedance and the shunt arms' own
* capacitance both grow with Z0 and slow the bus; 450 ohm left the band at 2.25 V, 125 C and
* vcm 1.7 V 3.8 % over 1.5 GHz, and 430 ohm leaves 5 % for about 0.2 dB of stage-1 gain.

* Attenuate 1 dB a section
xseriesp1 inp tapp1 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn1 inn tapn1 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp2 tapp1 tapp2 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn2 tapn1 tapn2 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp3 tapp2 tapp3 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn3 tapn2 tapn3 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp4 tapp3 tapp4 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn4 tapn3 tapn4 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp5 tapp4 tapp5 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn5 tapn4 tapn5 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp6 tapp5 tapp6 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn6 tapn5 tapn6 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp7 tapp6 tapp7 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn7 tapn6 tapn7 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp8 tapp7 tapp8 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn8 tapn7 tapn8 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp9 tapp8 tapp9 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn9 tapn8 tapn9 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp10 tapp9 tapp10 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn10 tapn9 tapn10 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp11 tapp10 tapp11 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn11 tapn10 tapn11 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp12 tapp11 tapp12 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn12 tapn11 tapn12 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp13 tapp12 tapp13 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn13 tapn12 tapn13 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp14 tapp13 tapp14 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn14 tapn13 tapn14 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesp15 tapp14 tapp15 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching
xseriesn15 tapn14 tapn15 vss rsil w=2u l=5.63u b=0 ; 23.4 ohm series arm, 2 um wide for matching

* Shunt the lines at every tap, ten straight segments of a serpentine, five a side of the
* centre line; 3.54 kohm in all
xshunt1_0 tapp1 shunt1_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt1_1 shunt1_1 shunt1_2 vss rsil w=0.5u l=24.97u b=0
xshunt1_2 shunt1_2 shunt1_3 vss rsil w=0.5u l=24.97u b=0
xshunt1_3 shunt1_3 shunt1_4 vss rsil w=0.5u l=24.97u b=0
xshunt1_4 shunt1_4 shunt1_5 vss rsil w=0.5u l=24.97u b=0
xshunt1_5 shunt1_5 shunt1_6 vss rsil w=0.5u l=24.97u b=0
xshunt1_6 shunt1_6 shunt1_7 vss rsil w=0.5u l=24.97u b=0
xshunt1_7 shunt1_7 shunt1_8 vss rsil w=0.5u l=24.97u b=0
xshunt1_8 shunt1_8 shunt1_9 vss rsil w=0.5u l=24.97u b=0
xshunt1_9 shunt1_9 tapn1 vss rsil w=0.5u l=24.97u b=0
xshunt2_0 tapp2 shunt2_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt2_1 shunt2_1 shunt2_2 vss rsil w=0.5u l=24.97u b=0
xshunt2_2 shunt2_2 shunt2_3 vss rsil w=0.5u l=24.97u b=0
xshunt2_3 shunt2_3 shunt2_4 vss rsil w=0.5u l=24.97u b=0
xshunt2_4 shunt2_4 shunt2_5 vss rsil w=0.5u l=24.97u b=0
xshunt2_5 shunt2_5 shunt2_6 vss rsil w=0.5u l=24.97u b=0
xshunt2_6 shunt2_6 shunt2_7 vss rsil w=0.5u l=24.97u b=0
xshunt2_7 shunt2_7 shunt2_8 vss rsil w=0.5u l=24.97u b=0
xshunt2_8 shunt2_8 shunt2_9 vss rsil w=0.5u l=24.97u b=0
xshunt2_9 shunt2_9 tapn2 vss rsil w=0.5u l=24.97u b=0
xshunt3_0 tapp3 shunt3_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt3_1 shunt3_1 shunt3_2 vss rsil w=0.5u l=24.97u b=0
xshunt3_2 shunt3_2 shunt3_3 vss rsil w=0.5u l=24.97u b=0
xshunt3_3 shunt3_3 shunt3_4 vss rsil w=0.5u l=24.97u b=0
xshunt3_4 shunt3_4 shunt3_5 vss rsil w=0.5u l=24.97u b=0
xshunt3_5 shunt3_5 shunt3_6 vss rsil w=0.5u l=24.97u b=0
xshunt3_6 shunt3_6 shunt3_7 vss rsil w=0.5u l=24.97u b=0
xshunt3_7 shunt3_7 shunt3_8 vss rsil w=0.5u l=24.97u b=0
xshunt3_8 shunt3_8 shunt3_9 vss rsil w=0.5u l=24.97u b=0
xshunt3_9 shunt3_9 tapn3 vss rsil w=0.5u l=24.97u b=0
xshunt4_0 tapp4 shunt4_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt4_1 shunt4_1 shunt4_2 vss rsil w=0.5u l=24.97u b=0
xshunt4_2 shunt4_2 shunt4_3 vss rsil w=0.5u l=24.97u b=0
xshunt4_3 shunt4_3 shunt4_4 vss rsil w=0.5u l=24.97u b=0
xshunt4_4 shunt4_4 shunt4_5 vss rsil w=0.5u l=24.97u b=0
xshunt4_5 shunt4_5 shunt4_6 vss rsil w=0.5u l=24.97u b=0
xshunt4_6 shunt4_6 shunt4_7 vss rsil w=0.5u l=24.97u b=0
xshunt4_7 shunt4_7 shunt4_8 vss rsil w=0.5u l=24.97u b=0
xshunt4_8 shunt4_8 shunt4_9 vss rsil w=0.5u l=24.97u b=0
xshunt4_9 shunt4_9 tapn4 vss rsil w=0.5u l=24.97u b=0
xshunt5_0 tapp5 shunt5_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt5_1 shunt5_1 shunt5_2 vss rsil w=0.5u l=24.97u b=0
xshunt5_2 shunt5_2 shunt5_3 vss rsil w=0.5u l=24.97u b=0
xshunt5_3 shunt5_3 shunt5_4 vss rsil w=0.5u l=24.97u b=0
xshunt5_4 shunt5_4 shunt5_5 vss rsil w=0.5u l=24.97u b=0
xshunt5_5 shunt5_5 shunt5_6 vss rsil w=0.5u l=24.97u b=0
xshunt5_6 shunt5_6 shunt5_7 vss rsil w=0.5u l=24.97u b=0
xshunt5_7 shunt5_7 shunt5_8 vss rsil w=0.5u l=24.97u b=0
xshunt5_8 shunt5_8 shunt5_9 vss rsil w=0.5u l=24.97u b=0
xshunt5_9 shunt5_9 tapn5 vss rsil w=0.5u l=24.97u b=0
xshunt6_0 tapp6 shunt6_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt6_1 shunt6_1 shunt6_2 vss rsil w=0.5u l=24.97u b=0
xshunt6_2 shunt6_2 shunt6_3 vss rsil w=0.5u l=24.97u b=0
xshunt6_3 shunt6_3 shunt6_4 vss rsil w=0.5u l=24.97u b=0
xshunt6_4 shunt6_4 shunt6_5 vss rsil w=0.5u l=24.97u b=0
xshunt6_5 shunt6_5 shunt6_6 vss rsil w=0.5u l=24.97u b=0
xshunt6_6 shunt6_6 shunt6_7 vss rsil w=0.5u l=24.97u b=0
xshunt6_7 shunt6_7 shunt6_8 vss rsil w=0.5u l=24.97u b=0
xshunt6_8 shunt6_8 shunt6_9 vss rsil w=0.5u l=24.97u b=0
xshunt6_9 shunt6_9 tapn6 vss rsil w=0.5u l=24.97u b=0
xshunt7_0 tapp7 shunt7_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt7_1 shunt7_1 shunt7_2 vss rsil w=0.5u l=24.97u b=0
xshunt7_2 shunt7_2 shunt7_3 vss rsil w=0.5u l=24.97u b=0
xshunt7_3 shunt7_3 shunt7_4 vss rsil w=0.5u l=24.97u b=0
xshunt7_4 shunt7_4 shunt7_5 vss rsil w=0.5u l=24.97u b=0
xshunt7_5 shunt7_5 shunt7_6 vss rsil w=0.5u l=24.97u b=0
xshunt7_6 shunt7_6 shunt7_7 vss rsil w=0.5u l=24.97u b=0
xshunt7_7 shunt7_7 shunt7_8 vss rsil w=0.5u l=24.97u b=0
xshunt7_8 shunt7_8 shunt7_9 vss rsil w=0.5u l=24.97u b=0
xshunt7_9 shunt7_9 tapn7 vss rsil w=0.5u l=24.97u b=0
xshunt8_0 tapp8 shunt8_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt8_1 shunt8_1 shunt8_2 vss rsil w=0.5u l=24.97u b=0
xshunt8_2 shunt8_2 shunt8_3 vss rsil w=0.5u l=24.97u b=0
xshunt8_3 shunt8_3 shunt8_4 vss rsil w=0.5u l=24.97u b=0
xshunt8_4 shunt8_4 shunt8_5 vss rsil w=0.5u l=24.97u b=0
xshunt8_5 shunt8_5 shunt8_6 vss rsil w=0.5u l=24.97u b=0
xshunt8_6 shunt8_6 shunt8_7 vss rsil w=0.5u l=24.97u b=0
xshunt8_7 shunt8_7 shunt8_8 vss rsil w=0.5u l=24.97u b=0
xshunt8_8 shunt8_8 shunt8_9 vss rsil w=0.5u l=24.97u b=0
xshunt8_9 shunt8_9 tapn8 vss rsil w=0.5u l=24.97u b=0
xshunt9_0 tapp9 shunt9_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt9_1 shunt9_1 shunt9_2 vss rsil w=0.5u l=24.97u b=0
xshunt9_2 shunt9_2 shunt9_3 vss rsil w=0.5u l=24.97u b=0
xshunt9_3 shunt9_3 shunt9_4 vss rsil w=0.5u l=24.97u b=0
xshunt9_4 shunt9_4 shunt9_5 vss rsil w=0.5u l=24.97u b=0
xshunt9_5 shunt9_5 shunt9_6 vss rsil w=0.5u l=24.97u b=0
xshunt9_6 shunt9_6 shunt9_7 vss rsil w=0.5u l=24.97u b=0
xshunt9_7 shunt9_7 shunt9_8 vss rsil w=0.5u l=24.97u b=0
xshunt9_8 shunt9_8 shunt9_9 vss rsil w=0.5u l=24.97u b=0
xshunt9_9 shunt9_9 tapn9 vss rsil w=0.5u l=24.97u b=0
xshunt10_0 tapp10 shunt10_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt10_1 shunt10_1 shunt10_2 vss rsil w=0.5u l=24.97u b=0
xshunt10_2 shunt10_2 shunt10_3 vss rsil w=0.5u l=24.97u b=0
xshunt10_3 shunt10_3 shunt10_4 vss rsil w=0.5u l=24.97u b=0
xshunt10_4 shunt10_4 shunt10_5 vss rsil w=0.5u l=24.97u b=0
xshunt10_5 shunt10_5 shunt10_6 vss rsil w=0.5u l=24.97u b=0
xshunt10_6 shunt10_6 shunt10_7 vss rsil w=0.5u l=24.97u b=0
xshunt10_7 shunt10_7 shunt10_8 vss rsil w=0.5u l=24.97u b=0
xshunt10_8 shunt10_8 shunt10_9 vss rsil w=0.5u l=24.97u b=0
xshunt10_9 shunt10_9 tapn10 vss rsil w=0.5u l=24.97u b=0
xshunt11_0 tapp11 shunt11_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt11_1 shunt11_1 shunt11_2 vss rsil w=0.5u l=24.97u b=0
xshunt11_2 shunt11_2 shunt11_3 vss rsil w=0.5u l=24.97u b=0
xshunt11_3 shunt11_3 shunt11_4 vss rsil w=0.5u l=24.97u b=0
xshunt11_4 shunt11_4 shunt11_5 vss rsil w=0.5u l=24.97u b=0
xshunt11_5 shunt11_5 shunt11_6 vss rsil w=0.5u l=24.97u b=0
xshunt11_6 shunt11_6 shunt11_7 vss rsil w=0.5u l=24.97u b=0
xshunt11_7 shunt11_7 shunt11_8 vss rsil w=0.5u l=24.97u b=0
xshunt11_8 shunt11_8 shunt11_9 vss rsil w=0.5u l=24.97u b=0
xshunt11_9 shunt11_9 tapn11 vss rsil w=0.5u l=24.97u b=0
xshunt12_0 tapp12 shunt12_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt12_1 shunt12_1 shunt12_2 vss rsil w=0.5u l=24.97u b=0
xshunt12_2 shunt12_2 shunt12_3 vss rsil w=0.5u l=24.97u b=0
xshunt12_3 shunt12_3 shunt12_4 vss rsil w=0.5u l=24.97u b=0
xshunt12_4 shunt12_4 shunt12_5 vss rsil w=0.5u l=24.97u b=0
xshunt12_5 shunt12_5 shunt12_6 vss rsil w=0.5u l=24.97u b=0
xshunt12_6 shunt12_6 shunt12_7 vss rsil w=0.5u l=24.97u b=0
xshunt12_7 shunt12_7 shunt12_8 vss rsil w=0.5u l=24.97u b=0
xshunt12_8 shunt12_8 shunt12_9 vss rsil w=0.5u l=24.97u b=0
xshunt12_9 shunt12_9 tapn12 vss rsil w=0.5u l=24.97u b=0
xshunt13_0 tapp13 shunt13_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt13_1 shunt13_1 shunt13_2 vss rsil w=0.5u l=24.97u b=0
xshunt13_2 shunt13_2 shunt13_3 vss rsil w=0.5u l=24.97u b=0
xshunt13_3 shunt13_3 shunt13_4 vss rsil w=0.5u l=24.97u b=0
xshunt13_4 shunt13_4 shunt13_5 vss rsil w=0.5u l=24.97u b=0
xshunt13_5 shunt13_5 shunt13_6 vss rsil w=0.5u l=24.97u b=0
xshunt13_6 shunt13_6 shunt13_7 vss rsil w=0.5u l=24.97u b=0
xshunt13_7 shunt13_7 shunt13_8 vss rsil w=0.5u l=24.97u b=0
xshunt13_8 shunt13_8 shunt13_9 vss rsil w=0.5u l=24.97u b=0
xshunt13_9 shunt13_9 tapn13 vss rsil w=0.5u l=24.97u b=0
xshunt14_0 tapp14 shunt14_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt14_1 shunt14_1 shunt14_2 vss rsil w=0.5u l=24.97u b=0
xshunt14_2 shunt14_2 shunt14_3 vss rsil w=0.5u l=24.97u b=0
xshunt14_3 shunt14_3 shunt14_4 vss rsil w=0.5u l=24.97u b=0
xshunt14_4 shunt14_4 shunt14_5 vss rsil w=0.5u l=24.97u b=0
xshunt14_5 shunt14_5 shunt14_6 vss rsil w=0.5u l=24.97u b=0
xshunt14_6 shunt14_6 shunt14_7 vss rsil w=0.5u l=24.97u b=0
xshunt14_7 shunt14_7 shunt14_8 vss rsil w=0.5u l=24.97u b=0
xshunt14_8 shunt14_8 shunt14_9 vss rsil w=0.5u l=24.97u b=0
xshunt14_9 shunt14_9 tapn14 vss rsil w=0.5u l=24.97u b=0
xshunt15_0 tapp15 shunt15_1 vss rsil w=0.5u l=24.97u b=0 ; 354 ohm a segment at the narrowest width for the least capacitance
xshunt15_1 shunt15_1 shunt15_2 vss rsil w=0.5u l=24.97u b=0
xshunt15_2 shunt15_2 shunt15_3 vss rsil w=0.5u l=24.97u b=0
xshunt15_3 shunt15_3 shunt15_4 vss rsil w=0.5u l=24.97u b=0
xshunt15_4 shunt15_4 shunt15_5 vss rsil w=0.5u l=24.97u b=0
xshunt15_5 shunt15_5 shunt15_6 vss rsil w=0.5u l=24.97u b=0
xshunt15_6 shunt15_6 shunt15_7 vss rsil w=0.5u l=24.97u b=0
xshunt15_7 shunt15_7 shunt15_8 vss rsil w=0.5u l=24.97u b=0
xshunt15_8 shunt15_8 shunt15_9 vss rsil w=0.5u l=24.97u b=0
xshunt15_9 shunt15_9 tapn15 vss rsil w=0.5u l=24.97u b=0

* Terminate in Z0, one straight half a side
xterminationp tapp15 termination vss rsil w=0.8u l=24.15u b=0 ; 217 ohm, so every section sees Z0
xterminationn termination tapn15 vss rsil w=0.8u l=24.15u b=0 ; 217 ohm, matched

* Select one tap pair
* Thin-oxide switches, driven between vdd and a rail about 1.1 V under the stage-1 common mode, give
* about three times the conductance of an hv pMOS for each fF on the bus. Their n-wells stay at
* vdd, because a well tied to its tap couples every off tap into the bus through the well junction.
* Every switch has its two drains on the bus, where an even finger count shares the drain diffusion.
xswitchp0 busp g0 inp vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn0 busn g0 inn vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp1 busp g1 tapp1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn1 busn g1 tapn1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp2 busp g2 tapp2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn2 busn g2 tapn2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp3 busp g3 tapp3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn3 busn g3 tapn3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp4 busp g4 tapp4 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn4 busn g4 tapn4 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp5 busp g5 tapp5 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn5 busn g5 tapn5 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp6 busp g6 tapp6 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn6 busn g6 tapn6 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp7 busp g7 tapp7 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn7 busn g7 tapn7 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp8 busp g8 tapp8 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn8 busn g8 tapn8 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp9 busp g9 tapp9 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn9 busn g9 tapn9 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp10 busp g10 tapp10 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn10 busn g10 tapn10 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp11 busp g11 tapp11 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn11 busn g11 tapn11 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp12 busp g12 tapp12 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn12 busn g12 tapn12 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp13 busp g13 tapp13 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn13 busn g13 tapn13 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp14 busp g14 tapp14 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn14 busn g14 tapn14 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchp15 busp g15 tapp15 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets
xswitchn15 busn g15 tapn15 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; about 230 ohm at slow process, 125 C and 1.0 V of drive, the least it gets

.ends boostif_atten
