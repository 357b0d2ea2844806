anntrim input-referred noise spectrum with every device's share, follower with the stated load
.include $ROOT/cells/anntrim.spice
.include $ROOT/benches/drive.spice

* SUPPLIES AND INPUT
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcode code 0 0
vsrc src 0 1.5 ac 1
rsrc src inp 50

* FOLLOWER WITH LOAD
xamp avdd dvdd 0 inp out out ready_n bias_en bias_en_n clamp clamp_n
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0 anntrim_analog
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}
xdrive dvdd 0 code bias_en bias_en_n clamp clamp_n
+ lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0
+ rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0 trim_drive

.control
set num_threads=1
noise v(out) vsrc dec 10 10 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt all
let index = 30
let input_nv = inoise_spectrum[index]*1e9
let hz = frequency[index]
echo "frequency_hz = $&hz"
echo "input_nv = $&input_nv"
.endc
.end
