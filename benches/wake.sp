anntrim wake-up: enable to output within 0.5 mV, RTL sequencer in d_cosim
.include $ROOT/cells/anntrim.spice
.include $ROOT/benches/sequencer_cosim.spice
.param vin=1.3

* SUPPLIES, CLOCK AND PINS
* Enabled from 2 us to 20 us, powered down to 30 us, then enabled 50 ns after a clock edge.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vclk clk_src 0 pulse(0 {dvdd} 0 5n 5n 495n 1u)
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
vsrc src 0 {vin}
rsrc src inp 1k
xchip avdd dvdd 0 inp out out en clk trim_sign trim4 trim3 trim2 trim1 trim0 anntrim
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}

.control
set num_threads=1
foreach vin 1.3 1.7
  alterparam vin = $vin
  reset
  save out
  tran 10n 55u
  meas tran final avg v(out) from=50u to=55u
  let error = abs(v(out) - final)
  meas tran last when error=0.5m cross=last from=30.05u
  let settle_us = (last - 30.05u)*1e6
  echo "settle_us = $&settle_us"
  destroy all
end
.endc
.end
