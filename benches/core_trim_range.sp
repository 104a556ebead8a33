Trim range of the 180-degree stage alone, balun and common-node coil around the core
.include design/coil.spice
.include design/strap.spice
.include design/marchand_balun.spice
.include design/rf_core.spice

* stage as in the chain (design/phase_shifter.spice, tests/core_bench.test holds them equal)
xrin n5 0 0 rhigh w=1u l=2u
xbal n5 bal_plus bal_minus 0 marchand_balun
xcore core_in_plus core_in_minus rf_out state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 core_gnd_plus core_gnd_minus core_gnd_bank rf_core
xlcom rf_out 0 coil ind=48p
xp_rf_core_in_plus bal_plus core_in_plus strap ind=11.02p res=0.0292   $ TopMetal2, 10 um wide, 26.59 um long (make straps)
xp_rf_core_in_minus bal_minus core_in_minus strap ind=11.02p res=0.0292   $ TopMetal2, 10 um wide, 26.59 um long (make straps)
xp_rf_core_gnd_plus core_gnd_plus 0 strap ind=7.825p res=0.425   $ Metal3, 3 um wide, 14.5 um long (make straps)
xp_rf_core_gnd_minus core_gnd_minus 0 strap ind=7.825p res=0.425   $ Metal3, 3 um wide, 14.5 um long (make straps)
xp_rf_core_gnd_bank core_gnd_bank 0 strap ind=4.163p res=0.487   $ Metal2, 1.4 um wide, 7.75 um long (make straps)
vsupply vdd 0 {vdd}

* ports
vp1 n5 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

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

* each window of the range bank on its own, bank in (trim5 high) and bank out
foreach state 0 1
  alter vstate5 dc = $state*$vsup
  set state_sfx = "_state$state"
  set state_lesser = 1000
  foreach bank 1 0
    alter vtrim5 dc = $bank*$vsup
    set bank_sfx = "_bank$bank"
    foreach code 0 31
      let b = $code/31
      alter vtrim0 dc = b*$vsup
      alter vtrim1 dc = b*$vsup
      alter vtrim2 dc = b*$vsup
      alter vtrim3 dc = b*$vsup
      alter vtrim4 dc = b*$vsup
      sp lin 1 28e9 28e9
      let phase = 57.2957795*ph(s_2_1)
      let loss = -db(s_2_1)
      set code_sfx = "_code$code"
      echo "loss_db$bank_sfx$code_sfx$state_sfx = $&loss"
      if $code eq 0
        set first = "$&phase"
      end
    end
    let range = phase - ($first)
    let range = mag(range - 360*floor((range + 180)/360))
    echo "trim_range$bank_sfx$state_sfx = $&range"
*   the lesser of a and b is (a + b - |a - b|)/2, as the control language has no min
    let least = ($state_lesser + range - mag(($state_lesser) - range))/2
    set state_lesser = "$&least"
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
.endc
.end
