* boostif stage-1 common-mode loop
.subckt boostif_cmloop vdd vss inp inn s1p s1n tailgate makeup clamp
* sense the stage-1 output common mode
xsensep s1p sense vss rppd w=0.5u l=38.5u     ; 20 kohm, 0.8 % of the stage-1 differential load
xsensen s1n sense vss rppd w=0.5u l=38.5u     ; 20 kohm, matched

* sense the input common mode at the pins
xpinp inp pins vss rppd w=0.5u l=38.5u        ; 20 kohm, loads the 50 ohm source by 0.25 %
xpinn inn pins vss rppd w=0.5u l=38.5u        ; 20 kohm, matched

* Place the reference halfway between vdd and the pins, less 0.225 V. The 0.225 V is the
* drop of the offset sink and of the clamp replica in the divider, so it follows I_u.
xtop vdd level vss rppd w=0.5u l=34.05u        ; 17.75 kohm
xlevel level ref vss rppd w=0.5u l=4.28u        ; 2.25 kohm, clamp level above ref
xbottom ref pins vss rppd w=0.5u l=19.2u      ; 10 kohm, plus the 10 kohm of the pin resistors
xmoffset ref tailgate vss vss sg13_hv_nmos w=4.7u l=1u     ; 20.5 uA

* clamp gate, a replica of the stage-1 clamp devices one Vsg under the clamp level
xreplica level clamp clamp level sg13_lv_pmos w=10u l=0.13u   ; one finger of the clamp devices
xmreplica clamp tailgate vss vss sg13_hv_nmos w=2.5u l=4u  ; 2.5 uA, little of the divider current

* error amplifier, output high with the reference
xmtail ota tailgate vss vss sg13_hv_nmos w=10u l=1u        ; 40 uA, I_u / 32, slews the 4 pF at 10 V/us
xmref mirror ref ota vss sg13_hv_nmos w=10u l=2u           ; large area for a low offset
xmsense error sense ota vss sg13_hv_nmos w=10u l=2u        ; matched
xmdiode mirror mirror vdd vdd sg13_hv_pmos w=40u l=2u         ; low Vsg, so the output reaches vdd - 0.15 V
xmload error mirror vdd vdd sg13_hv_pmos w=40u l=2u
* Split the compensation between vdd and vss, so that during a supply ramp the amplifier
* output moves at half the ramp rate like the reference, and the make-up sources follow it.
xccomptop vdd error cap_cmim w=36.5u l=36.5u                ; 2 pF, half the dominant pole
xccompbottom error vss cap_cmim w=36.5u l=36.5u             ; 2 pF

* Steer a bounded current into the master diode. The master pulls the make-up gates at most
* to its Vsg at 80 uA, so the thin-oxide gates stay within 1.2 V of vdd at power-up too.
xmsteer makeup error steera vss sg13_hv_nmos w=40u l=1u          ; wide for a small Vgs swing
xmdump vdd ref steerb vss sg13_hv_nmos w=40u l=1u
xrsteer steera steerb vss rppd w=0.5u l=9.6u                ; 5 kohm, steers fully within 0.3 V
xmsteera steera tailgate vss vss sg13_hv_nmos w=10u l=1u    ; 40 uA, I_u / 32
xmsteerb steerb tailgate vss vss sg13_hv_nmos w=10u l=1u    ; 40 uA
xmmaster makeup makeup vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1   ; 1/32 of each make-up source

xcw makeup vss cparasitic c=20f
.ends boostif_cmloop
