anntrim follower loop gain and phase for the datasheet, 10 pF and 20 kohm to mid-supply
.include $ROOT/cells/anntrim.spice
.include $ROOT/benches/drive.spice

* SUPPLIES AND INPUT
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcode code 0 0
vsrc src 0 1.5
rsrc src inp 1k

* LOOP BREAK
* As in the stability bench: the inductor closes the follower at DC, the test signal enters at inn.
lbreak out inn 1g
cinject test inn 1
vtest test 0 dc 0 ac 1

* AMPLIFIER WITH LOAD
xamp avdd dvdd 0 inp inn out ready_n bias_en bias_en_n clamp clamp_n
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0 anntrim_analog
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}
xdrive dvdd 0 code bias_en bias_en_n clamp clamp_n
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0 trim_drive

* Conditions the badly scaled AC matrix of the broken loop, as in the stability bench.
.option rshunt=1e12

.control
set num_threads=1
save out inn
ac dec 40 1 100meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_deg
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let margin = 180 + phase_deg
let unity_mhz = unity_hz/1e6
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&margin"
.endc
.end
