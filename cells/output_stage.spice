.subckt output_stage avdd vss in out bias clamp clamp_n en_n

* LOCAL ENABLE
xmie en en_n avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmne en en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SOURCE REFERENCE
* the bias sink stops in power-down, so the diode gate is also pulled to avdd here
xmpu bias en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbd bias bias bd_s avdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrbd avdd bd_s vss rppd w=0.5u l=38u b=1

* SOURCE GATE FILTER
* The source turns on about a microsecond after the bias, so that the servo has charged the
* Miller capacitor to the working gate level first.
xrsf bias sg vss rppd w=0.5u l=100u b=9
xcsf sg avdd cap_cmim w=41u l=41u

* FILTER BYPASS
* Once the clamp is released the filter is shorted, because a kick on sg would otherwise
* decay with its 1.4 us and the loop, with little gain at that rate, would pass it to out.
* It stays in place in power-down, so that sg keeps its level through a short drop of en.
xmfb1 fb clamp_local bias avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfb2 sg en_n fb avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CLASS-A OUTPUT
* In power-down a series switch stops the source and the gate switch leaves the device off,
* while sg and in keep their charge for microseconds. A short drop of en then leaves the
* Miller capacitor as it was, so out is not pulled off mid-supply through it.
xrsrc avdd src_s vss rppd w=6u l=38u b=1
xmss ss en_n src_s avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=9.2p ad=7.6p ps=50.08u pd=41.44u
xmsrc out sg ss avdd sg13_hv_pmos w=96u l=1u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
xmgs ng en in vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout out ng vss vss sg13_hv_nmos w=80u l=0.6u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* GATE HOLD IN POWER-DOWN
* in drains through 510 kohm, about 10 us with the Miller capacitor
xmgd ng en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgp gp en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrgp in gp vss rppd w=0.5u l=100u b=9

* GATE CEILING IN POWER-DOWN
* A supply ramp lifts in through the Miller capacitor to about 1 V, which the 510 kohm path
* keeps for microseconds, and the output device would then sink a few hundred microamperes
* at the next wake before the servo has its tail current. A diode of a fifth of the output
* device's width takes in to below its working level within a microsecond.
xmgc in in gc vss sg13_hv_nmos w=16u l=0.6u ng=4 as=3.4p ad=3.04p ps=20.36u pd=16.72u ; a fifth of xmout, same length
xmgcs gc en_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; on-resistance small beside the diode's

* SWITCH PHASES
* One local gate, servo_n = not (en and clamp), turns on the servo and both dividers, so each
* divider side has one switch and no series pair leaves a floating node in power-down (the
* operating point with dvdd absent failed on those nodes). servo_n and the inverter after it
* drive the top and bottom switches, which then open and close within a fraction of a
* nanosecond, clamp and en arriving with edges of several nanoseconds; a lag of 1.5 ns
* across the output divider moved out by 65 mV.
xmcp clamp_local clamp_n avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcn clamp_local clamp_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmap servo_n en avdd avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as the inverter it replaces, which drove the same PMOS switches
xmbp servo_n clamp_local avdd avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xman servo_n clamp_local sn vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; two in series pull down as one of 4 um
xmbn sn en vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmvp servo servo_n avdd avdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; drives the NMOS switches, 34 um of gate
xmvn servo servo_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CLAMP SERVO
* Forces out to the reference tap by driving in. The 40 uA tail lets it outdrive stage 2,
* which sinks or sources up to about 8 uA while clamped.
xmtl tl_d bias tl_s avdd sg13_hv_pmos w=64u l=1u ng=16 as=13.76p ad=12.16p ps=86.88u pd=70.08u
xrtl avdd tl_s vss rppd w=4u l=38u b=1
xmts tail servo_n tl_d avdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsa sa out tail tail sg13_hv_pmos w=320u l=1u ng=32 as=65.6p ad=60.8p ps=404.2u pd=335.2u
xmsb so ref tail tail sg13_hv_pmos w=320u l=1u ng=32 as=65.6p ad=60.8p ps=404.2u pd=335.2u
xmma sa sa vss vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmmb so sa vss vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* SERVO OUTPUT SWITCH
* Opens at release. The servo's tail and well keep their charge for microseconds after the
* tail switch opens, and without this switch that charge leaks into in and pulls out by
* about 1 mV while it settles.
xmso in servo so vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tens of mV at the 40 uA tail

* REFERENCE AND SERVO REST
* While the servo is off (released, or in power-down), ref, the servo's tail and its output
* are held at vss. Left floating they reach a level only through leakage, and the operating
* point of the running amplifier failed at -40 C (ref at tt, the tail and output at ss).
xmrr ref servo_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, ref carries no current
xmtr tail servo_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, the tail switch is off
xmor so servo_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, the output switch is off

* REFERENCE DIVIDER
* 25 kohm at the tap, so that the kick of the servo tail through the pair's gate capacitance
* on ref dies in tens of nanoseconds
xmrp rf2 servo_n avdd avdd sg13_hv_pmos w=20u l=0.45u ng=2 as=4.4p ad=3.4p ps=27.36u pd=20.68u
xrrt rf2 ref vss rppd w=0.5u l=100u b=0
xrrb ref rf3 vss rppd w=0.5u l=100u b=0
xmrn rf3 servo vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* OUTPUT DIVIDER
* 1.7 kohm to mid-supply holds out while the servo charges the Miller capacitor at the start
* of a wake, before the output device conducts. Both dividers follow servo_n, which needs en
* as well as the clamp, so they stay open in power-down whatever clamp does.
xmop op2 servo_n avdd avdd sg13_hv_pmos w=60u l=0.45u ng=6 as=12.6p ad=10.2p ps=76.2u pd=62.04u
xrot op2 out vss rppd w=4u l=27u b=1
xrob out on2 vss rppd w=4u l=27u b=1
xmon on2 servo vss vss sg13_hv_nmos w=20u l=0.45u ng=2 as=4.4p ad=3.4p ps=27.36u pd=20.68u

* WIRE LOAD ESTIMATES
cw1 en vss 3f
cw2 bd_s vss 2f
cw3 src_s vss 5f
cw4 sg vss 5f
cw5 ss vss 5f
cw6 ng vss 5f
cw7 gp vss 2f
cw28 gc vss 2f
cw8 clamp_local vss 3f
cw24 servo_n vss 5f
cw25 servo vss 5f
cw29 sn vss 2f
cw26 fb vss 2f
cw9 tl_s vss 2f
cw10 tl_d vss 2f
cw11 tail vss 5f
cw12 sa vss 3f
cw27 so vss 3f
cw13 ref vss 5f
cw15 rf2 vss 2f
cw16 rf3 vss 2f
cw19 op2 vss 2f
cw21 on2 vss 2f
cw22 in vss 10f
cw23 out vss 20f
.ends output_stage
