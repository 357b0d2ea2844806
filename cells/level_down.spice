.subckt level_down avdd dvdd vss ready_bias ready_n

* BIAS-GATED PULL-UP
xmsink mirror ready_bias vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches xmrd in the bias, 0.6 uA
xmref mirror mirror dvdd dvdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmup sense mirror dvdd dvdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WEAK PULL-DOWN
* Always on from dvdd so that sense cannot leak up to dvdd while avdd is absent.
* It takes a fraction of the ready pull-up current at every corner.
xmweak sense dvdd vss vss sg13_hv_nmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 0.15 uA at tt

* OUTPUT INVERTER
xminp ready_n sense dvdd dvdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminn ready_n sense vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOAD ESTIMATES
cw1 mirror vss 3f
cw2 sense vss 3f
.ends level_down
