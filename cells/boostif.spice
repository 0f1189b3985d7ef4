* boostif top cell

.subckt boostif vdd vddd vss iref inp inn outp outn clk rst_n load_gain load_trim
+ gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 trim4 trim5

* analog macro
* sel15 is active low, and the logic's reset selects tap 15
xanalog vdd vddd vss iref inp inn outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mag0 mag1 mag2 mag3 mag4 sign
+ boostif_analog

* Every bench deck that includes this cell must define the three models below, because signoff
* rewrites the d_cosim sim_args path only in a bench deck. The logic runs on vddd, so the bridges
* follow it. Each model takes 100 ps in place of its 1 ns default, which would add a false
* nanosecond to every edge into the analog macro.
*   .model boostif_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
*   .model boostif_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/boostif_ctrl.vvp"] delay=100p
*   .model boostif_dac dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* sense the logic inputs
aadc [rst_n clk load_gain load_trim gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0]
+ [logic_rst_n logic_clk logic_load_gain logic_load_trim logic_gain3 logic_gain2 logic_gain1 logic_gain0 logic_trim5 logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0]
+ boostif_adc

* control logic
* Bits are listed from the top of each vector down.
* ctrl_in[13:0]: rst_n clk load_gain load_trim gain[3:0] trim[5:0]
* ctrl_out[21:0]: tap_sel[14:0] tap15_n trim_mag[4:0] trim_sign
actrl [logic_rst_n logic_clk logic_load_gain logic_load_trim logic_gain3 logic_gain2 logic_gain1 logic_gain0 logic_trim5 logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0]
+ [logic_sel14 logic_sel13 logic_sel12 logic_sel11 logic_sel10 logic_sel9 logic_sel8 logic_sel7 logic_sel6 logic_sel5 logic_sel4 logic_sel3 logic_sel2 logic_sel1 logic_sel0 logic_sel15 logic_mag4 logic_mag3 logic_mag2 logic_mag1 logic_mag0 logic_sign]
+ boostif_ctrl_cosim

* drive the level shifter inputs
adac [logic_sel14 logic_sel13 logic_sel12 logic_sel11 logic_sel10 logic_sel9 logic_sel8 logic_sel7 logic_sel6 logic_sel5 logic_sel4 logic_sel3 logic_sel2 logic_sel1 logic_sel0 logic_sel15 logic_mag4 logic_mag3 logic_mag2 logic_mag1 logic_mag0 logic_sign]
+ [sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 sel15 mag4 mag3 mag2 mag1 mag0 sign]
+ boostif_dac

.ends boostif
