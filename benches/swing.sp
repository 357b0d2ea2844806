anntrim output swing: inverting amplifier of gain -1 about 1.5 V with the stated load
.include $ROOT/cells/anntrim.spice
.include $ROOT/benches/drive.spice

* SUPPLIES AND INPUT
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcode code 0 0
vref ref 0 1.5
rref ref inp 1k
vin src 0 1.5
rin src inn 100k
rfb inn out 100k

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
save out inp inn mid
dc vin 0 3 5m
let error = v(inp)-v(inn)
let target = v(mid)[0]

* MID-SUPPLY POINT
let points = length(out)
let middle = 0
let index = 0
while index < points
  if abs(out[index] - target) < abs(out[middle] - target)
    let middle = index
  end
  let index = index + 1
end
let reference = error[middle]

* WALK OUT BOTH WAYS
* The range ends at the first point whose input error has moved by more than 0.3 mV.
let low = middle
let moving = 1
while moving
  let moving = 0
  if low > 0
    if abs(error[low - 1] - reference) <= 0.3m
      let low = low - 1
      let moving = 1
    end
  end
end
let high = middle
let moving = 1
while moving
  let moving = 0
  if high < points - 1
    if abs(error[high + 1] - reference) <= 0.3m
      let high = high + 1
      let moving = 1
    end
  end
end
let top = out[low]
let bottom = out[high]
if top < bottom
  let top = out[high]
  let bottom = out[low]
end
let vpp = top - bottom
echo "high_v = $&top"
echo "low_v = $&bottom"
echo "vpp = $&vpp"
.endc
.end
