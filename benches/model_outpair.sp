* boostif model fit: output pair compression and output resistance
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/boostif_outbuf.spice

.param vac=0.02

* supplies, bias from the reference current; the output pair has its own supply for its current
vdd vdd 0 {vdd}
vout vddout 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref tailgate boostif_bias

* a 1 GHz tone at the gain pair's rest level behind a copy of its load
vdp dp 0 dc @S2CM@ sin(@S2CM@ {vac/2} 1e9)
vdn dn 0 dc @S2CM@ sin(@S2CM@ {-vac/2} 1e9)
xrsp dp inp 0 rppd w=10u l=6.5u
xrsn dn inn 0 rppd w=10u l=6.5u
xoutbuf vddout 0 inp inn outp outn tailgate boostif_outbuf
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* output resistance, an AC current between the outputs
iprobe outn outp dc 0 ac 1

.nodeset v(tailgate)=0.9 v(xbias.rep)=1.74 v(outp)={vdd-0.2} v(outn)={vdd-0.2}
.nodeset v(xoutbuf.ka)={vdd-0.78} v(xoutbuf.kb)={vdd-0.78}

.control
op
let side_current = -i(vout) / 2
let out_cm = (v(outp) + v(outn)) / 2
print side_current out_cm

ac lin 1 1e6 1e6
let zout = real(v(outp) - v(outn))
print zout

* stepped amplitude at the output pair's input; the last 4 ns (four periods) are kept
foreach amplitude @TONES@
  alterparam vac = $amplitude
  reset
  tran 5p 8n 0 10p
  linearize outp outn inp inn
  let vdiff = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  wrdata model_tone_$amplitude vdiff vin
end
echo "step = @STEP@"
.endc
.end
