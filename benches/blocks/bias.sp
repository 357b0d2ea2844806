bias block: sink currents, supply current and ready thresholds

* SUPPLIES
* avdd ramps 2.3 V to vdd from 100 us to 200 us and back to 2.3 V from 400 us to 500 us,
* dvdd ramps 0.7 V to dvdd from 250 us to 350 us
va avdd 0 pwl(0 {vdd} 60u {vdd} 70u 2.3 100u 2.3 200u {vdd} 400u {vdd} 500u 2.3)
vd dvdd 0 pwl(0 {dvdd} 220u {dvdd} 230u 0.7 250u 0.7 350u {dvdd} 400u {dvdd})

* ENABLE DRIVER
* Stand-in for the level shifter: avdd-level edges of 5 ns through 10 kohm.
* en is high from 2 us to 30 us, low to 50 us, then high to the end.
ven en_drive 0 pwl(0 0 2u 0 2.005u {vdd} 30u {vdd} 30.005u 0 50u 0 50.005u {vdd})
venn en_n_drive 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 30u 0 30.005u {vdd} 50u {vdd} 50.005u 0)
ren en_drive en 10k
renn en_n_drive en_n 10k

xbias avdd dvdd 0 en en_n ib_in ib_s2 ib_out ready_bias bias
xld avdd dvdd 0 ready_bias ready_n level_down
cready ready_n 0 5f

* LOADS
* PMOS diodes of the blocks fed, with ammeters
vmin in_load ib_in 0
vms2 s2_load ib_s2 0
vmout out_load ib_out 0
xpin in_load in_load avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xps2 s2_load s2_load avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpout out_load out_load avdd avdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.control
set num_threads=1
save i(vmin) i(vms2) i(vmout) i(va) i(vd) v(avdd) v(dvdd) v(ready_n)
tran 20n 500u uic

meas tran iin avg i(vmin) from=20u to=28u
meas tran is2 avg i(vms2) from=20u to=28u
meas tran iout avg i(vmout) from=20u to=28u
meas tran ia_on avg i(va) from=20u to=28u
meas tran id_on avg i(vd) from=20u to=28u
meas tran ia_off avg i(va) from=45u to=49u
meas tran id_off avg i(vd) from=45u to=49u
meas tran avdd_th find v(avdd) when v(ready_n)=0.4 fall=1 from=100u to=200u
meas tran dvdd_th find v(dvdd) when v(ready_n)=0.4 fall=1 from=250u to=350u
meas tran avdd_release find v(avdd) when v(ready_n)=0.4 rise=1 from=400u to=500u

* READY_N HELD ON THE SLOW RAMPS
* ready_n must stay low from just after its fall to the top of the rising avdd ramp, and
* high from just after its rise to the bottom of the falling one
meas tran ready_t when v(ready_n)=0.4 fall=1 from=100u to=200u
meas tran release_t when v(ready_n)=0.4 rise=1 from=400u to=500u
let held_from = ready_t + 1u
let released_from = release_t + 1u
meas tran held_max max v(ready_n) from=$&held_from to=200u
meas tran released_min min v(ready_n) from=$&released_from to=500u

let ib_in_ua = iin*1e6
let ib_s2_ua = is2*1e6
let ib_out_ua = iout*1e6
let avdd_enabled_ua = -ia_on*1e6
let dvdd_enabled_ua = -id_on*1e6
let powerdown_ua = -(ia_off+id_off)*1e6
echo "ib_in_ua = $&ib_in_ua"
echo "ib_s2_ua = $&ib_s2_ua"
echo "ib_out_ua = $&ib_out_ua"
echo "avdd_enabled_ua = $&avdd_enabled_ua"
echo "dvdd_enabled_ua = $&dvdd_enabled_ua"
echo "powerdown_ua = $&powerdown_ua"
echo "avdd_threshold_v = $&avdd_th"
echo "dvdd_threshold_v = $&dvdd_th"
let hysteresis_mv = (avdd_th - avdd_release)*1e3
echo "avdd_release_v = $&avdd_release"
echo "avdd_hysteresis_mv = $&hysteresis_mv"
echo "ready_n_held_max_v = $&held_max"
echo "ready_n_released_min_v = $&released_min"
.endc
.end
