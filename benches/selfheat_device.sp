* One npn13G2 with self-heating: AC against DC and transient gains
.include @HEADER@

* Nx = 1 at 2.04 mA, 20 ohm degeneration, 300 ohm load
vcc vcc 0 2.5
vb b 0 dc 0.95 ac 1 sin(0.95 0 1e6)
xq c b e 0 npn13G2 Nx=1 selft=@SELFT@
re e 0 20
rl vcc c 300

.control
* base voltage for 2.04 mA, and the DC slope there
dc vb 0.85 1.05 0.1e-3
let ic = (v(vcc) - v(c)) / 300
let vbase = v(b)
let slope = -deriv(v(c))
meas dc vbias when @BIAS@
meas dc dc_slope find slope when @BIAS@
meas dc collector_a find ic when @BIAS@
wrdata @PREFIX@_sweep v(c)
set bias = "$&vbias"

* AC gain at 1 MHz and 300 MHz
alter vb dc = $bias
ac lin 1 1e6 1e6
let ac_1m = mag(v(c))
print ac_1m
ac lin 1 300e6 300e6
let ac_300m = mag(v(c))
print ac_300m

* 1 mV sines at 1 MHz and 300 MHz
alter @vb[sin] = [ $bias 1e-3 1e6 ]
tran 1n 4u 0 1n
linearize v(b) v(c)
wrdata @PREFIX@_tran_1m v(b) v(c)
alter @vb[sin] = [ $bias 1e-3 300e6 ]
tran 5p 40n 0 5p
linearize v(b) v(c)
wrdata @PREFIX@_tran_300m v(b) v(c)

echo "step = @STEP@"
.endc
.end
