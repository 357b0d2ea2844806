.subckt level_down avdd dvdd vss ready_bias ready_n

* READY SINK
* The only path that can pull sense low. Its gate comes from the bias on avdd, so with
* avdd absent or the bias off nothing on dvdd can assert ready.
xmsink sense ready_bias vss vss sg13_hv_nmos w=10u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; twice xmrd in the bias, 1.2 uA at tt

* NOT-READY PULL-UP
* Always on, an eighth of the sink or less at every corner.
xmup1 sense vss up_mid dvdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmup2 up_mid vss dvdd dvdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* At low dvdd and -40 C the pull-up carries tens of picoamperes, so a capacitor to dvdd
* makes sense follow a dvdd ramp from a discharged start. The sink clears it in under 0.1 us.
xcup dvdd sense cap_cmim w=6u l=6u ; about 54 fF

* BUFFER
xmi1p sense_n sense dvdd dvdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1n sense_n sense vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2p ready_n sense_n dvdd dvdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2n ready_n sense_n vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOAD ESTIMATES
cw1 sense vss 3f
cw2 sense_n vss 2f
.ends level_down
