* kickback bench of the quantizer comparator
* ----------------------------------------------------------------------------
* kickback.sp    Disturbance of the held inputs by a decision
* ----------------------------------------------------------------------------

.include "accelerometer_quantizer.spice"

* ----------------------------------------------------------------------------
* Timing and accuracy
* ----------------------------------------------------------------------------
* The reset phase is as long as the application's, because the preamp tail
* floats while clk is low and its state at the edge moves the trip point.

.param thigh = 10n
.param tlow  = {0.5/fclk}
.param tmax  = 1u
.csparam thigh  = {thigh}
.csparam tlow   = {tlow}
.csparam tmax   = {tmax}
.csparam supply = {vdd}

* The window ends window_margin before the switch closes again, and the input
* loaded then differs by reload_step from the one decided. The self-test
* sets reload_step to show that the reload stays out of the window.
.param reload_step   = 0
.param window_margin = 1n
.csparam reload_step   = {reload_step}
.csparam window_margin = {window_margin}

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
let opened     = edge - 1n + 50p
let closing    = edge + thigh + tlow/2
let ending     = closing - window_margin
let falling    = edge + thigh
let changed    = falling + 1n
let settled    = closing + 10n
let third      = 0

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
* Kickback at small and large inputs about the trip point
* ----------------------------------------------------------------------------
* Each input is decided after one of the opposite sign, and the window runs
* from the switch opening before the edge to just before it closes again.

if bracketed eq 1
  let trip    = (trips[0] + trips[1])/2
  let trip_mv = 1000*trip
  echo "trip_mv = $&trip_mv"

  foreach input 1m -1m 200m -200m
    let first  = (trip - ($input))/2
    let second = (trip + ($input))/2
    let third  = (trip + ($input) + reload_step)/2
    alter @vdiff[pwl] = [ 0 $&first $&tchange $&first $&tramp $&second $&falling $&second $&changed $&third ]
    destroy all
    tran 10p $&settled 0 $&tmax

    let points = length(time)
    let index  = floor(mean(time le opened)*points + 0.5) - 1
    let inside = (time ge opened) * (time le ending)
    let kick_p = vecmax(abs(v(hp) - v(hp)[index])*inside)
    let kick_n = vecmax(abs(v(hn) - v(hn)[index])*inside)
    let kickback_mv = 1000*kick_p
    if kick_n gt kick_p
      let kickback_mv = 1000*kick_n
    end
    echo "kickback_mv = $&kickback_mv"
  end
else
  * without a bracket this measure finds nothing, and the run is void
  echo "no trip point within +/-150 mV"
  meas tran trip_mv when v(outp) = -1
end

.endc
.end
