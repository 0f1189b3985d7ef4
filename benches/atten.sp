boostif_atten testbench

.param code=0

* Supply the block
vground vss 0 dc 0
vsupply vdd vss dc {vdd}

* Drive the stage-1 collector loads, 0.5 A AC a side in antiphase
xloadp vdd colp vss rsil w=4u l=107.8u
xloadn vdd coln vss rsil w=4u l=107.8u
isignalp colp vss dc 2.6m ac 0.5
isignaln coln vss dc 2.6m ac 0.5 180
vsensep colp inp dc 0
vsensen coln inn dc 0

* Copy the loads without the ladder for the unloaded swing
xreferencep vdd refp vss rsil w=4u l=107.8u
xreferencen vdd refn vss rsil w=4u l=107.8u
ireferencep refp vss dc 2.6m ac 0.5
ireferencen refn vss dc 2.6m ac 0.5 180

xatten vdd vss inp inn busp busn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 boostif_atten

* Load the bus like the gain pair
cbasep busp vss 15f
cbasen busn vss 15f
ibasep busp vss dc 25u
ibasen busn vss dc 25u

* Set the tap gates through the level shifter's resistance
vgate0 drive0 vss dc {code==0 ? 0 : vdd}
rgate0 drive0 g0 1k
vgate1 drive1 vss dc {code==1 ? 0 : vdd}
rgate1 drive1 g1 1k
vgate2 drive2 vss dc {code==2 ? 0 : vdd}
rgate2 drive2 g2 1k
vgate3 drive3 vss dc {code==3 ? 0 : vdd}
rgate3 drive3 g3 1k
vgate4 drive4 vss dc {code==4 ? 0 : vdd}
rgate4 drive4 g4 1k
vgate5 drive5 vss dc {code==5 ? 0 : vdd}
rgate5 drive5 g5 1k
vgate6 drive6 vss dc {code==6 ? 0 : vdd}
rgate6 drive6 g6 1k
vgate7 drive7 vss dc {code==7 ? 0 : vdd}
rgate7 drive7 g7 1k
vgate8 drive8 vss dc {code==8 ? 0 : vdd}
rgate8 drive8 g8 1k
vgate9 drive9 vss dc {code==9 ? 0 : vdd}
rgate9 drive9 g9 1k
vgate10 drive10 vss dc {code==10 ? 0 : vdd}
rgate10 drive10 g10 1k
vgate11 drive11 vss dc {code==11 ? 0 : vdd}
rgate11 drive11 g11 1k
vgate12 drive12 vss dc {code==12 ? 0 : vdd}
rgate12 drive12 g12 1k
vgate13 drive13 vss dc {code==13 ? 0 : vdd}
rgate13 drive13 g13 1k
vgate14 drive14 vss dc {code==14 ? 0 : vdd}
rgate14 drive14 g14 1k
vgate15 drive15 vss dc {code==15 ? 0 : vdd}
rgate15 drive15 g15 1k

* Start the operating point near the rest levels, because the rsil model warns about
* current density during the first iterations at -40 C.
.nodeset v(colp)={vdd-0.5} v(coln)={vdd-0.5} v(busp)={vdd-0.5} v(busn)={vdd-0.5}

.control
set num_threads=1
let gain = vector(64)
let bandwidth = vector(16)
let loss0 = 0
let z0 = 0
let points = vector(4)
let points[0] = 1e7
let points[1] = 1e8
let points[2] = 5e8
let points[3] = 1e9

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  echo "atten: code $code"

  * Sample the step frequencies
  let j = 0
  while j < 4
    let f = points[j]
    ac lin 1 $&f $&f
    let gain[$code*4+j] = db(v(busp)-v(busn))
    if j = 0
      if $code = 0
        let loss0 = db((v(busp)-v(busn))/(v(refp)-v(refn)))
        let z0 = mag(2*(v(inp)-v(inn))/(i(vsensep)-i(vsensen)))
      end
    end
    let j = j + 1
  end

  * Find the -3 dB point below the 10 MHz value
  ac dec 20 1e6 5e9
  let response = db(v(busp)-v(busn))
  let frequency_hz = real(frequency)
  let limit = gain[$code*4] - 3
  let found = 5e9
  let i = 1
  while i < length(response)
    if frequency_hz[i] > 1e7
      if response[i] < limit
        let ratio = (limit - response[i-1])/(response[i] - response[i-1])
        let found = frequency_hz[i-1]*(frequency_hz[i]/frequency_hz[i-1])^ratio
        break
      end
    end
    let i = i + 1
  end
  let bandwidth[$code] = found
end

* Compare every step with 1 dB
let worst = 0
let k = 1
while k < 16
  let j = 0
  while j < 4
    let error = abs(gain[(k-1)*4+j] - gain[k*4+j] - 1)
    if error > worst
      let worst = error
    end
    let j = j + 1
  end
  let k = k + 1
end

* Report the figures
let bus_bw = vecmin(bandwidth)/1e9
echo "loss0_db = $&loss0"
echo "step_error_db = $&worst"
echo "bus_bw_ghz = $&bus_bw"
echo "z0_ohm = $&z0"
.endc

.end
