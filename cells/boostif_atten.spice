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

* Shunt the lines at every tap
xshunt1 tapp1 tapn1 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt2 tapp2 tapn2 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt3 tapp3 tapn3 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt4 tapp4 tapn4 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt5 tapp5 tapn5 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt6 tapp6 tapn6 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt7 tapp7 tapn7 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt8 tapp8 tapn8 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt9 tapp9 tapn9 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt10 tapp10 tapn10 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt11 tapp11 tapn11 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt12 tapp12 tapn12 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt13 tapp13 tapn13 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt14 tapp14 tapn14 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance
xshunt15 tapp15 tapn15 vss rsil w=0.5u l=21.14u b=11 ; 3.53 kohm at the narrowest width for the least capacitance

* Terminate in Z0
xtermination tapp15 tapn15 vss rsil w=1u l=14.56u b=3 ; 430 ohm, so every section sees Z0

* Select one tap pair
* Thin-oxide switches, driven between vdd and a rail 1.0 V under the stage-1 common mode, give
* about three times the conductance of an hv pMOS for each fF on the bus. Their n-wells stay at
* vdd, because a well tied to its tap couples every off tap into the bus through the well junction.
* Every switch has its drain on the bus, where even finger counts share the drain diffusion.
xswitchp0 busp g0 inp vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn0 busn g0 inn vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp1 busp g1 tapp1 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn1 busn g1 tapn1 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp2 busp g2 tapp2 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn2 busn g2 tapn2 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp3 busp g3 tapp3 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn3 busn g3 tapn3 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp4 busp g4 tapp4 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn4 busn g4 tapn4 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp5 busp g5 tapp5 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn5 busn g5 tapn5 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp6 busp g6 tapp6 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn6 busn g6 tapn6 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp7 busp g7 tapp7 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn7 busn g7 tapn7 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp8 busp g8 tapp8 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn8 busn g8 tapn8 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp9 busp g9 tapp9 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn9 busn g9 tapn9 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp10 busp g10 tapp10 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn10 busn g10 tapn10 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp11 busp g11 tapp11 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn11 busn g11 tapn11 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp12 busp g12 tapp12 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn12 busn g12 tapn12 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp13 busp g13 tapp13 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn13 busn g13 tapn13 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp14 busp g14 tapp14 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn14 busn g14 tapn14 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchp15 busp g15 tapp15 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive
xswitchn15 busn g15 tapn15 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; about 230 ohm at slow process, 125 C and 1.0 V of drive

* Add estimated wire loads
xwirebusp busp vss cparasitic c=19f ; bus past 16 switches and on to the gain pair, 110 um of Metal2 at 0.169 fF/um
xwirebusn busn vss cparasitic c=19f ; bus past 16 switches and on to the gain pair, 110 um of Metal2 at 0.169 fF/um
xwiretapp0 inp vss cparasitic c=2f ; tap to its switch
xwiretapn0 inn vss cparasitic c=2f ; tap to its switch
xwiretapp1 tapp1 vss cparasitic c=2f ; tap to its switch
xwiretapn1 tapn1 vss cparasitic c=2f ; tap to its switch
xwiretapp2 tapp2 vss cparasitic c=2f ; tap to its switch
xwiretapn2 tapn2 vss cparasitic c=2f ; tap to its switch
xwiretapp3 tapp3 vss cparasitic c=2f ; tap to its switch
xwiretapn3 tapn3 vss cparasitic c=2f ; tap to its switch
xwiretapp4 tapp4 vss cparasitic c=2f ; tap to its switch
xwiretapn4 tapn4 vss cparasitic c=2f ; tap to its switch
xwiretapp5 tapp5 vss cparasitic c=2f ; tap to its switch
xwiretapn5 tapn5 vss cparasitic c=2f ; tap to its switch
xwiretapp6 tapp6 vss cparasitic c=2f ; tap to its switch
xwiretapn6 tapn6 vss cparasitic c=2f ; tap to its switch
xwiretapp7 tapp7 vss cparasitic c=2f ; tap to its switch
xwiretapn7 tapn7 vss cparasitic c=2f ; tap to its switch
xwiretapp8 tapp8 vss cparasitic c=2f ; tap to its switch
xwiretapn8 tapn8 vss cparasitic c=2f ; tap to its switch
xwiretapp9 tapp9 vss cparasitic c=2f ; tap to its switch
xwiretapn9 tapn9 vss cparasitic c=2f ; tap to its switch
xwiretapp10 tapp10 vss cparasitic c=2f ; tap to its switch
xwiretapn10 tapn10 vss cparasitic c=2f ; tap to its switch
xwiretapp11 tapp11 vss cparasitic c=2f ; tap to its switch
xwiretapn11 tapn11 vss cparasitic c=2f ; tap to its switch
xwiretapp12 tapp12 vss cparasitic c=2f ; tap to its switch
xwiretapn12 tapn12 vss cparasitic c=2f ; tap to its switch
xwiretapp13 tapp13 vss cparasitic c=2f ; tap to its switch
xwiretapn13 tapn13 vss cparasitic c=2f ; tap to its switch
xwiretapp14 tapp14 vss cparasitic c=2f ; tap to its switch
xwiretapn14 tapn14 vss cparasitic c=2f ; tap to its switch
xwiretapp15 tapp15 vss cparasitic c=2f ; tap to its switch
xwiretapn15 tapn15 vss cparasitic c=2f ; tap to its switch

.ends boostif_atten
