stage2 and output stage, open-loop gain and loop estimate

* SUPPLIES
va avdd 0 {vdd}
vd dvdd 0 {dvdd}
rdl dvdd 0 1meg
vmid vmid 0 {vdd/2}

* BIAS STAND-IN
* constant-gm sinks: PTAT over the rppd sheet resistance, 2.5 uA and 5 uA at tt
.param iref_tt=38.8u
xrref rref 0 0 rppd w=1u l=100u
vref rref 0 1
bs2 ib_s2 0 i = 2.5u*(temper+273.15)/300.15*(-i(vref))/{iref_tt}
bs3 ib_out 0 i = 5u*(temper+273.15)/300.15*(-i(vref))/{iref_tt}

* DIFFERENTIAL SOURCE AND SERVO
* common mode 0.6 V at 27 C, PTAT like the first-stage outputs
bcm cm 0 v = 0.6*(temper+273.15)/300.15
vac acn 0 dc 0 ac 1
ep1 p1 cm srv 0 0.5
ep2 srcp p1 acn 0 0.5
en1 n1 cm srv 0 -0.5
en2 srcn n1 acn 0 -0.5
* the servo sets out for the operating point and is open at every frequency of the AC run
voff tgt vmid 0
esv sv1 0 out tgt 1000
rsv sv1 srv 1
csv srv 0 1e12

* FIRST-STAGE STAND-IN
* 60 kohm loads and 0.4 pF of pair and switch drain capacitance per side
xrsp srcp d1p 0 rppd w=0.5u l=23u b=4
xrsn srcn d1n 0 rppd w=0.5u l=23u b=4
cdp d1p 0 0.4p
cdn d1n 0 0.4p

* DEVICE UNDER TEST
xs2 avdd 0 d1p d1n g3 out ib_s2 stage2
xout avdd 0 g3 out ib_out clamp clamp_n en_n output_stage
vcl clampd 0 0
vcln clamp_nd 0 {vdd}
ven en_nd 0 0
rcl clampd clamp 1k
rcln clamp_nd clamp_n 1k
ren en_nd en_n 1k

* LOAD
rl out vmid 20k
cl out vmid 10p

* TRANSCONDUCTANCE COPY
* a second stage2 whose output and Miller node are held at the DC levels of the first
vagm avdd_gm 0 {vdd}
xgm avdd_gm 0 gp gn gx vx ib_gm stage2
bsg ib_gm 0 i = 2.5u*(temper+273.15)/300.15*(-i(vref))/{iref_tt}
egp gp 0 d1p 0 1
egn gn 0 d1n 0 1
eg3 g3b 0 g3 0 1
rg3 g3b g3l 1
cg3 g3l 0 1e12
egx gx 0 g3l 0 1
eo ob 0 out 0 1
ro ob ol 1
co ol 0 1e12
evx vx 0 ol 0 1

.control
set num_threads=1
save v(out) v(g3) v(d1p) v(d1n) v(acn) v(srv) v(xs2.m2d) i(egx) i(va)
let a1 = 14.5

* OUT AT MID-SUPPLY
alter voff dc = 0
op
let offset = v(srv)*1000
echo "offset_s2_mv = $&offset"
let ivdd = -i(va)*1e6
echo "supply_ua = $&ivdd"
echo "vg3_v = $&v(g3)"
ac dec 20 0.1 100meg
let vin2 = v(d1p) - v(d1n)
let gm2 = mag(i(egx)/vin2)
let a2 = mag(v(g3)/vin2)
let gm2us = gm2[0]*1e6
let routm = a2[0]/gm2[0]*1e-6
let a23 = db(v(out)[0]/vin2[0])
echo "gm2_us = $&gm2us"
echo "rout_mohm = $&routm"
echo "a23_db = $&a23"
let a3 = db(v(out)[0]/v(g3)[0])
echo "a3_db = $&a3"
let lg = -a1*v(out)/v(acn)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugb when lgdb=0
meas ac phase_ugb find lgph at=ugb
let ugbm = ugb/1e6
let pm = 180 + phase_ugb
echo "ugb_mhz = $&ugbm"
echo "pm_deg = $&pm"
let lg16 = -16*v(out)/v(acn)
let lg16db = db(lg16)
meas ac ugb16 when lg16db=0
meas ac phase_ugb16 find lgph at=ugb16
let pm16 = 180 + phase_ugb16
echo "pm_a16_deg = $&pm16"

* OUT AT MID-SUPPLY PLUS 0.5 V
alter voff dc = 0.5
op
let vdsc = v(g3) - v(xs2.m2d)
echo "cascode_vds_v = $&vdsc"
echo "vg3_hi_v = $&v(g3)"
ac dec 20 0.1 1k
let vin2 = v(d1p) - v(d1n)
let a23 = db(v(out)[0]/vin2[0])
echo "a23_hi_db = $&a23"

* OUT AT MID-SUPPLY MINUS 0.5 V
alter voff dc = -0.5
op
ac dec 20 0.1 1k
let vin2 = v(d1p) - v(d1n)
let a23 = db(v(out)[0]/vin2[0])
echo "a23_lo_db = $&a23"
.endc
.end
