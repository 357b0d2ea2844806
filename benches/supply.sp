anntrim supply current enabled and in power-down, gate-level sequencer as transistors
.include $ROOT/cells/anntrim.spice
.include $ROOT/build/sequencer.spice

* SUPPLIES, CLOCK AND PINS
* Supplies ramp up over the first microsecond from zero, as the flops have no DC operating
* point to start from; enabled from 2 us to 16 us, then powered down with the clock running.
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
* The clock and en have the 50 ohm of a bench generator; behind 1 kohm the solver stalled
* on the clock node.
vclk clk_src 0 pulse(0 {dvdd} 1u 5n 5n 495n 1u)
rclk clk_src clk 50
* Bench clock line and pin.
cclk clk 0 1p
ven en_src 0 pwl(0 0 2.05u 0 2.06u {dvdd} 16.05u {dvdd} 16.06u 0)
ren en_src en 50
rsgn trim_sign 0 1k
vt4 t4_src 0 pwl(0 0 1u {dvdd})
rt4 t4_src trim4 1k
rt3 trim3 0 1k
vt2 t2_src 0 pwl(0 0 1u {dvdd})
rt2 t2_src trim2 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* FOLLOWER WITH LOAD
vsrc src 0 1.5
rsrc src inp 1k
xchip avdd dvdd 0 inp out out en clk trim_sign trim4 trim3 trim2 trim1 trim0 anntrim
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}


* The gate-level circuit stopped with "timestep too small" at clock edges at the project's
* reltol of 1e-4 (doc/failures.rst); at 1e-5 it runs through, at about three times the CPU.
.option reltol=1e-5

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vmid) out
tran 10n 28u 0 200n uic
* The load returns to mid-supply, so its current is not the part's own.
meas tran analog_on avg i(vavdd) from=12u to=16u
meas tran logic_on avg i(vdvdd) from=12u to=16u
meas tran analog_off avg i(vavdd) from=22u to=28u
meas tran logic_off avg i(vdvdd) from=22u to=28u
* A transient that stopped early gives no figure.
let tend = time[length(time)-1]
if tend < 27.9u
  echo "supply: transient stopped at $&tend s"
  quit
end
let enabled_ua = -1e6*(analog_on + logic_on)
let powerdown_ua = -1e6*(analog_off + logic_off)
let analog_off_na = -1e9*analog_off
let logic_off_na = -1e9*logic_off
echo "enabled_ua = $&enabled_ua"
echo "powerdown_ua = $&powerdown_ua"
echo "analog_off_na = $&analog_off_na"
echo "logic_off_na = $&logic_off_na"
.endc
.end
