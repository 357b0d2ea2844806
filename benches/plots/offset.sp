anntrim offset against code for the datasheet, whole amplifier as a follower
.include $ROOT/cells/anntrim.spice
.include $ROOT/benches/drive.spice

* SUPPLIES AND INPUT
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcode code 0 0
vsrc src 0 1.5
rsrc src inp 1k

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
* KLU, because the default sparse solver spends most of the run factoring this netlist
option klu
save out src
* Every code is read at its integer point, the second of its two half-code points,
* for the reason given in the trim bench.
dc vcode -31 31 0.5
let offset_mv = 1000*(v(out)-v(src))
set wr_singlescale
set wr_vecnames
wrdata offset.txt offset_mv
let range = offset_mv[124] - offset_mv[0]
echo "span_mv = $&range"
.endc
.end
