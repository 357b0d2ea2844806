ready path: ready_n through dvdd ramps with avdd absent, and on an avdd ramp with dvdd present

* DVDD RAMPS, AVDD ABSENT
* dvdd rises and falls in 3 us with a 1 us dropout between, then rises and falls in 100 us
vd dvdd 0 pwl(0 0 1u 0 4u {dvdd} 10u {dvdd} 13u 0 14u 0 17u {dvdd} 20u {dvdd} 23u 0 30u 0
+ 130u {dvdd} 140u {dvdd} 240u 0 250u 0)
vaoff avdd_off 0 0

* sense starts discharged in one copy and charged to the full dvdd in the other
xbias_d avdd_off dvdd 0 avdd_off avdd_off in_d s2_d out_d ready_bias_d bias
xld_d avdd_off dvdd 0 ready_bias_d ready_n_d level_down
cready_d ready_n_d 0 5f
xbias_c avdd_off dvdd 0 avdd_off avdd_off in_c s2_c out_c ready_bias_c bias
xld_c avdd_off dvdd 0 ready_bias_c ready_n_c level_down
cready_c ready_n_c 0 5f
.ic v(xld_d.sense)=0 v(xld_c.sense)={dvdd}

* POWER GATE ON THE DISCHARGED COPY
* en tied to dvdd and no sequencer: run, which releases the trim-line pull-downs, must stay
* low. It is ready as the always-on cells see it.
rent dvdd en_t 50
rclamp_seq clamp_seq 0 1k
xpg dvdd 0 en_t ready_n_d clamp_seq vvdd en_seq en_n_t clamp_t clamp_n_t
+ lines lines lines lines lines lines lines lines lines lines lines lines
+ lines lines lines lines lines lines lines lines lines lines lines lines power_gate
clines lines 0 10f

* AVDD PRESENT
* The same dvdd ramps with the bias enabled and avdd at vdd: ready must wait for the dvdd
* detector.
vaon avdd_on 0 {vdd}
ven_on en_on_drive 0 {vdd}
ren_on en_on_drive en_on 10k
renn_on en_n_on 0 10k
xbias_p avdd_on dvdd 0 en_on en_n_on in_p s2_p out_p ready_bias_p bias
xld_p avdd_on dvdd 0 ready_bias_p ready_n_p level_down
cready_p ready_n_p 0 5f
xpin_p in_p in_p avdd_on avdd_on sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xps2_p s2_p s2_p avdd_on avdd_on sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpout_p out_p out_p avdd_on avdd_on sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* LOGIC SWITCHING LEVEL
* A kit flop of the sequencer's type toggles on a 2 MHz clock that follows dvdd. The dvdd
* at its first toggle on the 100 us ramp is the lowest level at which logic acts on ready_n.
vck ck 0 pulse(0 1 0.25u 5n 5n 245n 0.5u)
bclk clk_src 0 v = v(dvdd)*v(ck)
rclk clk_src clk 50
cclk clk 0 1p
xff q clk qn dvdd dvdd 0 sg13g2_dfrbpq_1
xinv qn q dvdd 0 sg13g2_inv_1
bhalf half 0 v = 0.5*v(dvdd)
bstart start 0 v = v(dvdd) - 0.1

* AVDD RAMP, DVDD PRESENT
* avdd rises from 2.3 V to vdd in 200 us with the bias enabled, then falls back
va avdd 0 pwl(0 2.3 50u 2.3 250u {vdd} 270u {vdd} 470u 2.3)
vdp dvdd_on 0 {dvdd}
bhalf_on half_on 0 v = 0.5*v(dvdd_on)
ben en_drive 0 v = v(avdd)
ren en_drive en 10k
renn en_n 0 10k
xbias avdd dvdd_on 0 en en_n ib_in ib_s2 ib_out ready_bias bias
xld avdd dvdd_on 0 ready_bias ready_n level_down
cready ready_n 0 5f
xpin ib_in ib_in avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xps2 ib_s2 ib_s2 avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpout ib_out ib_out avdd avdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.option reltol=1e-5

.control
set num_threads=1
save v(dvdd) v(ready_n_d) v(ready_n_c) v(xpg.run) v(ready_n_p) v(q) v(half) v(start) v(avdd) v(ready_n) v(half_on)
tran 5n 470u 0 10n uic
let tend = time[length(time)-1]
if tend < 469.9u
  echo "blk_ready: transient stopped at $&tend s"
  quit
end

* LOGIC LEVEL
meas tran t_start when v(start)=0 rise=1 from=30u
meas tran t_rise when v(q)=v(half) rise=1 from=t_start
meas tran t_fall when v(q)=v(half) fall=1 from=t_start
let t_logic = t_rise
if t_fall < t_rise
  let t_logic = t_fall
end
meas tran logic_v find v(dvdd) at=t_logic

* FALSE READY
* Time that ready_n reads ready while dvdd is at or above the logic level, in the first
* 250 us, where avdd is absent.
let npts = length(time)
let dt = time[1,npts-1] - time[0,npts-2]
let absent = (time lt 250u) * (v(dvdd) ge logic_v)
let bad_d = (v(ready_n_d) lt v(half)) * absent
let bad_c = (v(ready_n_c) lt v(half)) * absent
let false_d = mean(bad_d[0,npts-2]*dt)*(npts-1)*1e6
let false_c = mean(bad_c[0,npts-2]*dt)*(npts-1)*1e6
let bad_r = (v(xpg.run) gt v(half)) * absent
let false_r = mean(bad_r[0,npts-2]*dt)*(npts-1)*1e6
meas tran lowest_d_up min v(ready_n_d) from=4u to=10u
meas tran lowest_c_up min v(ready_n_c) from=4u to=10u

* DVDD AT READY
* First ready on each rising dvdd ramp with avdd present, from dvdd at 0.1 V
meas tran t_s1 when v(start)=0 rise=1
meas tran t_s2 when v(start)=0 rise=2
meas tran t_p1 when v(ready_n_p)=v(half) fall=1 from=t_s1
meas tran t_p2 when v(ready_n_p)=v(half) fall=1 from=t_s2
meas tran t_p3 when v(ready_n_p)=v(half) fall=1 from=t_start
meas tran dvdd_p1 find v(dvdd) at=t_p1
meas tran dvdd_p2 find v(dvdd) at=t_p2
meas tran dvdd_p3 find v(dvdd) at=t_p3

* READY THRESHOLD
meas tran t_ready when v(ready_n)=v(half_on) fall=1 from=50u
meas tran t_lost when v(ready_n)=v(half_on) rise=1 from=270u
meas tran rise_avdd find v(avdd) at=t_ready
meas tran release_avdd find v(avdd) at=t_lost

echo "logic_level_v = $&logic_v"
echo "false_ready_us = $&false_d"
echo "false_ready_us = $&false_c"
echo "false_ready_us = $&false_r"
echo "ready_dvdd_v = $&dvdd_p1"
echo "ready_dvdd_v = $&dvdd_p2"
echo "ready_dvdd_v = $&dvdd_p3"
echo "ready_n_full_discharged_v = $&lowest_d_up"
echo "ready_n_full_charged_v = $&lowest_c_up"
echo "ready_avdd_rise_v = $&rise_avdd"
echo "ready_avdd_release_v = $&release_avdd"
.endc
.end
