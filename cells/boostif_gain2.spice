* boostif gain pair
.subckt boostif_gain2 vdd vss inp inn outp outn tailgate
* clamp at 0.3 V under vdd, 0.15 V above the rest level of each output
xlevel vdd level vss rppd w=0.5u l=57.7u                     ; 30 kohm, 0.3 V at 10 uA
xreplica level clamp clamp level sg13_lv_pmos w=10u l=0.13u  ; one finger of the clamp devices, own n-well
xmreplica clamp tailgate vss vss sg13_hv_nmos w=2.2u l=1u    ; 10 uA
xclampa outp clamp outn outn sg13_lv_pmos w=40u l=0.13u ng=4 ; four replica fingers
xclampb outn clamp outp outp sg13_lv_pmos w=40u l=0.13u ng=4 ; four replica fingers

* drawn core: pair, degeneration with its peaking MIM, and the loads
xcore vddcore outp outn inp inn eacore ebcore vss boostif_gain2_core

* drawn leads that end at the core's ports, estimated by layout/gain2_core.py
xrvdd vdd vddcore Rparasitic R=0.073   ; both loads' heads to the vdd rail, in parallel
xrea ea eacore Rparasitic R=0.48       ; side a's far unit reaches the ea port over the Metal4 bridge
xreb eb ebcore Rparasitic R=0.01       ; side b's track is the eb port

* split tails, one unit each per HBT unit
xmta1 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmta2 ea tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb1 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
xmtb2 eb tailgate vss vss sg13_hv_nmos w=320u l=1u ng=32   ; copy of the tail-reference unit
.ends boostif_gain2
