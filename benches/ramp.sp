anntrim trim segments through supply ramps, gate-level sequencer as transistors
.include $ROOT/cells/anntrim.spice
.include $ROOT/build/sequencer.spice

* SUPPLY SEQUENCE
* One transient walks through every ramp case; each counted window below is one ramp.
* Fast ramps take 3 us, slow ones 15 us. A ramp with en high that outlasts the enable-age
* count (b, d) must end before the trims are released, which then waits 2048 cycles.
*        0-3 us    dvdd up, avdd absent, en tied to dvdd: the flops and level_down start
*                  with no avdd (nothing can switch; counting starts with b)
*   b    4-19 us   avdd up in 15 us, dvdd up, en high
*   c   27-30 us   avdd down in 3 us, dvdd up, en high, trims driven
*   d   31-34 us   avdd up in 3 us, dvdd up, en high
*   e   41-44 us   dvdd down in 3 us, avdd up, en tied to dvdd, trims driven
*   f   45-48 us   avdd down in 3 us, dvdd absent
*   g   49-52 us   avdd up in 3 us, dvdd absent
*   h   53-68 us   dvdd up in 15 us, avdd up, en tied to dvdd
*   i   70-73 us   dvdd down in 3 us, avdd up, en low
*   k   74-77 us   dvdd up in 3 us, avdd up, en low
*   l   86-89 us   avdd down in 3 us, dvdd up, en low, trims latched
*   m   90-93 us   avdd up in 3 us, dvdd up, en low
* en low then high at 20/21 and 35/36 us gives a normal start with the trims driven; en
* falls at 69 us, is high from 78 to 85 us, and then leaves the trims latched.
vavdd avdd 0 pwl(0 0 4u 0 19u {vdd} 27u {vdd} 30u 0 31u 0 34u {vdd} 45u {vdd} 48u 0
+ 49u 0 52u {vdd} 86u {vdd} 89u 0 90u 0 93u {vdd})
vdvdd dvdd 0 pwl(0 0 3u {dvdd} 41u {dvdd} 44u 0 53u 0 68u {dvdd} 70u {dvdd} 73u 0
+ 74u 0 77u {dvdd})

* CLOCK AND PINS
* The clock and en drivers run on dvdd, so their levels follow it. They have the 50 ohm
* of a bench generator; behind 1 kohm the solver stalled on the clock node.
vck ck 0 pulse(0 1 0.3u 5n 5n 495n 1u)
bclk clk_src 0 v = v(dvdd)*v(ck)
rclk clk_src clk 50
cclk clk 0 1p
ven en_sched 0 pwl(0 1 20u 1 20.01u 0 21u 0 21.01u 1 35u 1 35.01u 0 36u 0 36.01u 1
+ 69u 1 69.01u 0 78u 0 78.01u 1 85u 1 85.01u 0)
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

* The level_down node starts charged, as leakage could leave it while avdd is absent;
* the weak pull-down must clear it before avdd ramps with en high (b).
.ic v(xchip.xana.xld.sense)={dvdd}

* The gate-level circuit stopped with "timestep too small" at clock edges at the project's
* reltol of 1e-4 (doc/failures.rst); at 1e-5 it runs through, at about three times the CPU.
.option reltol=1e-5

.control
set num_threads=1
save avdd v(xchip.xana.sl5) v(xchip.xana.sl4) v(xchip.xana.sl3) v(xchip.xana.sl2)
+ v(xchip.xana.sl1) v(xchip.xana.sl0) v(xchip.xana.sr5) v(xchip.xana.sr4) v(xchip.xana.sr3)
+ v(xchip.xana.sr2) v(xchip.xana.sr1) v(xchip.xana.sr0)
tran 10n 94u 0 500n uic
let tend = time[length(time)-1]
if tend < 93.9u
  echo "ramp: transient stopped at $&tend s"
  quit
end

* A switch reads on when its gate is above half of avdd and avdd is at least 1.0 V; below
* that it cannot conduct. A flip counts where the later reading has avdd at 1.0 V or more, so
* a latch that powers up in the wrong state counts, and a down ramp counts until 1.0 V.
let npts = length(time)
let alive = avdd ge 1.0
compose wstart values 4u 27u 31u 41u 45u 49u 53u 70u 74u 86u 90u
compose wstop values 19u 30u 34u 44u 48u 52u 68u 73u 77u 89u 93u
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
