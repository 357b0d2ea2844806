anntrim wake-up: enable to output within 0.5 mV, RTL sequencer in d_cosim
.include $ROOT/cells/anntrim.spice
.include $ROOT/benches/sequencer_cosim.spice

* SUPPLIES, CLOCK AND PINS
* The RTL sequencer runs once a process, so one transient holds every wake: enabled from
* 2 us to 20 us, powered down to 30 us, woken 50 ns after a clock edge with the input at
* 1.3 V, powered down again at 50 us, input moved to 1.7 V, woken again at 60 us. At 70 us
* en drops for 130 ns, shorter than the bias takes to report not ready, and the output must
* be clamped again until it has settled.
* Supplies ramp up from zero over the first microsecond, so the operating point at time zero
* is the defined all-zero state and every latch powers up as on silicon.
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vclk clk_src 0 pulse(0 {dvdd} 1u 5n 5n 495n 1u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 2.05u 0 2.06u {dvdd} 20.05u {dvdd} 20.06u 0 30.05u 0 30.06u {dvdd}
+ 50.05u {dvdd} 50.06u 0 60.05u 0 60.06u {dvdd} 70.05u {dvdd} 70.06u 0 70.18u 0 70.19u {dvdd})
ren en_src en 1k
rsgn trim_sign 0 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* FOLLOWER WITH LOAD
vsrc src 0 pwl(0 1.3 52u 1.3 53u 1.7)
rsrc src inp 1k
xchip avdd dvdd 0 inp out out en clk trim_sign trim4 trim3 trim2 trim1 trim0 anntrim
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}

.control
set num_threads=1
* KLU, because the default sparse solver spends most of the run factoring this netlist
option klu
save out avdd xchip.xana.clamp_a
tran 10n 95u
meas tran final_low avg v(out) from=45u to=50u
meas tran final_high avg v(out) from=68u to=70u
meas tran final_pulse avg v(out) from=90u to=95u
meas tran clamp_pulse find v(xchip.xana.clamp_a) at=70.3u
let error_low = abs(v(out) - final_low)
let error_high = abs(v(out) - final_high)
let error_pulse = abs(v(out) - final_pulse)
meas tran last_low when error_low=0.5m cross=last from=30.05u to=50u
meas tran last_high when error_high=0.5m cross=last from=60.05u to=70u
meas tran last_pulse when error_pulse=0.5m cross=last from=70.05u to=95u

* CLAMP RELEASE
* A clamped output also settles, to the clamp's own level, so a window counts only from the
* last release of the clamp. A window whose clamp is never released has no release time,
* and the failed measure voids the run.
meas tran release_first when v(xchip.xana.clamp_a)=1 fall=last from=2.05u to=20u
meas tran release_low when v(xchip.xana.clamp_a)=1 fall=last from=30.05u to=50u
meas tran release_high when v(xchip.xana.clamp_a)=1 fall=last from=60.05u to=70u
meas tran release_pulse when v(xchip.xana.clamp_a)=1 fall=last from=70.19u to=95u
if release_low > last_low
  let last_low = release_low
end
if release_high > last_high
  let last_high = release_high
end
if release_pulse > last_pulse
  let last_pulse = release_pulse
end

* CLAMP EXCURSION
* Largest distance of out from avdd/2 from each rising en to the last release of the clamp.
* The short wake counts from the return of en, since out is high-impedance while en is low
* and leaves the input level at the load's own time constant.
let distance = abs(v(out) - v(avdd)/2)
let excursion_first = vecmax(distance*((time ge 2.05u) and (time le release_first)))
let excursion_low = vecmax(distance*((time ge 30.05u) and (time le release_low)))
let excursion_high = vecmax(distance*((time ge 60.05u) and (time le release_high)))
let excursion_pulse = vecmax(distance*((time ge 70.18u) and (time le release_pulse)))

let settle_low = (last_low - 30.05u)*1e6
let settle_high = (last_high - 60.05u)*1e6
let settle_pulse = (last_pulse - 70.05u)*1e6
echo "settle_us = $&settle_low"
echo "settle_us = $&settle_high"
echo "settle_us = $&settle_pulse"
echo "clamp_excursion_v = $&excursion_first"
echo "clamp_excursion_v = $&excursion_low"
echo "clamp_excursion_v = $&excursion_high"
echo "clamp_excursion_v = $&excursion_pulse"
echo "clamp_after_pulse_v = $&clamp_pulse"
echo "final_low_v = $&final_low"
echo "final_high_v = $&final_high"
echo "final_pulse_v = $&final_pulse"
.endc
.end
