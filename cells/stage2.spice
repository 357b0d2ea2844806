.subckt stage2 avdd vss inp inn out vout bias

* TAIL REFERENCE AND MIRRORS
* every PMOS finger is 2u/2u at 0.5 uA with 0.4 V across its rppd
xmpd bias bias pd_s avdd sg13_hv_pmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xrpd avdd pd_s vss rppd w=0.5u l=51u b=5
xmtp sp bias tp_s avdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xrtp avdd tp_s vss rppd w=0.5u l=48u b=3
xmtn sn bias tn_s avdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xrtn avdd tn_s vss rppd w=0.5u l=48u b=3
xmtc vcas bias tc_s avdd sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrtc avdd tc_s vss rppd w=0.5u l=48u b=15

* INPUT PAIR
* wells tied to their own sources to remove the body effect
xmp1 dp inp sp sp sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmp2 out inn sn sn sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrs sp sn vss rppd w=0.5u l=38u b=9

* CASCODE MIRROR LOAD
xmc1 dp vcas m1d vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmm1 m1d dp m1s vss sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=16.36u pd=12.76u
xrm1 m1s vss vss rppd w=1u l=36u b=3
xmc2 out vcas m2d vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmm2 m2d dp m2s vss sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=16.36u pd=12.76u
xrm2 m2s vss vss rppd w=1u l=36u b=3

* CASCODE BIAS
* the rppd under the diode sets the mirror drains near 0.36 V at 27 C
xmcb vcas vcas cb_s vss sg13_hv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrcb cb_s vss vss rppd w=0.5u l=57.6u b=11

* OUTPUT AND MILLER COMPENSATION
xrz out cz vss rppd w=2u l=8.5u
xcc1 cz vout cap_cmim w=57.7u l=57.7u
xcc2 cz vout cap_cmim w=57.7u l=57.7u
xcc3 cz vout cap_cmim w=57.7u l=57.7u
xcc4 cz vout cap_cmim w=57.7u l=57.7u

* WIRE LOAD ESTIMATES
cw1 pd_s vss 2f
cw2 tp_s vss 2f
cw3 tn_s vss 2f
cw4 tc_s vss 2f
cw5 sp vss 5f
cw6 sn vss 5f
cw7 dp vss 5f
cw8 m1d vss 2f
cw9 m2d vss 2f
cw10 m1s vss 2f
cw11 m2s vss 2f
cw12 vcas vss 5f
cw13 cb_s vss 2f
cw14 out vss 10f
cw15 cz vss 10f
.ends stage2
