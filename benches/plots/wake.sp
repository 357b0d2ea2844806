anntrim wake-up waveform for the datasheet, RTL sequencer in d_cosim
.include $ROOT/cells/anntrim.spice
.include $ROOT/benches/sequencer_cosim.spice

* SUPPLIES, CLOCK AND PINS
* The first wake of the wake bench: enabled from 2 us to 20 us, powered down to 30 us, then
* woken 50 ns after a clock edge with the input at 1.3 V.
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vclk clk_src 0 pulse(0 {dvdd} 1u 5n 5n 495n 1u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 2.05u 0 2.06u {dvdd} 20.05u {dvdd} 20.06u 0 30.05u 0 30.06u {dvdd})
ren en_src en 1k
rsgn trim_sign 0 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* FOLLOWER WITH LOAD
vsrc src 0 1.3
rsrc src inp 1k
xchip avdd dvdd 0 inp out out en clk trim_sign trim4 trim3 trim2 trim1 trim0 anntrim
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}

.control
set num_threads=1
* KLU, because the default sparse solver spends most of the run factoring this netlist
option klu
save out en xchip.xana.clamp_a
tran 10n 50u
let clamp = v(xchip.xana.clamp_a)
let enable = v(en)
let output = v(out)
set wr_singlescale
set wr_vecnames
wrdata wake.txt enable clamp output
meas tran final avg v(out) from=45u to=50u
let error = abs(v(out) - final)
meas tran last when error=0.5m cross=last from=30.05u to=50u
meas tran release when v(xchip.xana.clamp_a)=1 fall=last from=30.05u to=50u
if release > last
  let last = release
end
let settle = (last - 30.05u)*1e6
echo "settle_us = $&settle"
.endc
.end
