Input 1 dB compression at 28 GHz
.include design/bit5p6.spice
.include design/bit11p2.spice
.include design/bit22p5.spice
.include design/bit45.spice
.include design/bit90.spice
.include design/marchand_balun.spice
.include design/rf_core.spice
.include design/phase_shifter.spice

x1 rf_in rf_out state0 state1 state2 state3 state4 state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 phase_shifter
vsup vdd 0 {vdd}

* tone from a 50-ohm source, output into 50 ohms, both capacitor-coupled
vtone tone 0 dc 0 sin(0 0.1 28e9)
rsource tone source 50
cin source rf_in 2p
cout rf_out load 2p
rload load 0 50

* trim at mid code
vstate0 state0 0 dc 0
vstate1 state1 0 dc 0
vstate2 state2 0 dc 0
vstate3 state3 0 dc 0
vstate4 state4 0 dc 0
vstate5 state5 0 dc 0
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc {vdd}
vtrim5 trim5 0 dc 0

.control
set num_threads=1
let period = 1/28e9
let t_stop = 40 * period
let t_from = 30 * period
let t_step = period / 32
set t_stop = "$&t_stop"
set t_from = "$&t_from"
set t_step = "$&t_step"

* Every analysis opens a new plot, so values that outlive one are kept in variables.
op
let supply = v(vdd)
set vsup = "$&supply"
set p1db_worst = 100

* reference state, then the 90-degree bit in its delay state
foreach state_level 0 1
  alter vstate4 dc = $state_level*$vsup
  set p1db = 100
  set gain_small = 0
  set gain_last = 0
  set power_last = -10
  foreach power_dbm -10 4 8 12 16 18 20 22 24 26 28
    let amplitude = sqrt(8 * 50 * 1e-3 * 10^($power_dbm / 10))
    set amplitude = "$&amplitude"
    alter @vtone[sin] = [ 0 $amplitude 28e9 ]
    tran $t_step $t_stop 0 $t_step

*   fundamental at the load over the last ten periods
    let in_phase = v(load) * cos(2 * pi * 28e9 * time)
    let quadrature = v(load) * sin(2 * pi * 28e9 * time)
    meas tran sum_in_phase integ in_phase from=$t_from to=$t_stop
    meas tran sum_quadrature integ quadrature from=$t_from to=$t_stop
    let fundamental = 2 / ($t_stop - $t_from) * sqrt(sum_in_phase^2 + sum_quadrature^2)
    let gain = 10 * log10(fundamental^2 / 100 / 1e-3) - $power_dbm
    if $power_dbm = -10
      set gain_small = "$&gain"
    end
*   The chain expands by about 2 dB before it compresses, so a 1 dB change either way counts.
    let compression = abs($gain_small - gain)
    let previous = abs($gain_small - $gain_last)
    if (compression ge 1) and ($p1db = 100)
      let crossing = $power_dbm - ($power_dbm - $power_last) * (compression - 1) / (compression - previous)
      set p1db = "$&crossing"
    end
    set gain_last = "$&gain"
    set power_last = $power_dbm
  end
  echo "gain_small_state$state_level = $gain_small"
  let lower = ($p1db_worst + $p1db - abs($p1db_worst - $p1db)) / 2
  set p1db_worst = "$&lower"
end

* a sweep that never compresses gives no figure, so the row fails
if $p1db_worst < 100
  echo "input_p1db_dbm = $p1db_worst"
else
  echo "input_p1db_not_reached_dbm = 28"
end
.endc
.end
