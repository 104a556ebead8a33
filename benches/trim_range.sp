Trim range of the 180-degree bit in the whole chain
.include design/bit5p6.spice
.include design/bit11p2.spice
.include design/bit22p5.spice
.include design/bit45.spice
.include design/bit90.spice
.include design/marchand_balun.spice
.include design/rf_core.spice
.include design/phase_shifter.spice

x1 rf_in rf_out state0 state1 state2 state3 state4 state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 phase_shifter
vsupply vdd 0 {vdd}

* ports
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* reference state on the first five bits
vstate0 state0 0 0
vstate1 state1 0 0
vstate2 state2 0 0
vstate3 state3 0 0
vstate4 state4 0 0

* changed with alter
vstate5 state5 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

.control
set num_threads=1
op
let supply = v(vdd)
set vsup = "$&supply"

* Results are carried in variables because every sp opens a new plot. The larger of a and b
* is written (a + b + |a - b|)/2 and the lesser (a + b - |a - b|)/2, as the control language
* has neither. Each window of the range bank (trim5 high, bank in; trim5 low, bank out) is
* judged on its own, and the step between the windows is not a trim step.
set largest = 0
set vterm_error = 0
set overlap = 1000

foreach state 0 1
  alter vstate5 dc = $state*$vsup
  set sfx = "_state$state"
  set state_lesser = 1000

* the off arm is minus in state 0 and plus in state 1
  if $state eq 0
    set node_a = "xspdt.isl_minus_a"
    set node_b = "xspdt.isl_minus_b"
    set name_a = "vterm_minus_a"
    set name_b = "vterm_minus_b"
  else
    set node_a = "xspdt.isl_plus_a"
    set node_b = "xspdt.isl_plus_b"
    set name_a = "vterm_plus_a"
    set name_b = "vterm_plus_b"
  end

  foreach bank 1 0
    alter vtrim5 dc = $bank*$vsup
    set bank_sfx = "_bank$bank"

    foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let b0 = floor($code/1) - 2*floor($code/2)
      let b1 = floor($code/2) - 2*floor($code/4)
      let b2 = floor($code/4) - 2*floor($code/8)
      let b3 = floor($code/8) - 2*floor($code/16)
      let b4 = floor($code/16)
      alter vtrim0 dc = b0*$vsup
      alter vtrim1 dc = b1*$vsup
      alter vtrim2 dc = b2*$vsup
      alter vtrim3 dc = b3*$vsup
      alter vtrim4 dc = b4*$vsup

*     terminals of the off series switch against the tap, bank out
      if ($bank eq 0) and (($code eq 0) or ($code eq 16) or ($code eq 31))
        op
        let tap = v(x1.xcore.xbias.tap)
        let term_a = v(x1.xcore.$node_a)
        let term_b = v(x1.xcore.$node_b)
        set code_sfx = "_code$code"
        echo "tap$code_sfx$sfx = $&tap"
        echo "$name_a$code_sfx$sfx = $&term_a"
        echo "$name_b$code_sfx$sfx = $&term_b"
        let error = 1e3*(mag(term_a - tap) + mag(term_b - tap) + mag(mag(term_a - tap) - mag(term_b - tap)))/2
        let worst = ($vterm_error + error + mag(($vterm_error) - error))/2
        set vterm_error = "$&worst"
      end

      sp lin 1 28e9 28e9
      let phase = 57.2957795*ph(s_2_1)
      if $code eq 0
        set first = "$&phase"
      else
        let step = phase - ($previous)
        let step = mag(step - 360*floor((step + 180)/360))
        let worst = ($largest + step + mag(($largest) - step))/2
        set largest = "$&worst"
      end
      set previous = "$&phase"
    end

    let range = phase - ($first)
    let range = mag(range - 360*floor((range + 180)/360))
    echo "trim_range$bank_sfx$sfx = $&range"
    let least = ($state_lesser + range - mag(($state_lesser) - range))/2
    set state_lesser = "$&least"

*   overlap of the windows: the bank-in window's top against the bank-out window's bottom
    if $bank eq 1
      set top_in = "$&phase"
    else
      let shared = ($top_in) - ($first)
      let shared = shared - 360*floor((shared + 180)/360)
      echo "window_overlap$sfx = $&shared"
      let least = ($overlap + shared - mag(($overlap) - shared))/2
      set overlap = "$&least"
    end
  end

  if $state eq 0
    set range_plus = "$state_lesser"
  else
    set range_minus = "$state_lesser"
  end
end

let lesser = (($range_plus) + ($range_minus) - mag(($range_plus) - ($range_minus)))/2
echo "trim_range_plus_deg = $range_plus"
echo "trim_range_minus_deg = $range_minus"
echo "trim_range_deg = $&lesser"
echo "window_overlap_deg = $overlap"
echo "largest_step_deg = $largest"
echo "vterm_tap_error_max_mv = $vterm_error"
.endc
.end
