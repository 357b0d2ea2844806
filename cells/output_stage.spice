.subckt output_stage avdd vss in out bias clamp clamp_n en_n

* LOCAL ENABLE
xmie en en_n avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmne en en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SOURCE REFERENCE
* the bias sink stops in power-down, so the diode gate is also pulled to avdd here
xmpu bias en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbd bias bias bd_s avdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrbd avdd bd_s vss rppd w=0.5u l=38u b=1

* CLASS-A OUTPUT
xmsrc out bias src_s avdd sg13_hv_pmos w=96u l=1u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
xrsrc avdd src_s vss rppd w=6u l=38u b=1
xmout out in vss vss sg13_hv_nmos w=80u l=0.6u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* CLAMP REPLICA
* quarter-scale copy of source and output device, tied to the gate only while clamped
xmrp rp_d bias rp_s avdd sg13_hv_pmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xrrp avdd rp_s vss rppd w=1.5u l=38u b=1
xmrs rn clamp_n rp_d avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrd rn rn vss vss sg13_hv_nmos w=20u l=0.6u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmgt in clamp rn vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GATE HOLD IN POWER-DOWN
xmgd in en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MID-SUPPLY DIVIDER
* both switch pairs must be on, so the divider stays open in power-down whatever clamp does
xmdp1 dv1 en_n avdd avdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdp2 dv2 clamp_n dv1 avdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrdt dv2 out vss rppd w=1u l=38u b=1
xrdb out dv3 vss rppd w=1u l=38u b=1
xmdn2 dv3 clamp dv4 vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmdn1 dv4 en vss vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* WIRE LOAD ESTIMATES
cw1 en vss 3f
cw2 bd_s vss 2f
cw3 src_s vss 5f
cw4 rp_d vss 2f
cw5 rp_s vss 2f
cw6 rn vss 3f
cw7 dv1 vss 2f
cw8 dv2 vss 2f
cw9 dv3 vss 2f
cw10 dv4 vss 2f
cw11 in vss 10f
cw12 out vss 20f
.ends output_stage
