anntrim trim segments through supply ramps, gate-level sequencer as transistors
.include $ROOT/cells/anntrim.spice
.include $ROOT/build/sequencer.spice

* SUPPLY SEQUENCE
* One transient walks through every ramp case; each window below is one ramp. A ramp
* with en high that outlasts the enable-age count (b, d) must end before the trims are
* released, which then waits 2048 cycles.
*   a    0-10 us   dvdd up in 10 us, avdd absent, en tied to dvdd
*   b   12-62 us   avdd up in 50 us, dvdd up, en high
*   c   73-83 us   avdd down in 10 us, dvdd up, en high, trims driven
*   d   85-95 us   avdd up in 10 us, dvdd up, en high
*   e  106-116 us  dvdd down in 10 us, avdd up, en tied to dvdd, trims driven
*   f  118-128 us  avdd down in 10 us, dvdd absent
*   g  130-140 us  avdd up in 10 us, dvdd absent
*   h  142-157 us  dvdd up in 15 us, avdd up, en tied to dvdd
*   i  161-171 us  dvdd down in 10 us, avdd up, en low
*   k  173-183 us  dvdd up in 10 us, avdd up, en low
*   l  195-205 us  avdd down in 10 us, dvdd up, en low, trims latched
*   m  207-217 us  avdd up in 10 us, dvdd up, en low
* en low then high at 64/65 and 97/98 us gives a normal start with the trims driven; en
* falls at 159 us, is high from 185 to 193 us, and then leaves the trims latched.
vavdd avdd 0 pwl(0 0 12u 0 62u {vdd} 73u {vdd} 83u 0 85u 0 95u {vdd} 118u {vdd} 128u 0
+ 130u 0 140u {vdd} 195u {vdd} 205u 0 207u 0 217u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd} 106u {dvdd} 116u 0 142u 0 157u {dvdd} 161u {dvdd} 171u 0
+ 173u 0 183u {dvdd})

* CLOCK AND PINS
* The clock and en drivers run on dvdd, so their levels follow it. They have the 50 ohm
* of a bench generator; behind 1 kohm the solver stalled on the clock node.
vck ck 0 pulse(0 1 0.3u 5n 5n 495n 1u)
bclk clk_src 0 v = v(dvdd)*v(ck)
rclk clk_src clk 50
cclk clk 0 1p
ven en_sched 0 pwl(0 1 64u 1 64.01u 0 65u 0 65.01u 1 97u 1 97.01u 0 98u 0 98.01u 1
+ 159u 1 159.01u 0 185u 0 185.01u 1 193u 1 193.01u 0)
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

* The kit's logic cells stall gear integration at the clock edges (time step too small),
* so this deck integrates by trapezoids.
.option method=trap

.control
set num_threads=1
save avdd v(xchip.xana.sl5) v(xchip.xana.sl4) v(xchip.xana.sl3) v(xchip.xana.sl2)
+ v(xchip.xana.sl1) v(xchip.xana.sl0) v(xchip.xana.sr5) v(xchip.xana.sr4) v(xchip.xana.sr3)
+ v(xchip.xana.sr2) v(xchip.xana.sr1) v(xchip.xana.sr0)
tran 10n 220u 0 500n uic
let tend = time[length(time)-1]
if tend < 219.9u
  echo "ramp: transient stopped at $&tend s"
  quit
end

* A switch reads on when its gate is above half of avdd and avdd is at least 1.0 V; below
* that it cannot conduct. A flip counts where the later reading has avdd at 1.0 V or more, so
* a latch that powers up in the wrong state counts, and a down ramp counts until 1.0 V.
let npts = length(time)
let alive = avdd ge 1.0
compose wstart values 0 12u 73u 85u 106u 118u 130u 142u 161u 173u 195u 207u
compose wstop values 10u 62u 83u 95u 116u 128u 140u 157u 171u 183u 205u 217u
let nwin = length(wstart)
let total = 0
let k = 0
while k < nwin
  let inwin = (time ge wstart[k]) * (time le wstop[k])
  let wgt = inwin[1,npts-1] * alive[1,npts-1]
  let switched = 0
  foreach gate sl5 sl4 sl3 sl2 sl1 sl0 sr5 sr4 sr3 sr2 sr1 sr0
    let state = (v(xchip.xana.$gate) gt 0.5*avdd) * alive
    let flips = abs(state[1,npts-1] - state[0,npts-2]) * wgt
    let switched = switched + mean(flips)*length(flips)
  end
  echo "ramp window $&k"
  echo "changes = $&switched"
  let total = total + switched
  let k = k + 1
end
echo "total_changes = $&total"
.endc
.end
