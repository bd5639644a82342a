* energy bench of the quantizer comparator
* ----------------------------------------------------------------------------
* energy.sp    Supply energy per decision at the application clock
* ----------------------------------------------------------------------------

.include "accelerometer_quantizer.spice"

* ----------------------------------------------------------------------------
* Timing and accuracy
* ----------------------------------------------------------------------------
* The trip point is found at a short high phase, and the energy is taken at
* the application clock. The reset phase is the application's in both.

.param thigh = 10n
.param tlow  = {0.5/fclk}
.param tmax  = 1u
.csparam thigh  = {thigh}
.csparam tlow   = {tlow}
.csparam tmax   = {tmax}
.csparam supply = {vdd}
.csparam fclk   = {fclk}

* Steps follow the truncation error, and tmax only bounds the idle phases.
* The default tolerances move the trip point by several millivolts.
.option reltol=1e-4 trtol=1

* ----------------------------------------------------------------------------
* Supply, held inputs, clock and load
* ----------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vss   vss 0 0
vcm   cm  0 {vdd/2}
vdiff sp  cm pwl(0 0 1 0)
einv  sn  cm sp cm -1

* closed for the second half of the reset, open 1 ns before the rising edge
vhold hold 0 pulse(1 0 {tlow-1n} 50p 50p {thigh+tlow/2+1n-50p} {thigh+tlow})
shp   sp hp hold 0 hold_switch
shn   sn hn hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=100 roff=1e12
chp   hp 0 {chold}
chn   hn 0 {chold}

vclk  clk 0 pulse(0 {vdd} {tlow} 50p 50p {thigh-50p} {thigh+tlow})
xdut  hp hn clk outp outn vdd vss comparator
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control

* ----------------------------------------------------------------------------
* Trial sequence
* ----------------------------------------------------------------------------
* Each trial is one decision at the conditioning input, then one at the
* trial input. vdiff holds half the differential input.

let tchange = tlow + thigh
let tramp   = tchange + 1n
let tstop   = 2*tlow + 2*thigh - 1n
let edge    = 2*tlow + thigh

let bound      = 0.15
let resolution = 50u
let trips      = vector(2)
let bracketed  = 1
let side       = 0
let x          = 0
let lo         = 0
let hi         = 0
let trial      = 0
let trip       = 0
let trip_mv    = 0
let half       = supply/2
let clock      = 1/fclk
let wave       = vector(18)
let level      = 0
let step       = 0
let from       = 0
let missed     = 0
let toggles    = 0

* ----------------------------------------------------------------------------
* Trip point, from bisections after a low and after a high decision
* ----------------------------------------------------------------------------

foreach before -0.1 0.1
  let lo = -bound
  let hi = bound
  let trial = 0
  while (bracketed eq 1) and ((trial lt 2) or (hi - lo gt resolution))
    if trial eq 0
      let x = lo
    else
      if trial eq 1
        let x = hi
      else
        let x = (lo + hi)/2
      end
    end
    let first  = $before/2
    let second = x/2
    alter @vdiff[pwl] = [ 0 $&first $&tchange $&first $&tramp $&second ]
    destroy all
    tran 10p $&tstop 0 $&tmax
    let last = length(time) - 1
    let high = v(outp)[last] gt v(outn)[last]
    if trial eq 0
      if high eq 1
        let bracketed = 0
      end
    else
      if trial eq 1
        if high eq 0
          let bracketed = 0
        end
      else
        if high eq 1
          let hi = x
        else
          let lo = x
        end
      end
    end
    let trial = trial + 1
  end
  let trips[side] = (lo + hi)/2
  let side = side + 1
end

* ----------------------------------------------------------------------------
* Energy over four periods at the application clock
* ----------------------------------------------------------------------------
* Five decisions alternate at 1 mV either side of the trip point. The first
* sets the latch, and the window holds the four after it. It starts a
* quarter of the reset phase before the second rising edge.

if bracketed eq 1
  destroy all
  let trip    = (trips[0] + trips[1])/2
  let trip_mv = 1000*trip
  echo "trip_mv = $&trip_mv"

  let width = clock/2 - 50p
  let shut  = clock/2 + tlow/2 + 1n - 50p
  let open  = tlow - 1n
  alter @vclk[pulse] = [ 0 $&supply $&tlow 50p 50p $&width $&clock ]
  alter @vhold[pulse] = [ 1 0 $&open 50p 50p $&shut $&clock ]

  * inputs change at each falling edge, while the switch is open
  let level = -1m
  let wave[1] = (trip + level)/2
  let step = 1
  while step lt 5
    let change = tlow + (step - 1)*clock + clock/2
    let wave[4*step - 2] = change
    let wave[4*step - 1] = (trip + level)/2
    let level = -level
    let wave[4*step] = change + 1n
    let wave[4*step + 1] = (trip + level)/2
    let step = step + 1
  end
  alter @vdiff[pwl] = [ $&wave ]

  let from  = tlow + clock - tlow/4
  let until = from + 4*clock
  let stop  = until + 100n
  tran 10p $&stop 0 $&tmax

  * one output toggle in each period of the window
  let above  = v(outp) gt half
  let points = length(above)
  let flips  = abs(above[1,points - 1] - above[0,points - 2])
  let later  = time[1,points - 1]
  let step = 0
  while step lt 4
    let begin  = from + step*clock
    let inside = (later gt begin) * (later le begin + clock)
    let count  = floor(mean(flips*inside)*(points - 1) + 0.5)
    if count ne 1
      let missed = missed + 1
    end
    let toggles = toggles + count
    let step = step + 1
  end
  echo "toggles = $&toggles"

  * The supply charge is summed by the trapezoidal rule over the simulated
  * points. meas integ reads up to 20 % off at the coarse steps of the idle
  * phases.
  let current = i(vdd)
  let earlier = time[0,points - 2]
  let segment = (current[1,points - 1] + current[0,points - 2])*(later - earlier)/2
  let window  = (earlier ge from) * (later le until)
  let charge  = mean(segment*window)*(points - 1)

  * a missed toggle leaves out the set-reset latch, so the figure is void
  if missed eq 0
    let energy_fj = -1e15*supply*charge/4
  else
    echo "the output did not toggle at every decision"
    meas tran toggled when v(outp) = -1
    let energy_fj = toggled
  end
  echo "energy_fj = $&energy_fj"
else
  * without a bracket this measure finds nothing, and the run is void
  echo "no trip point within +/-150 mV"
  meas tran trip_mv when v(outp) = -1
end

.endc
.end
