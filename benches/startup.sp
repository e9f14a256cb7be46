column_bias start-up after supply ramps of 10 ns and 100 us

.param tramp=10n

* SUPPLY
* The op point takes the dc value, so the normal current is solved with vdd present from the start.
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* TRIM CODE 8, READOUT
* bias_en is low, so the column source's diode branch runs.
Rtrim_low trim_low 0 1k
Rtrim3 vdd trim3 1k
Rbias_en bias_en 0 1k

* COLUMN HELD AT 1.2 V
Vcol col_in 0 1.2
Rcol col_in col 1k

* LOADS
* a write sink unit on vbn, a degenerated follower sink unit on vbs, and the CDS clamp closed
* onto its coupling capacitor on vpre
XM_sink sink vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsink sink 0 0.5
XM_unit unit vbs degenerated 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_degeneration degenerated vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vunit unit 0 0.8
XM_clamp x 0 vpre vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC_couple x follower sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Vfollower follower_in 0 1.0
Rfollower follower_in follower 5k

Xbias vdd 0 trim_low trim_low trim_low trim3 bias_en vbn vbs vpre col column_bias

.control
* NORMAL CURRENT
* A reference stuck at zero current gives a column current that never moves, so the 5 %
* band is taken around this op point and the final current of each ramp is checked against it.
op
let normal = i(vcol)
set normal = "$&normal"

* 10 NS RAMP
* Step limits of 5 ns here and 50 ns below gave the start-up time of 2 ns and 20 ns within
* 0.01 us (tt), in half the time.
tran 5n 20u
let column = i(vcol)
let error = abs(column / $normal - 1)
meas tran fast_final find column at=20u
if abs(fast_final / $normal - 1) lt 0.05
  meas tran fast_settled when error=0.05 cross=last
else
  let fast_settled = 20u
end
set fast_final = "$&fast_final"
set fast_settled = "$&fast_settled"

* 100 US RAMP
alterparam tramp=100u
reset
tran 50n 130u
let column = i(vcol)
let error = abs(column / $normal - 1)
meas tran slow_final find column at=130u
if abs(slow_final / $normal - 1) lt 0.05
  meas tran slow_settled when error=0.05 cross=last
else
  let slow_settled = 130u
end
set slow_final = "$&slow_final"
set slow_settled = "$&slow_settled"

* FIGURES
let start_fast_us = ($fast_settled - 10n) * 1e6
let start_slow_us = ($slow_settled - 100u) * 1e6
if start_fast_us lt 0
  let start_fast_us = 0
end
if start_slow_us lt 0
  let start_slow_us = 0
end
let start_us = start_fast_us
if start_slow_us gt start_us
  let start_us = start_slow_us
end

let fast_off = abs($fast_final / $normal - 1)
let slow_off = abs($slow_final / $normal - 1)
* code 8 gives 18 to 24 uA over the corners, so this window only rejects a stuck op point
let running = ($normal gt 10u) * ($normal lt 40u)
let valid = running * (fast_off lt 0.05) * (slow_off lt 0.05)
let normal_ua = $normal * 1e6

* A reference that has not started by the end of a record gets the longest record after its
* ramp, 30 us, as start_us. It is a lower bound on the real start-up time and fails the row.
if valid = 0
  echo "start-up check failed: normal $normal A, final current off by $&fast_off (10 ns) and $&slow_off (100 us)"
  let start_us = (130u - 100u) * 1e6
end
print start_us start_fast_us start_slow_us normal_ua
.endc
.end
