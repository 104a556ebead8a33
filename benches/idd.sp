Static supply current over states and trim codes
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

* neighbours coupled through capacitors into 50 ohms
cin rf_in source 10p
rsource source 0 50
cout rf_out load 10p
rload load 0 50

* eight 200 ns windows, (state, code): (0,32) (63,31) (21,53) (42,10) (32,48) (31,15) (0,63) (63,0),
* the range bank in (trim5 high) in every other window
vstate0 state0 0 pwl(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0 1000n 0 1000.1n {vdd} 1200n {vdd} 1200.1n 0 1400n 0 1400.1n {vdd})
vstate1 state1 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0 1000n 0 1000.1n {vdd} 1200n {vdd} 1200.1n 0 1400n 0 1400.1n {vdd})
vstate2 state2 0 pwl(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0 1000n 0 1000.1n {vdd} 1200n {vdd} 1200.1n 0 1400n 0 1400.1n {vdd})
vstate3 state3 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0 1000n 0 1000.1n {vdd} 1200n {vdd} 1200.1n 0 1400n 0 1400.1n {vdd})
vstate4 state4 0 pwl(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0 1000n 0 1000.1n {vdd} 1200n {vdd} 1200.1n 0 1400n 0 1400.1n {vdd})
vstate5 state5 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 1000n {vdd} 1000.1n 0 1400n 0 1400.1n {vdd})
vtrim0 trim0 0 pwl(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0 1000n 0 1000.1n {vdd} 1400n {vdd} 1400.1n 0)
vtrim1 trim1 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0 1000n 0 1000.1n {vdd} 1400n {vdd} 1400.1n 0)
vtrim2 trim2 0 pwl(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0 1000n 0 1000.1n {vdd} 1400n {vdd} 1400.1n 0)
vtrim3 trim3 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0 1000n 0 1000.1n {vdd} 1400n {vdd} 1400.1n 0)
vtrim4 trim4 0 pwl(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0 800n 0 800.1n {vdd} 1000n {vdd} 1000.1n 0 1200n 0 1200.1n {vdd} 1400n {vdd} 1400.1n 0)
vtrim5 trim5 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0 1000n 0 1000.1n {vdd} 1200n {vdd} 1200.1n 0 1400n 0 1400.1n {vdd})

.control
set num_threads=1
tran 0.5n 1600n 0 1n

* worst of the last 20 ns of every window
let idd_worst = 0
let worst_rf_in = 0
let worst_n1 = 0
let worst_n2 = 0
let worst_n3 = 0
let worst_n4 = 0
let worst_n5 = 0
let worst_bal_plus = 0
let worst_bal_minus = 0
let worst_rf_out = 0
let window = 0
while window < 8
  let t_end = (window + 1) * 200n
  let t_start = t_end - 20n
  meas tran idd_window avg i(vsup) from=$&t_start to=$&t_end
  let idd_now = -idd_window
  let idd_worst = (idd_worst gt idd_now) * idd_worst + (idd_worst le idd_now) * idd_now
  meas tran level avg v(rf_in) from=$&t_start to=$&t_end
  let level = abs(level)
  let worst_rf_in = (worst_rf_in gt level) * worst_rf_in + (worst_rf_in le level) * level
  meas tran level avg v(x1.n1) from=$&t_start to=$&t_end
  let level = abs(level)
  let worst_n1 = (worst_n1 gt level) * worst_n1 + (worst_n1 le level) * level
  meas tran level avg v(x1.n2) from=$&t_start to=$&t_end
  let level = abs(level)
  let worst_n2 = (worst_n2 gt level) * worst_n2 + (worst_n2 le level) * level
  meas tran level avg v(x1.n3) from=$&t_start to=$&t_end
  let level = abs(level)
  let worst_n3 = (worst_n3 gt level) * worst_n3 + (worst_n3 le level) * level
  meas tran level avg v(x1.n4) from=$&t_start to=$&t_end
  let level = abs(level)
  let worst_n4 = (worst_n4 gt level) * worst_n4 + (worst_n4 le level) * level
  meas tran level avg v(x1.n5) from=$&t_start to=$&t_end
  let level = abs(level)
  let worst_n5 = (worst_n5 gt level) * worst_n5 + (worst_n5 le level) * level
  meas tran level avg v(x1.bal_plus) from=$&t_start to=$&t_end
  let level = abs(level)
  let worst_bal_plus = (worst_bal_plus gt level) * worst_bal_plus + (worst_bal_plus le level) * level
  meas tran level avg v(x1.bal_minus) from=$&t_start to=$&t_end
  let level = abs(level)
  let worst_bal_minus = (worst_bal_minus gt level) * worst_bal_minus + (worst_bal_minus le level) * level
  meas tran level avg v(rf_out) from=$&t_start to=$&t_end
  let level = abs(level)
  let worst_rf_out = (worst_rf_out gt level) * worst_rf_out + (worst_rf_out le level) * level
  let window = window + 1
end

let idd_ua = idd_worst * 1e6
echo "idd_static_ua = $&idd_ua"
let rf_in_mv = worst_rf_in * 1e3
echo "dc_rf_in_mv = $&rf_in_mv"
let n1_mv = worst_n1 * 1e3
echo "dc_n1_mv = $&n1_mv"
let n2_mv = worst_n2 * 1e3
echo "dc_n2_mv = $&n2_mv"
let n3_mv = worst_n3 * 1e3
echo "dc_n3_mv = $&n3_mv"
let n4_mv = worst_n4 * 1e3
echo "dc_n4_mv = $&n4_mv"
let n5_mv = worst_n5 * 1e3
echo "dc_n5_mv = $&n5_mv"
let bal_plus_mv = worst_bal_plus * 1e3
echo "dc_bal_plus_mv = $&bal_plus_mv"
let bal_minus_mv = worst_bal_minus * 1e3
echo "dc_bal_minus_mv = $&bal_minus_mv"
let rf_out_mv = worst_rf_out * 1e3
echo "dc_rf_out_mv = $&rf_out_mv"
.endc
.end
