* delay bench of the quantizer comparator
* ----------------------------------------------------------------------------
* delay.sp    Clock to output delay at 1 mV overdrive
* ----------------------------------------------------------------------------
* Rendered by kowla benches from templates/benches/delay.sp.j2 and
* templates/benches/decision.sp.j2; edit those and render again.

.include "accelerometer_quantizer.spice"

* ----------------------------------------------------------------------------
* Timing and accuracy
* ----------------------------------------------------------------------------
* The reset phase is as long as the application's, because the preamp tail
* floats while clk is low and its state at the edge moves the trip point.
* A decision needs only the short high phase.

.param thigh = 10n
.param tlow  = {0.5/fclk}
.param tmax  = 1u
.csparam thigh  = {thigh}
.csparam tlow   = {tlow}
.csparam tmax   = {tmax}
.csparam supply = {vdd}

* Steps follow the truncation error, and tmax only bounds the idle phases.
* The default tolerances move the trip point by several millivolts, because
* the preamp output difference is a small part of its swing.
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
* trial input, read 1 ns before the clock falls. vdiff holds half the
* differential input. A read takes outp and outn only when they are
* complementary and each lies within a tenth of the supply of its rail.
* Any other read makes the run void. ngspice drops a vector made after a
* tran at the next destroy, so every vector is made here first.

let bound      = 0.15
let resolution = 50u
let rail       = 0.1*supply
let half       = supply/2
let opening    = tlow - 1n
let phase      = thigh
let trips      = vector(2)
let bracketed  = 1
let valid      = 1
let stopped    = 0
let late       = 0
let wrong      = 0
let side       = 0
let held       = 0
let trip       = 0
let x          = 0
let lo         = 0
let hi         = 0
let trial      = 0
let trip_mv    = 0
let printing   = 1
let period     = 0
let width      = 0
let shut       = 0
let tchange    = 0
let tramp      = 0
let edge       = 0
let tread      = 0
let first      = 0
let second     = 0
let third      = 0
let falling    = 0
let changed    = 0
let index      = 0
let p          = 0
let n          = 0
let high       = 0
let low        = 0
let start      = 0
let delays     = vector(4)

* ----------------------------------------------------------------------------
* Trip point, from bisections after a low and after a high decision
* ----------------------------------------------------------------------------
* Close to the trip point the latch can still be deciding at the read. A
* trial whose outputs are off their rails is therefore decided again with
* the application's high phase, and only an output off its rail there makes
* the run void.
*
* A decision that comes only after the short high phase is read as the held
* conditioning decision, which pulls each bisection away from the trip point
* by the same amount in opposite directions. One resolution step past the
* end of each bracket that reads like the conditioning decision, the input
* is therefore decided once more with the application's high phase, as long
* as its reset. A different decision there means that late decisions moved
* the bracket by more than the resolution, and the run is void. Within the
* last microvolts every latch is slow, and that stays inside the step.

foreach before -0.1 0.1
  let lo = -bound
  let hi = bound
  let trial = 0
  while (bracketed eq 1) and (valid eq 1) and (stopped eq 0) and (late eq 0) and ((trial lt 2) or (hi - lo gt resolution))
    if trial eq 0
      let x = lo
    else
      if trial eq 1
        let x = hi
      else
        let x = (lo + hi)/2
      end
    end
    let period  = tlow + phase
    let width   = phase - 50p
    let shut    = phase + tlow/2 + 1n - 50p
    let tchange = tlow + phase
    let tramp   = tchange + 1n
    let edge    = tchange + tlow
    let tread   = edge + phase - 1n
    alter @vclk[pulse] = [ 0 $&supply $&tlow 50p 50p $&width $&period ]
    alter @vhold[pulse] = [ 1 0 $&opening 50p 50p $&shut $&period ]
    let first  = $before/2
    let second = x/2
    alter @vdiff[pwl] = [ 0 $&first $&tchange $&first $&tramp $&second ]
    destroy all
    tran 10p $&tread 0 $&tmax
    let index = floor(mean(time le tread)*length(time) + 0.5) - 1
    let p     = v(outp)[index]
    let n     = v(outn)[index]
    let high  = (p ge supply - rail)*(n le rail)
    let low   = (p le rail)*(n ge supply - rail)
    if time[length(time) - 1] lt tread - 1p
      let stopped = 1
      let high    = 0
      let low     = 0
      echo "the transient stopped before the read at $&tread s"
    end
    if (stopped eq 0) and ((high + low) eq 0)
      let valid = 0
      echo "outputs off their rails at $&tread s, outp $&p V and outn $&n V"
    end
    if (valid eq 0) and (stopped eq 0)
      echo "decided again with a high phase of $&tlow s"
      let valid = 1
      let phase = tlow
      let period  = tlow + phase
      let width   = phase - 50p
      let shut    = phase + tlow/2 + 1n - 50p
      let tchange = tlow + phase
      let tramp   = tchange + 1n
      let edge    = tchange + tlow
      let tread   = edge + phase - 1n
      alter @vclk[pulse] = [ 0 $&supply $&tlow 50p 50p $&width $&period ]
      alter @vhold[pulse] = [ 1 0 $&opening 50p 50p $&shut $&period ]
      let first  = $before/2
      let second = x/2
      alter @vdiff[pwl] = [ 0 $&first $&tchange $&first $&tramp $&second ]
      destroy all
      tran 10p $&tread 0 $&tmax
      let index = floor(mean(time le tread)*length(time) + 0.5) - 1
      let p     = v(outp)[index]
      let n     = v(outn)[index]
      let high  = (p ge supply - rail)*(n le rail)
      let low   = (p le rail)*(n ge supply - rail)
      if time[length(time) - 1] lt tread - 1p
        let stopped = 1
        let high    = 0
        let low     = 0
        echo "the transient stopped before the read at $&tread s"
      end
      if (stopped eq 0) and ((high + low) eq 0)
        let valid = 0
        echo "outputs off their rails at $&tread s, outp $&p V and outn $&n V"
      end
      let phase = thigh
    end
    if trial eq 0
      if high eq 1
        let bracketed = 0
      end
    else
      if trial eq 1
        if low eq 1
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

  if (bracketed eq 1) and (valid eq 1) and (stopped eq 0) and (late eq 0)
    let x = lo - resolution
    let held = 0
    if $before gt 0
      let x = hi + resolution
      let held = 1
    end
    let phase = tlow
    let period  = tlow + phase
    let width   = phase - 50p
    let shut    = phase + tlow/2 + 1n - 50p
    let tchange = tlow + phase
    let tramp   = tchange + 1n
    let edge    = tchange + tlow
    let tread   = edge + phase - 1n
    alter @vclk[pulse] = [ 0 $&supply $&tlow 50p 50p $&width $&period ]
    alter @vhold[pulse] = [ 1 0 $&opening 50p 50p $&shut $&period ]
    let first  = $before/2
    let second = x/2
    alter @vdiff[pwl] = [ 0 $&first $&tchange $&first $&tramp $&second ]
    destroy all
    tran 10p $&tread 0 $&tmax
    let index = floor(mean(time le tread)*length(time) + 0.5) - 1
    let p     = v(outp)[index]
    let n     = v(outn)[index]
    let high  = (p ge supply - rail)*(n le rail)
    let low   = (p le rail)*(n ge supply - rail)
    if time[length(time) - 1] lt tread - 1p
      let stopped = 1
      let high    = 0
      let low     = 0
      echo "the transient stopped before the read at $&tread s"
    end
    if (stopped eq 0) and ((high + low) eq 0)
      let valid = 0
      echo "outputs off their rails at $&tread s, outp $&p V and outn $&n V"
    end
    if (valid eq 1) and (stopped eq 0) and (high ne held)
      let late = 1
      echo "at $&x V the decision changes with a high phase of $&tlow s"
    end
    let phase = thigh
  end
  let side = side + 1
end
let trip    = (trips[0] + trips[1])/2
let trip_mv = 1000*trip

if (bracketed eq 1) and (valid eq 1) and (stopped eq 0) and (late eq 0)

  * --------------------------------------------------------------------------
  * Delay of both outputs either side of the trip point
  * --------------------------------------------------------------------------
  * Each output is timed to its last crossing of half the supply before the
  * read, so the settled edge counts and not a glitch before it.

  let start = 2*tlow + thigh - 1n
  foreach sign 1 -1
    if (valid eq 1) and (stopped eq 0) and (wrong eq 0)
      let period  = tlow + phase
      let width   = phase - 50p
      let shut    = phase + tlow/2 + 1n - 50p
      let tchange = tlow + phase
      let tramp   = tchange + 1n
      let edge    = tchange + tlow
      let tread   = edge + phase - 1n
      alter @vclk[pulse] = [ 0 $&supply $&tlow 50p 50p $&width $&period ]
      alter @vhold[pulse] = [ 1 0 $&opening 50p 50p $&shut $&period ]
      let first  = (trip - ($sign)*0.1)/2
      let second = (trip + ($sign)*1m)/2
      alter @vdiff[pwl] = [ 0 $&first $&tchange $&first $&tramp $&second ]
      destroy all
      tran 10p $&tread 0 $&tmax
      let index = floor(mean(time le tread)*length(time) + 0.5) - 1
      let p     = v(outp)[index]
      let n     = v(outn)[index]
      let high  = (p ge supply - rail)*(n le rail)
      let low   = (p le rail)*(n ge supply - rail)
      if time[length(time) - 1] lt tread - 1p
        let stopped = 1
        let high    = 0
        let low     = 0
        echo "the transient stopped before the read at $&tread s"
      end
      if (stopped eq 0) and ((high + low) eq 0)
        let valid = 0
        echo "outputs off their rails at $&tread s, outp $&p V and outn $&n V"
      end
      if (valid eq 1) and (stopped eq 0) and (high ne ($sign gt 0))
        let wrong = 1
        echo "the decision at $&tread s is not the one that the input asks for"
      end
      if (valid eq 1) and (stopped eq 0) and (wrong eq 0)
        if $sign gt 0
          meas tran outp_rise trig v(clk) val=$&half td=$&start rise=1 targ v(outp) val=$&half td=$&start rise=last > /dev/null
          let delays[0] = outp_rise
          meas tran outn_fall trig v(clk) val=$&half td=$&start rise=1 targ v(outn) val=$&half td=$&start fall=last > /dev/null
          let delays[1] = outn_fall
        else
          meas tran outp_fall trig v(clk) val=$&half td=$&start rise=1 targ v(outp) val=$&half td=$&start fall=last > /dev/null
          let delays[2] = outp_fall
          meas tran outn_rise trig v(clk) val=$&half td=$&start rise=1 targ v(outn) val=$&half td=$&start rise=last > /dev/null
          let delays[3] = outn_rise
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A void run prints no figure. Its failed measure names the reason.

let printing = 1
if stopped eq 1
  echo "a transient stopped before its read"
  meas tran stopped_transient find v(outp) at=-1
  let printing = 0
end
if (printing eq 1) and (bracketed eq 0)
  echo "no trip point within +/-150 mV"
  meas tran no_trip_point find v(outp) at=-1
  let printing = 0
end
if (printing eq 1) and (valid eq 0)
  echo "an output was read off its rail"
  meas tran outputs_off_rails find v(outp) at=-1
  let printing = 0
end
if (printing eq 1) and (late eq 1)
  echo "a decision came after the high phase"
  meas tran late_decision find v(outp) at=-1
  let printing = 0
end
if (printing eq 1) and (wrong eq 1)
  echo "a decision differs from the sign of its input"
  meas tran wrong_decision find v(outp) at=-1
  let printing = 0
end
if printing eq 1
  echo "trip_mv = $&trip_mv"
  let delay_ns = 1e9*delays[0]
  echo "delay_ns = $&delay_ns"
  let delay_ns = 1e9*delays[1]
  echo "delay_ns = $&delay_ns"
  let delay_ns = 1e9*delays[2]
  echo "delay_ns = $&delay_ns"
  let delay_ns = 1e9*delays[3]
  echo "delay_ns = $&delay_ns"
end

.endc
.end
