.subckt bias avdd dvdd vss en en_n ib_in ib_s2 ib_out ready_bias

* CONSTANT-GM CORE
xmp1 ngate pgate avdd avdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmp2 pgate pgate avdd avdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmn1 ngate ngate vss vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; weak inversion at 5 uA
xmn2a pgate ngate rsource vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; eight copies of xmn1
xmn2b pgate ngate rsource vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmn2c pgate ngate rsource vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmn2d pgate ngate rsource vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmn2e pgate ngate rsource vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmn2f pgate ngate rsource vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmn2g pgate ngate rsource vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmn2h pgate ngate rsource vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xrs rsource vss vss rppd w=1u l=64u b=0 ; 5 uA a branch at tt

* START-UP
* kick is cleared in power-down and charged by a copy of the core current, so the
* injector only conducts until the core runs. The capacitor keeps subthreshold
* current in the copy from closing the injector while the core is still near zero.
xmkc kick pgate avdd avdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1/16 of a branch
xmks kick_supply en_n avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmki ngate kick kick_supply avdd sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, limits the kick current
xmkr kick en_n vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck kick vss cap_cmim w=10u l=10u ; about 150 fF

* ENABLE
xmep pgate en avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen ngate en_n vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmer ready_bias en_n vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT SINKS
xmout ib_out ngate vss vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 5 uA
xmin ib_in ngate vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 2.5 uA
xms2 ib_s2 ngate vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 2.5 uA

* AVDD DETECTOR
* The threshold is two emitter-base drops of substrate PNPs under avdd plus a copy
* of the core current in rppd. The copy's I R is the core's gate-voltage difference,
* so it does not follow the sheet, and its rise with temperature cancels most of the
* PNPs' fall.
xmpt ptat pgate avdd avdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; full branch copy, keeps the rppd under 300 kohm
xrpt1 ptat ptat1 vss rppd w=0.5u l=64u b=0 ; nine segments, 1.3 V at tt
xrpt2 ptat1 ptat2 vss rppd w=0.5u l=64u b=0
xrpt3 ptat2 ptat3 vss rppd w=0.5u l=64u b=0
xrpt4 ptat3 ptat4 vss rppd w=0.5u l=64u b=0
xrpt5 ptat4 ptat5 vss rppd w=0.5u l=64u b=0
xrpt6 ptat5 ptat6 vss rppd w=0.5u l=64u b=0
xrpt7 ptat6 ptat7 vss rppd w=0.5u l=64u b=0
xrpt8 ptat7 ptat8 vss rppd w=0.5u l=64u b=0
xrpt9 ptat8 vss vss rppd w=0.5u l=64u b=0
xqa vss stack_mid avdd pnpMPA
xqb vss stack stack_mid pnpMPA ; its base current is all that flows into the sink
xmsk stack ngate vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.13 uA, 0.6 uA in the upper PNP

* Hysteresis. While avdd_low is high a second sink doubles the PNP currents, which
* raises the rising threshold by 2 UT ln 2 and keeps ready_n from chattering on a
* slow ramp.
* The switch sits above the sink, so that with the switch off the sink holds hyst_foot
* at vss instead of leaving it on leakage.
xmsw stack avdd_low hyst_foot vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsh hyst_foot ngate vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Comparator. In power-down avdd_ok is held at fail and ptat at vss. With ptat
* left floating the pair conducts backwards into the held output and the mirror
* draws about 0.5 uA at -40 C.
xmc1 cmp_mirror stack cmp_tail vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 mV sigma offset
xmc2 avdd_ok ptat cmp_tail vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcl1 cmp_mirror cmp_mirror avdd avdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcl2 avdd_ok cmp_mirror avdd avdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmct cmp_tail ngate vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 1/8 of a branch
xmah avdd_ok en_n vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmap ptat en_n vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlp avdd_low avdd_ok avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmln avdd_low avdd_ok vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DVDD DETECTOR
* dvdd only drives a gate here, so the detector takes no current from the logic supply
xmdp dvdd_low pgate avdd avdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdn dvdd_low dvdd dvdd_foot vss sg13_hv_nmos w=1.2u l=10u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; sets the 0.94 V threshold, long for matching
* held at fail in power-down with its pull-down path open
xmdns dvdd_foot en vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdh dvdd_low en avdd avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* START-UP QUALIFIER
* The detector references settle only once the core current is up, and for the
* first few hundred ns after enable they can read good on a low avdd. ready_bias
* is held at vss until kick has charged, which is after the injector has let go.
xmqp kick_n kick avdd avdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqn kick_n kick vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, trips late on the kick ramp

* READY GATE
xmrp ready_bias pgate avdd avdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrd ready_bias ready_bias vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmra ready_bias avdd_low vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrv ready_bias dvdd_low vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrk ready_bias kick_n vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOAD ESTIMATES
cw1 pgate vss 20f
cw2 ngate vss 30f
cw3 rsource vss 10f
cw4 kick vss 3f
cw5 kick_supply vss 2f
cw6 ptat vss 3f
cw7 avdd_ok vss 3f
cw8 avdd_low vss 3f
cw9 dvdd_low vss 3f
cw10 ready_bias vss 5f
cw11 dvdd_foot vss 1f
cw12 kick_n vss 3f
cw13 stack vss 3f
cw14 stack_mid vss 2f
cw15 cmp_mirror vss 2f
cw16 cmp_tail vss 2f
cw17 hyst_foot vss 1f
.ends bias
