anntrim trim segments through supply ramps, gate-level sequencer as transistors
.include $ROOT/cells/anntrim.spice
.include $ROOT/build/sequencer.spice

* SUPPLY SEQUENCE
* One transient walks through every ramp case; each counted window below is one ramp.
* Fast ramps take 5 us, slow ones 15 and 30 us. A ramp with en high that outlasts the
* enable-age count (b, d) must end before the trims are released, which then waits 2048
* cycles.
*        0-5 us    dvdd up, avdd absent, en tied to dvdd: the flops and level_down start
*                  with no avdd (nothing can switch; counting starts with b)
*   b    6-36 us   avdd up in 30 us, dvdd up, en high
*   c   45-50 us   avdd down in 5 us, dvdd up, en high, trims driven
*   d   51-56 us   avdd up in 5 us, dvdd up, en high
*   e   65-70 us   dvdd down in 5 us, avdd up, en tied to dvdd, trims driven
*   f   71-76 us   avdd down in 5 us, dvdd absent
*   g   77-82 us   avdd up in 5 us, dvdd absent
*   h   83-98 us   dvdd up in 15 us, avdd up, en tied to dvdd
*   i  100-105 us  dvdd down in 5 us, avdd up, en low
*   k  106-111 us  dvdd up in 5 us, avdd up, en low
*   l  121-126 us  avdd down in 5 us, dvdd up, en low, trims latched
*   m  127-132 us  avdd up in 5 us, dvdd up, en low
* en low then high at 37/38 and 57/58 us gives a normal start with the trims driven; en
* falls at 99 us, is high from 112 to 120 us, and then leaves the trims latched.
vavdd avdd 0 pwl(0 0 6u 0 36u {vdd} 45u {vdd} 50u 0 51u 0 56u {vdd} 71u {vdd} 76u 0
+ 77u 0 82u {vdd} 121u {vdd} 126u 0 127u 0 132u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd} 65u {dvdd} 70u 0 83u 0 98u {dvdd} 100u {dvdd} 105u 0
+ 106u 0 111u {dvdd})

* CLOCK AND PINS
* The clock and en drivers run on dvdd, so their levels follow it. They have the 50 ohm
* of a bench generator; behind 1 kohm the solver stalled on the clock node.
vck ck 0 pulse(0 1 0.3u 5n 5n 495n 1u)
bclk clk_src 0 v = v(dvdd)*v(ck)
rclk clk_src clk 50
cclk clk 0 1p
ven en_sched 0 pwl(0 1 37u 1 37.01u 0 38u 0 38.01u 1 57u 1 57.01u 0 58u 0 58.01u 1
+ 99u 1 99.01u 0 112u 0 112.01u 1 120u 1 120.01u 0)
ben en_src 0 v = v(dvdd)*v(en_sched)
ren en_src en 50
cen en 0 1p
* Code +21: left ladder 10 units, right 52, so the switches differ from their power-up state.
rsgn trim_sign 0 1k
rt4 trim4 dvdd 1k
rt3 trim3 0 1k
rt2 trim2 dvdd 1k
rt1 trim1 0 1k
rt0 trim0 dvdd 1k

* FOLLOWER WITH LOAD
* The input sits at 1.5 V of 3.3 V and follows avdd, as a sensor bridge on avdd would.
bsrc src 0 v = v(avdd)*1.5/3.3
rsrc src inp 1k
xchip avdd dvdd 0 inp out out en clk trim_sign trim4 trim3 trim2 trim1 trim0 anntrim
cload out 0 10p
rload out mid 20k
bmid mid 0 v = v(avdd)/2

* The level_down node starts charged, as leakage could leave it while avdd is absent (a);
* the weak pull-down must clear it before avdd ramps with en high (b).
.ic v(xchip.xana.xld.sense)={dvdd}

.control
set num_threads=1
save avdd v(xchip.xana.sl5) v(xchip.xana.sl4) v(xchip.xana.sl3) v(xchip.xana.sl2)
+ v(xchip.xana.sl1) v(xchip.xana.sl0) v(xchip.xana.sr5) v(xchip.xana.sr4) v(xchip.xana.sr3)
+ v(xchip.xana.sr2) v(xchip.xana.sr1) v(xchip.xana.sr0)
tran 10n 133u 0 500n uic
let tend = time[length(time)-1]
if tend < 132.9u
  echo "ramp: transient stopped at $&tend s"
  quit
end

* A switch reads on when its gate is above half of avdd and avdd is at least 1.0 V; below
* that it cannot conduct. A flip counts where the later reading has avdd at 1.0 V or more, so
* a latch that powers up in the wrong state counts, and a down ramp counts until 1.0 V.
let npts = length(time)
let alive = avdd ge 1.0
compose wstart values 6u 45u 51u 65u 71u 77u 83u 100u 106u 121u 127u
compose wstop values 36u 50u 56u 70u 76u 82u 98u 105u 111u 126u 132u
let total = 0
let k = 0
foreach win b c d e f g h i k l m
  let inwin = (time ge wstart[k]) * (time le wstop[k])
  let wgt = inwin[1,npts-1] * alive[1,npts-1]
  let switched = 0
  foreach gate sl5 sl4 sl3 sl2 sl1 sl0 sr5 sr4 sr3 sr2 sr1 sr0
    let state = (v(xchip.xana.$gate) gt 0.5*avdd) * alive
    let flips = abs(state[1,npts-1] - state[0,npts-2]) * wgt
    let switched = switched + mean(flips)*length(flips)
  end
  echo "ramp window $win"
  echo "changes = $&switched"
  let total = total + switched
  let k = k + 1
end
echo "total_changes = $&total"
.endc
.end
