output stage clamp, release and power-down

* SUPPLIES
va avdd 0 {vdd}
vd dvdd 0 {dvdd}
rdl dvdd 0 1meg
vmid vmid 0 {vdd/2}

* SEQUENCE
* power-down, enabled and clamped from 1 us, released at 12 us, power-down again at 30 us
vbon bias_on 0 pwl(0 0 1u 0 1.5u 1 30u 1 30.1u 0)
vcl clampd 0 pwl(0 0 1u 0 1.005u {vdd} 12u {vdd} 12.005u 0)
vcln clamp_nd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 12u 0 12.005u {vdd})
ven en_nd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 30u 0 30.005u {vdd})
rcl clampd clamp 1k
rcln clamp_nd clamp_n 1k
ren en_nd en_n 1k

* BIAS STAND-IN
* constant-gm sinks: PTAT over the rppd sheet resistance, 2.5 uA and 5 uA at tt
.param iref_tt=38.8u
xrref rref 0 0 rppd w=1u l=100u
vref rref 0 1
bs2 ib_s2 0 i = v(bias_on)*2.5u*(temper+273.15)/300.15*(-i(vref))/{iref_tt}
bs3 ib_out 0 i = v(bias_on)*5u*(temper+273.15)/300.15*(-i(vref))/{iref_tt}

* FIRST-STAGE STAND-IN
* 20 uA pair into 60 kohm loads with A1 = 14.5. The chain from d1p to out inverts, so out is fed back to the side that drives d1p up.
vin inp_s 0 {vdd/2}
rin inp_s inp 1k
bfp 0 d1p i = v(bias_on)*10u*(1 + tanh((v(out) - v(inp))/0.0828))
bfn 0 d1n i = v(bias_on)*10u*(1 - tanh((v(out) - v(inp))/0.0828))
xrlp d1p 0 0 rppd w=0.5u l=23u b=4
xrln d1n 0 0 rppd w=0.5u l=23u b=4
cdp d1p 0 0.4p
cdn d1n 0 0.4p

* DEVICE UNDER TEST
xs2 avdd 0 d1p d1n g3 out ib_s2 stage2
xout avdd 0 g3 out ib_out clamp clamp_n en_n output_stage

* LOAD
rl out vmid 20k
cl out vmid 10p

.control
set num_threads=1
save v(out) v(g3) v(vmid) i(va)
tran 5n 50u

let mid = v(vmid)[0]
meas tran out_cl find v(out) at=11.9u
meas tran gate_cl find v(g3) at=11.9u
meas tran gate_run find v(g3) at=29.9u
meas tran out_run find v(out) at=29.9u
meas tran out_max max v(out) from=12u to=29.9u
meas tran out_min min v(out) from=12u to=29.9u
meas tran ipd avg i(va) from=40u to=50u
let clamp_err = (out_cl - mid)*1000
let gate_step = (gate_cl - gate_run)*1000
let step_up = out_max - out_cl
let step_down = out_cl - out_min
let release_step = step_up
if step_down > step_up
  let release_step = step_down
end
let err = abs(v(out) - out_run)
meas tran t_settle when err=0.5m cross=last from=12u to=29.9u
let settle = (t_settle - 12u)*1e6
let pd_now = -ipd*1e9
echo "out_clamped_v = $&out_cl"
echo "clamp_error_mv = $&clamp_err"
echo "gate_step_mv = $&gate_step"
echo "release_step_v = $&release_step"
echo "release_settle_us = $&settle"
echo "powerdown_corner_na = $&pd_now"

* POWER-DOWN AT 85 C
option temp=85
tran 5n 50u
meas tran ipd85 avg i(va) from=40u to=50u
let pd85 = -ipd85*1e9
echo "powerdown_na = $&pd85"
.endc
.end
