level_shifter block bench: delays, power-up state and static current

.param tfast=10u tslow=1m

* SUPPLIES
* Separate avdd sources per instance so each current is read on its own. Instances 1 and 2
* ramp in 10 us, instances 3 and 4 in 1 ms. Instances 2 and 4 have no dvdd.
vdvdd dvdd 0 {dvdd}
vavdd1 avdd1 0 pwl 0 0 1u 0 {1u+tfast} {vdd}
vavdd2 avdd2 0 pwl 0 0 1u 0 {1u+tfast} {vdd}
vavdd3 avdd3 0 pwl 0 0 1u 0 {1u+tslow} {vdd}
vavdd4 avdd4 0 pwl 0 0 1u 0 {1u+tslow} {vdd}
* Instance 7 is set, then loses avdd for 1 us between 3 us ramps.
vavdd7 avdd7 0 pwl 0 0 1u 0 {1u+tfast} {vdd} 60u {vdd} 63u 0 64u 0 67u {vdd}

* SET AND RESET DRIVE
vset sets 0 pwl 0 0 30u 0 30.002u {dvdd} 32u {dvdd} 32.002u 0
vreset resets 0 pwl 0 0 40u 0 40.002u {dvdd} 42u {dvdd} 42.002u 0
rset sets seta 1k
rreset resets reseta 1k
xbset set1 seta dvdd 0 sg13g2_buf_1
xbreset reset1 reseta dvdd 0 sg13g2_buf_1

* INSTANCES
xls1 dvdd avdd1 0 set1 reset1 out1 outn1 level_shifter
xls2 0 avdd2 0 low2 low2 out2 outn2 level_shifter
xls3 dvdd avdd3 0 low3 low3 out3 outn3 level_shifter
xls4 0 avdd4 0 low4 low4 out4 outn4 level_shifter
xls7 dvdd avdd7 0 set1 low3 out7 outn7 level_shifter

* UNUSED INPUT DRIVERS
xbl2 low2 gnd2 0 0 sg13g2_buf_1
xbl3 low3 gnd3 dvdd 0 sg13g2_buf_1
xbl4 low4 gnd4 0 0 sg13g2_buf_1
rgnd2 gnd2 0 1k
rgnd3 gnd3 0 1k
rgnd4 gnd4 0 1k

* INPUT TRIP LEVEL
* xls5 is reset and xls6 set by a pulse at the start, and then one slow ramp raises set of the
* first and reset of the second to find the input level that overpowers the latch. The pulse,
* not a nodeset, decides the starting state, because with mismatch the operating point can
* land in the other one.
vavdd5 avdd5 0 {vdd}
vtrip trip 0 pwl(0 0 2u 0 67u 1.3)
vstart start 0 pwl(0 {dvdd} 1u {dvdd} 1.01u 0)
xls5 dvdd avdd5 0 trip start out5 outn5 level_shifter
xls6 dvdd avdd5 0 start trip out6 outn6 level_shifter

* LOADS
* out carries the widest trim switch gate, out_n an enable gate.
xlo1 0 out1 0 0 sg13_hv_nmos w=128u l=0.45u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xlo2 0 out2 0 0 sg13_hv_nmos w=128u l=0.45u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xlo3 0 out3 0 0 sg13_hv_nmos w=128u l=0.45u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xlo4 0 out4 0 0 sg13_hv_nmos w=128u l=0.45u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xlo7 0 out7 0 0 sg13_hv_nmos w=128u l=0.45u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xln7 0 outn7 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xln1 0 outn1 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xln2 0 outn2 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xln3 0 outn3 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xln4 0 outn4 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlo5 0 out5 0 0 sg13_hv_nmos w=128u l=0.45u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xlo6 0 out6 0 0 sg13_hv_nmos w=128u l=0.45u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u

.control
set num_threads=1

* TRIP LEVELS
* The ramp is 20 mV/us, slow against the latch, which flips in under 20 ns.
save avdd5 out5 out6 trip
tran 10n 67u
meas tran vfull5 find v(avdd5) at=1u
let vmid5 = vfull5/2
meas tran trip_set find v(trip) when v(out5)=$&vmid5 rise=1 from=2u
meas tran trip_reset find v(trip) when v(out6)=$&vmid5 fall=1 from=2u
echo "set_trip_v = $&trip_set"
echo "reset_trip_v = $&trip_reset"
destroy all

* TRANSIENT
save dvdd avdd1 set1 reset1 out1 out2 out3 out4 outn1 vavdd1#branch out7
tran 2n 1.06m 0 1u
meas tran vfull find v(avdd1) at=20u
let vmid = vfull/2
meas tran vlogic find v(dvdd) at=20u
let vin = vlogic/2

* POWER-UP STATE
meas tran pu_fast find v(out1) at=20u
meas tran pu_fast_nodvdd find v(out2) at=20u
meas tran pu_slow find v(out3) at=1.05m
meas tran pu_slow_nodvdd find v(out4) at=1.05m
echo "powerup_out_v = $&pu_fast"
echo "powerup_out_v = $&pu_fast_nodvdd"
echo "powerup_out_v = $&pu_slow"
echo "powerup_out_v = $&pu_slow_nodvdd"
meas tran pk_fast max v(out1) from=0 to=20u
meas tran pk_fast_nodvdd max v(out2) from=0 to=20u
meas tran pk_slow max v(out3) from=0 to=1.05m
meas tran pk_slow_nodvdd max v(out4) from=0 to=1.05m
let peak = max(max(pk_fast, pk_fast_nodvdd), max(pk_slow, pk_slow_nodvdd))
echo "powerup_peak_v = $&peak"

* AFTER A DROPOUT
* Set before the dropout, out must power up low again once avdd returns.
meas tran drop_held find v(out7) at=55u
meas tran drop_after find v(out7) at=80u
meas tran drop_peak max v(out7) from=63.5u to=80u
echo "dropout_held_v = $&drop_held"
echo "dropout_out_v = $&drop_after"
echo "dropout_peak_v = $&drop_peak"

* DELAYS
meas tran tset trig v(set1) val=$&vin rise=1 td=25u targ v(out1) val=$&vmid rise=1 td=25u
meas tran treset trig v(reset1) val=$&vin rise=1 td=35u targ v(out1) val=$&vmid fall=1 td=35u
let dset = tset*1e9
let dreset = treset*1e9
echo "delay_set_ns = $&dset"
echo "delay_reset_ns = $&dreset"

* HELD STATES
meas tran vhigh find v(out1) at=39u
meas tran vlow find v(out1) at=49u
meas tran ihigh avg i(vavdd1) from=36u to=39u
meas tran ilow avg i(vavdd1) from=46u to=49u
let nhigh = -1e9*ihigh
let nlow = -1e9*ilow
echo "held_high_v = $&vhigh"
echo "held_low_v = $&vlow"
echo "static_na = $&nhigh"
echo "static_na = $&nlow"
.endc
.end
