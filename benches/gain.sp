anntrim open-loop DC gain at mid-supply and mid-supply plus and minus 0.5 V
.include $ROOT/cells/anntrim.spice
.include $ROOT/benches/drive.spice
.param shift=0

* SUPPLIES AND INPUT
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcode code 0 0
vsrc src 0 1.5 ac 1
rsrc src inp 1k

* DC SERVO
* A 1 Gohm, 1 F loop sets the output at mid-supply plus shift and opens above 1 nHz.
vset out setp {vdd/2 + shift - 1.5}
rservo setp inn 1g
cservo inn 0 1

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

.control
set num_threads=1
* KLU, because the default sparse solver spends most of the run factoring this netlist
option klu
save out inp inn
foreach shift -0.5 0 0.5
  alterparam shift = $shift
  reset
  ac lin 1 0.1 0.1
  let dc_db = db(v(out)/(v(inp)-v(inn)))
  echo "dc_db = $&dc_db"
  destroy all
end
.endc
.end
