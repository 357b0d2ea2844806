bias start-up from the zero-current state, by enable and by a slow avdd ramp

* BIAS WITH ITS LOADS
.subckt loaded_bias avdd dvdd en en_n ready_n
xbias avdd dvdd 0 en en_n ib_in ib_s2 ib_out ready_bias bias
xld avdd dvdd 0 ready_bias ready_n level_down
cready ready_n 0 5f
vmout out_load ib_out 0
xpin ib_in ib_in avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xps2 ib_s2 ib_s2 avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpout out_load out_load avdd avdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends

vd dvdd 0 {dvdd}

* START BY ENABLE
* avdd settles in power-down, en rises at 5 us with a 5 ns edge through 10 kohm
vae avdd_en 0 pwl(0 0 1u {vdd})
ven en_drive 0 pwl(0 0 5u 0 5.005u {vdd})
venn en_n_drive 0 pwl(0 0 1u {vdd} 5u {vdd} 5.005u 0)
ren en_drive en_e 10k
renn en_n_drive en_n_e 10k
xen avdd_en dvdd en_e en_n_e ready_n_e loaded_bias

* START BY SUPPLY RAMP
* avdd ramps from 0 to vdd between 10 us and 110 us with en tied high
var avdd_ramp 0 pwl(0 0 10u 0 110u {vdd})
rtie avdd_ramp en_r 100k
rtie_n 0 en_n_r 100k
xramp avdd_ramp dvdd en_r en_n_r ready_n_r loaded_bias

.control
set num_threads=1
save i(v.xen.vmout) i(v.xramp.vmout)
tran 10n 140u uic

let ie = i(v.xen.vmout)
let ir = i(v.xramp.vmout)
meas tran ie_final avg ie from=100u to=110u
meas tran ir_final avg ir from=130u to=140u
let eband = abs(ie/ie_final - 1)
let rband = abs(ir/ir_final - 1)
meas tran te when eband=0.01 cross=last from=5u to=110u
meas tran tr when rband=0.01 cross=last from=10u to=140u

let settle_enable = (te - 5u)*1e6
let settle_ramp = (tr - 110u)*1e6
if settle_ramp < 0
  let settle_ramp = 0
end
let ib_out_ua = ir_final*1e6
echo "settle_us = $&settle_enable"
echo "settle_us = $&settle_ramp"
echo "ib_out_ua = $&ib_out_ua"
.endc
.end
