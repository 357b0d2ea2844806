input_stage trim steps: offset of the drawn core at each of the 63 codes, fed by the bias block and loaded by stage 2
.include $ROOT/cells/bias.spice
.include $ROOT/cells/stage2.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid mid 0 {vdd/2}

* BIAS
* en and en_n come from level shifters on avdd in the chip.
ven en 0 {vdd}
ven_n en_n 0 0
xbias avdd dvdd 0 en en_n ib_in ib_s2 ib_out ready_bias bias
vout_sink ib_out avdd 0

* INPUT
vcm cm 0 1.5
vdif dif 0 0
einp inp cm dif 0 0.5
einn inn cm dif 0 -0.5

* TRIM GATES
vgl5 sl5 0 0
vgl4 sl4 0 0
vgl3 sl3 0 0
vgl2 sl2 0 0
vgl1 sl1 0 0
vgl0 sl0 0 0
vgr5 sr5 0 0
vgr4 sr4 0 0
vgr3 sr3 0 0
vgr2 sr2 0 0
vgr1 sr1 0 0
vgr0 sr0 0 0

xdut avdd 0 inp inn outp outn ib_in sl5 sl4 sl3 sl2 sl1 sl0 sr5 sr4 sr3 sr2 sr1 sr0 input_stage

* STAGE 2 AS THE LOAD
* outn falls as inp rises, so it drives stage 2's positive input as in the chip.
xs2 avdd 0 outn outp g3 mid ib_s2 stage2

evo vo 0 outp outn 1

.control
set num_threads=1
* KLU, because the default sparse solver spends most of the run factoring this netlist
option klu
let supply = @vavdd[dc]
save vo

* OFFSET AT EVERY CODE
let vbal = vector(63)
let c = -31
while c <= 31
  let nl = 32 + c
  let nr = 32 - c
  let k = 0
  while k < 6
    let bl = floor(nl/2^k) - 2*floor(nl/2^(k+1))
    let br = floor(nr/2^k) - 2*floor(nr/2^(k+1))
    let vl = bl*supply
    let vr = br*supply
    alter vgl$&k dc = $&vl
    alter vgr$&k dc = $&vr
    let k = k + 1
  end
  * 1 mV points are enough, because the zero crossing is interpolated on a near-linear transfer
  dc vdif -24m 24m 1m
  meas dc xbal when vo=0
  let vbal[c+31] = xbal
  destroy
  let c = c + 1
end

* EVERY STEP
let vos = -1000*vbal
let index = 1
while index < 63
  let step = vos[index] - vos[index - 1]
  echo "step_mv = $&step"
  let index = index + 1
end
let range = abs(vos[62] - vos[0])
echo "span_mv = $&range"
.endc
.end
