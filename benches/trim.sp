anntrim trim sweep: offset of the whole amplifier at each of the 63 codes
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
* Half-code points let each code settle for a point before it is read, because the
* decoder's floor() gives the solver no derivative and the reading can lag by a point.
dc vcode -31 31 0.5
let sweep = 1000*(v(out)-v(src))
let offset = vector(63)
let index = 0
while index < 63
  let offset[index] = sweep[2*index]
  let index = index + 1
end

* RANGE FROM MIDSCALE
let range = abs(offset[62] - offset[31])
echo "range_mv = $&range"
let range = abs(offset[31] - offset[0])
echo "range_mv = $&range"

* EVERY STEP
* A step is taken in the direction that the whole range moves, so a reversal reads negative.
let direction = (offset[62] - offset[0])/abs(offset[62] - offset[0])
let reversals = 0
let index = 1
while index < 63
  let step = direction*(offset[index] - offset[index - 1])
  echo "step_mv = $&step"
  if step <= 0
    let reversals = reversals + 1
  end
  let index = index + 1
end
echo "reversals = $&reversals"
.endc
.end
