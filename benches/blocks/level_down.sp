level_down block: ready_n with avdd absent, ready and in power-down, and leakage

vd dvdd 0 {dvdd}

* RUNNING COPY
* en is high from 2 us to 40 us, then low to the end
va avdd 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.005u {vdd} 40u {vdd} 40.005u 0)
venn en_n_drive 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 40u 0 40.005u {vdd})
ren en_drive en 10k
renn en_n_drive en_n 10k
xbias avdd dvdd 0 en en_n ib_in ib_s2 ib_out ready_bias bias
vmd dvdd dvdd_ld 0
xld avdd dvdd_ld 0 ready_bias ready_n level_down
cready ready_n 0 5f
xpin ib_in ib_in avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xps2 ib_s2 ib_s2 avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpout ib_out ib_out avdd avdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* LOW SUPPLIES
* Enabled with avdd at 2.5 V, and with dvdd at 0.8 V, both under every threshold
val avdd_lo 0 2.5
xbias_la avdd_lo dvdd 0 en en_n in_la s2_la out_la ready_bias_la bias
xld_la avdd_lo dvdd 0 ready_bias_la ready_n_la level_down
cready_la ready_n_la 0 5f
vdl dvdd_lo 0 0.8
xbias_ld avdd dvdd_lo 0 en en_n in_ld s2_ld out_ld ready_bias_ld bias
xld_ld avdd dvdd_lo 0 ready_bias_ld ready_n_ld level_down
cready_ld ready_n_ld 0 5f

* AVDD ABSENT
* The bias sees no avdd, and the inner node starts discharged, as ready would leave it
vaoff avdd_off 0 0
xbias_off avdd_off dvdd 0 avdd_off avdd_off in_off s2_off out_off ready_bias_off bias
vmdoff dvdd dvdd_off 0
xld_off avdd_off dvdd_off 0 ready_bias_off ready_n_off level_down
cready_off ready_n_off 0 5f
.ic v(xld_off.sense)=0

.control
set num_threads=1
save v(ready_n) v(ready_n_la) v(ready_n_ld) v(ready_n_off) v(xld_off.sense) i(vmd) i(vmdoff)
tran 50n 500u uic

meas tran ready_t when v(ready_n)=0.5 fall=1
meas tran ready_v avg v(ready_n) from=30u to=38u
meas tran ready_ua avg i(vmd) from=30u to=38u
meas tran powerdown_v avg v(ready_n) from=450u to=500u
meas tran powerdown_na avg i(vmd) from=450u to=500u
meas tran low_avdd_v min v(ready_n_la) from=2u to=40u
meas tran low_dvdd_v min v(ready_n_ld) from=2u to=40u
meas tran absent_v find v(ready_n_off) at=500u
meas tran lost_t when v(ready_n)=0.5 rise=1 from=40u
meas tran sense_v find v(xld_off.sense) at=500u
meas tran absent_na avg i(vmdoff) from=450u to=500u

let ready_delay_us = (ready_t - 2u)*1e6
let ready_ua = ready_ua*1e6
let powerdown_na = powerdown_na*1e9
let absent_na = absent_na*1e9
let lost_us = (lost_t - 40u)*1e6
echo "ready_delay_us = $&ready_delay_us"
echo "ready_n_ready_v = $&ready_v"
echo "ready_n_powerdown_v = $&powerdown_v"
echo "ready_n_low_avdd_min_v = $&low_avdd_v"
echo "ready_n_low_dvdd_min_v = $&low_dvdd_v"
echo "ready_n_absent_v = $&absent_v"
echo "sense_absent_v = $&sense_v"
echo "ready_lost_us = $&lost_us"
echo "dvdd_ready_ua = $&ready_ua"
echo "dvdd_powerdown_na = $&powerdown_na"
echo "dvdd_absent_na = $&absent_na"
.endc
.end
