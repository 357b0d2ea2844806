input_stage block bench: offset at every trim code

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* BIAS SINK
* Stand-in for the ib_in output of the bias block.
iref avdd nref 2.5u
xmr nref nref 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xms bias nref 0 0 sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* INPUT
vcm cm 0 1.5
vdif dif cm dc 0 ac 1
einp ip cm dif cm 0.5
einn in cm dif cm -0.5
rinp ip inp 1k
rinn in inn 1k

* TRIM GATES
vgl5 gl5 0 0
vgl4 gl4 0 0
vgl3 gl3 0 0
vgl2 gl2 0 0
vgl1 gl1 0 0
vgl0 gl0 0 0
vgr5 gr5 0 0
vgr4 gr4 0 0
vgr3 gr3 0 0
vgr2 gr2 0 0
vgr1 gr1 0 0
vgr0 gr0 0 0
rgl5 gl5 sl5 1k
rgl4 gl4 sl4 1k
rgl3 gl3 sl3 1k
rgl2 gl2 sl2 1k
rgl1 gl1 sl1 1k
rgl0 gl0 sl0 1k
rgr5 gr5 sr5 1k
rgr4 gr4 sr4 1k
rgr3 gr3 sr3 1k
rgr2 gr2 sr2 1k
rgr1 gr1 sr1 1k
rgr0 gr0 sr0 1k

* The extracted core renumbers its devices, so the currents come from ammeters here.
vtail vss 0 0   $ every load current, the tail current
xdut avdd vss inp inn outp outn bias sl5 sl4 sl3 sl2 sl1 sl0 sr5 sr4 sr3 sr2 sr1 sr0 input_stage

* STAGE-2 INPUT STAND-IN
vs2 s2 0 1.6
xlp s2 outp s2 s2 sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=44.68u pd=20.38u
xln s2 outn s2 s2 sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=44.68u pd=20.38u

evo vo 0 outp outn 1

.control
set num_threads=1
let supply = @vavdd[dc]
save vo

* OPERATING POINT AT CODE 0
alter vgl5 dc = supply
alter vgr5 dc = supply
save vo outp outn vtail#branch @vavdd[i]
op
let itail = 1e6*vtail#branch
echo "tail_ua = $&itail"
let itotal = -1e6*@vavdd[i]
let vout_cm = (v(outp) + v(outn))/2
echo "supply_ua = $&itotal"
echo "out_cm_v = $&vout_cm"
set outcm = "$&vout_cm"
let rload = 2*vout_cm/vtail#branch
set rload = "$&rload"
destroy all

* FIRST-STAGE POLE
save vo
ac dec 20 10k 1g
let gdb = vdb(vo)
meas ac gdc find gdb at=10k
let g3 = gdc - 3
meas ac fpole when gdb=$&g3
let pole = fpole/1e6
let cdrain = 1e12/(2*pi*fpole*$rload)
echo "pole1_mhz = $&pole"
echo "cdrain_pf = $&cdrain"
destroy all

* TAIL HEADROOM AT THE TOP OF THE COMMON MODE
alter vcm dc = 1.7
save v(xdut.tail) v(bias) vtail#branch
op
let itail = 1e6*vtail#branch
echo "tail_top_ua = $&itail"
let vsd_tail = supply - v(xdut.tail)
let vsg_mirror = supply - v(bias)
echo "tail_vsd_v = $&vsd_tail"
echo "mirror_vsg_v = $&vsg_mirror"
destroy all
alter vcm dc = 1.5

* OFFSET AT EVERY CODE
save vo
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
  dc vdif -24m 24m 0.25m
  meas dc xbal when vo=0
  let vbal[c+31] = xbal
  if c = 0
    let xhi = xbal + 1m
    let xlo = xbal - 1m
    meas dc vhi find vo at=$&xhi
    meas dc vlo find vo at=$&xlo
    let gain = (vhi - vlo)/2m
    echo "a1 = $&gain"
    * I/gm as the load voltage over A1. The pair's output resistance makes it read about 2 % high.
    let iogm = 1000*$outcm/gain
    echo "iogm_mv = $&iogm"
  end
  destroy
  let c = c + 1
end

* STEPS AND RANGE
let vos = -1000*vbal
let step = vos[1,62] - vos[0,61]
let step_min = vecmin(step)
let step_max = vecmax(step)
let step_mid = step[31]
let reversal = 0
let i = 0
while i < 62
  if step[i] <= 0
    let reversal = reversal + 1
  end
  let i = i + 1
end
let range_pos = abs(vos[62] - vos[31])
let range_neg = abs(vos[0] - vos[31])
let vos0 = vos[31]
echo "offset_c0_mv = $&vos0"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "step_mid_mv = $&step_mid"
echo "range_pos_mv = $&range_pos"
echo "range_neg_mv = $&range_neg"
echo "reversals = $&reversal"
.endc
.end
