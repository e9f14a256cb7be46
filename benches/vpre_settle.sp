vpre settling after supply ramps of 10 ns and 100 us, and vpre's level with its filters shorted

.param tramp=10n
* The filter shorts below are open (1e18 Ohm) except in the last op point.
.param rshort=1e18

* SUPPLY
* The op point takes the dc value, so the settled level is solved with vdd present from the start.
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* TRIM CODE 8, BIAS_EN LOW
* column_bias has no reset port. The sequencer's reset is released at 20 ns and leaves
* bias_en low, so bias_en stays low here and nothing in the block is held by the reset.
Rtrim_low trim_low 0 1k
Rtrim3 vdd trim3 1k
Renable enable 0 1k

* COLUMN HELD AT 1.2 V
Vcol col_in 0 1.2
Rcol col_in col 1k

* LOADS
* as benches/startup.sp: a write sink unit on vbn, a degenerated follower sink unit on vbs,
* and the CDS clamp closed onto its coupling capacitor on vpre
XM_sink sink vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsink sink 0 0.5
XM_unit unit vbs degenerated 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_degeneration degenerated vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vunit unit 0 0.8
XM_clamp x 0 vpre vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC_couple x follower sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Vfollower follower_in 0 1.0
Rfollower follower_in follower 5k

Xbias vdd 0 trim_low trim_low trim_low trim3 enable vbn vbs vpre col column_bias

* FILTER SHORTS (bench only)
* 1 Ohm across each pseudo-resistor in the last op point: the replica's (g to gf) and the one
* on the gate of the buffer's current source (pb to pbo).
Rshort_g xbias.g xbias.gf {rshort}
Rshort_o xbias.pb xbias.pbo {rshort}

.control
* SETTLED LEVEL
* The op point includes every leakage onto the filter nodes, which the records cannot reach
* in their length (the filters' time constants are milliseconds).
op
let settled = v(vpre)
set settled = "$&settled"

* 10 NS RAMP
* A record that never enters the 1 mV band, or in which the shorts are not released, gets
* 1000 us, which fails the row. A 50 ns step limit moved the settling time by 0.04 us
* against 10 ns (tt), in a quarter of the time.
tran 50n 300u 0 50n
let error = abs(v(vpre) - $settled)
meas tran fast_end find error at=300u
meas tran fast_hold_end find v(xbias.hold) at=300u
meas tran fast_release when v(xbias.hold)=0.5 fall=last
meas tran fast_sense when v(xbias.st)=0.3 fall=last
if (fast_end lt 1m) & (fast_hold_end lt 0.1)
  meas tran fast_settled when error=1m cross=last
  let fast_us = (fast_settled - 10n) * 1e6
else
  let fast_us = 1000
end
let fast_release_us = fast_release * 1e6
let fast_delay_us = (fast_release - fast_sense) * 1e6
set fast_us = "$&fast_us"
set fast_release_us = "$&fast_release_us"
set fast_delay_us = "$&fast_delay_us"
let fast_end_mv = fast_end * 1e3
set fast_end_mv = "$&fast_end_mv"

* 100 US RAMP
alterparam tramp=100u
reset
tran 50n 400u 0 50n
let error = abs(v(vpre) - $settled)
meas tran slow_end find error at=400u
meas tran slow_hold_end find v(xbias.hold) at=400u
meas tran slow_release when v(xbias.hold)=0.5 fall=last
meas tran slow_sense when v(xbias.st)=0.3 fall=last
if (slow_end lt 1m) & (slow_hold_end lt 0.1)
  meas tran slow_settled when error=1m cross=last
  let slow_us = (slow_settled - 100u) * 1e6
else
  let slow_us = 1000
end
let slow_release_us = slow_release * 1e6
let slow_delay_us = (slow_release - slow_sense) * 1e6
set slow_us = "$&slow_us"
set slow_release_us = "$&slow_release_us"
set slow_delay_us = "$&slow_delay_us"
let slow_end_mv = slow_end * 1e3
set slow_end_mv = "$&slow_end_mv"

* FILTERS SHORTED
alterparam tramp=10n
alterparam rshort=1
reset
op
let shorted = v(vpre)

* FIGURES
let settle_fast_us = $fast_us
let settle_slow_us = $slow_us
if settle_fast_us lt 0
  let settle_fast_us = 0
end
if settle_slow_us lt 0
  let settle_slow_us = 0
end
let vpre_settle_us = settle_fast_us
if settle_slow_us gt vpre_settle_us
  let vpre_settle_us = settle_slow_us
end
let vpre_leak_mv = abs($settled - shorted) * 1e3
let vpre_settled_v = $settled
let release_fast_us = $fast_release_us
let release_slow_us = $slow_release_us
let hold_delay_fast_us = $fast_delay_us
let hold_delay_slow_us = $slow_delay_us
let end_error_fast_mv = $fast_end_mv
let end_error_slow_mv = $slow_end_mv
print vpre_settle_us settle_fast_us settle_slow_us vpre_leak_mv vpre_settled_v
print release_fast_us release_slow_us hold_delay_fast_us hold_delay_slow_us end_error_fast_mv end_error_slow_mv
.endc
.end
