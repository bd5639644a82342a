* offset bench of the quantizer comparator
* ----------------------------------------------------------------------------
* offset.sp    Offset and hysteresis by two bisections
* ----------------------------------------------------------------------------

.include "accelerometer_quantizer.spice"

* ----------------------------------------------------------------------------
* Timing and accuracy
* ----------------------------------------------------------------------------
* The reset phase is as long as the application's. The preamp tail floats
* while clk is low and settles over about a microsecond at ff 85 C, and a
* 10 ns reset moves the trip point by 0.25 mV there. A decision needs only
* the short high phase.

.param thigh = 10n
.param tlow  = {0.5/fclk}
.param tmax  = 1u
.csparam thigh  = {thigh}
.csparam tlow   = {tlow}
.csparam tmax   = {tmax}

* Steps follow the truncation error, and tmax only bounds the idle phases.
* The default tolerances move the trip point by several millivolts, because
* the preamp output difference is a small part of its swing. Tightening
* these tenfold moves it by at most one bisection step.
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

let bound      = 0.15
let resolution = 50u
let trips      = vector(2)
let bracketed  = 1
let side       = 0
let x          = 0
let lo         = 0
let hi         = 0
let trial      = 0

* ----------------------------------------------------------------------------
* Bisections after a low and after a high decision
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
* Figures
* ----------------------------------------------------------------------------
* Without a bracket there is no figure to print. The measure below then
* finds nothing and the run is void.

if bracketed eq 1
  let offset_mv     = 500*(trips[0] + trips[1])
  let hysteresis_mv = 1000*(trips[1] - trips[0])
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "no trip point within +/-150 mV"
  meas tran offset_mv when v(outp) = -1
end

.endc
.end
