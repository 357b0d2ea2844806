anntrim trim segments through 1 ms avdd ramps, RTL sequencer in d_cosim
.include $ROOT/cells/anntrim.spice
.include $ROOT/benches/sequencer_cosim.spice

* SUPPLY SEQUENCE
* dvdd stays up, so the RTL in d_cosim stands for the logic. Each counted window is one ramp.
*   a   0.01-1.01 ms   avdd up, en high; the ready comes late, so the trims wait 2048 cycles
*   b   3.2-4.2 ms     avdd down, en high, trims driven
*   c   4.4-5.4 ms     avdd up, en low
*   d   5.7-6.7 ms     avdd down, en low, trims latched
* en falls at 4.3 ms and is high again from 5.5 to 5.6 ms, a normal start that latches the trims.
vavdd avdd 0 pwl(0 0 10u 0 1010u {vdd} 3200u {vdd} 4200u 0 4400u 0 5400u {vdd} 5700u {vdd}
+ 6700u 0)
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* CLOCK AND PINS
vclk clk_src 0 pulse(0 {dvdd} 1u 5n 5n 495n 1u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 2.05u 0 2.06u {dvdd} 4300u {dvdd} 4300.01u 0 5500u 0 5500.01u {dvdd}
+ 5600u {dvdd} 5600.01u 0)
ren en_src en 1k
* Code +21: left ladder 10 units, right 52, so the switches differ from their power-up state.
rsgn trim_sign 0 1k
rt4 trim4 dvdd 1k
rt3 trim3 0 1k
rt2 trim2 dvdd 1k
rt1 trim1 0 1k
rt0 trim0 dvdd 1k

* FOLLOWER WITH LOAD
bsrc src 0 v = v(avdd)*1.5/3.3
rsrc src inp 1k
xchip avdd dvdd 0 inp out out en clk trim_sign trim4 trim3 trim2 trim1 trim0 anntrim
cload out 0 10p
rload out mid 20k
bmid mid 0 v = v(avdd)/2

.control
set num_threads=1
* KLU, because the default sparse solver spends most of the run factoring this netlist
option klu
save avdd v(xchip.xana.sl5) v(xchip.xana.sl4) v(xchip.xana.sl3) v(xchip.xana.sl2)
+ v(xchip.xana.sl1) v(xchip.xana.sl0) v(xchip.xana.sr5) v(xchip.xana.sr4) v(xchip.xana.sr3)
+ v(xchip.xana.sr2) v(xchip.xana.sr1) v(xchip.xana.sr0)
tran 10n 6.8m 0 1u uic
let tend = time[length(time)-1]
if tend < 6.79m
  echo "ramp_slow: transient stopped at $&tend s"
  quit
end

* COUNT
* As in the ramp bench: a switch reads on above half of avdd once avdd is at least 1.0 V.
let npts = length(time)
let alive = avdd ge 1.0
compose wstart values 10u 3200u 4400u 5700u
compose wstop values 1010u 4200u 5400u 6700u
let total = 0
let k = 0
foreach win a b c d
  let inwin = (time ge wstart[k]) * (time le wstop[k])
  let wgt = inwin[1,npts-1] * alive[1,npts-1]
  let switched = 0
  foreach gate sl5 sl4 sl3 sl2 sl1 sl0 sr5 sr4 sr3 sr2 sr1 sr0
    let state = (v(xchip.xana.$gate) gt 0.5*avdd) * alive
    let flips = abs(state[1,npts-1] - state[0,npts-2]) * wgt
    let switched = switched + mean(flips)*length(flips)
  end
  echo "slow window $win"
  echo "changes = $&switched"
  let total = total + switched
  let k = k + 1
end
echo "total_changes = $&total"

* TRIMS AFTER EACH START
* Code +21 turns on the left switches 5, 4, 2 and 0 and the right switches 3, 1 and 0, so sl4
* reads avdd and sr5 reads 0 V once the trims are driven.
meas tran sl4_driven find v(xchip.xana.sl4) at=3.1m
meas tran sr5_driven find v(xchip.xana.sr5) at=3.1m
meas tran sl4_latched find v(xchip.xana.sl4) at=5.65m
echo "sl4_driven_v = $&sl4_driven"
echo "sr5_driven_v = $&sr5_driven"
echo "sl4_latched_v = $&sl4_latched"
.endc
.end
