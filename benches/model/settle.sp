first integrator under the second as load: settling error at the end of the shortest p2, Rin divider, reset levels, output common modes
* The state is walked away from zero by the input for two cycles and then held while p2 replays
* it each cycle. p2 is stretched to 110 ns, so its last nanosecond gives the settled value, and the
* output at p2_window after the start of p2 gives the error at the end of the real phase.
* p2_window comes from the phases run at the same corner.
.param tck={1/fclk} dv=0.54 nhold=4 nwalk=2
.csparam window={p2_window}

vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}

* input: on the references under hold, dv away from them for nwalk cycles, then back
vip ip 0 pwl(0 {vrefp} {nhold*tck} {vrefp} {nhold*tck+1n} {vrefp-dv} {(nhold+nwalk)*tck} {vrefp-dv} {(nhold+nwalk)*tck+1n} {vrefp})
vin in 0 pwl(0 {vrefn} {nhold*tck} {vrefn} {nhold*tck+1n} {vrefn+dv} {(nhold+nwalk)*tck} {vrefn+dv} {(nhold+nwalk)*tck+1n} {vrefn})
rsp ip inp 1k
rsn in inn 1k

* phases through kit buffers with real edges
vp1 p1s 0 pulse(0 {vdd} 0 0.5n 0.5n 80n {tck})
vp2 p2s 0 pulse(0 {vdd} 83n 0.5n 0.5n 110n {tck})
xb1 p1 p1s vdd 0 sg13g2_buf_8
xb2 p2 p2s vdd 0 sg13g2_buf_8
xb1b p1b p1 vdd 0 sg13g2_inv_8
xb2b p2b p2 vdd 0 sg13g2_inv_8
vhs hs 0 pwl(0 {vdd} {nhold*tck-5n} {vdd} {nhold*tck-4n} 0)
xbh hold hs vdd 0 sg13g2_buf_2
xbhb holdb hold vdd 0 sg13g2_inv_2
vpd pd 0 0
vd1 d1 0 {vdd}
vd1b d1b 0 0
* dac2 alternates so that the second integrator stays in range as a load
vd2 d2 0 pulse(0 {vdd} 90n 1n 1n {tck-2n} {2*tck})
vd2b d2b 0 pulse({vdd} 0 90n 1n 1n {tck-2n} {2*tck})
* bias from the macro's own bias block at the corner, as in the macro; unused outputs sink from vdd
vben ben 0 {vdd}
xbias ben ib1 ib2 vdd vdd vdd 0 bias

xi1 inp inn o1p o1n vrefp vrefn p1 p1b p2 p2b d1 d1b hold holdb ib1 pd vdd 0 integrator1
xi2 o1p o1n o2p o2n vrefp vrefn p1 p1b p2 p2b d2 d2b hold holdb ib2 pd vdd 0 integrator2

.control
set num_threads=1
save v(p1) v(p2) v(o1p) v(o1n) v(o2p) v(o2n) v(ip) v(in) v(vrefp) v(vrefn) v(xi1.ap) v(xi1.an)
tran 0.1n 1.64u 0 2n

* divider at the end of the last walking p2
meas tran twalk when v(p2)=0.6 fall=6
let tw = twalk - 1n
meas tran plate_p find v(xi1.ap) at=tw
meas tran plate_n find v(xi1.an) at=tw
meas tran source_p find v(ip) at=tw
meas tran source_n find v(in) at=tw
meas tran ref_p find v(vrefp) at=tw
meas tran ref_n find v(vrefn) at=tw
let divider = ((plate_p - ref_p) - (plate_n - ref_n)) / ((source_p - ref_p) - (source_n - ref_n))
echo "rin_divider = $&divider"

* replayed state: start, end of the real phase, settled
meas tran tstart when v(p2)=0.6 rise=8
meas tran tend when v(p2)=0.6 fall=8
let tfin = tend - 1n
let tcut = tstart + window
meas tran vrp find v(o1p) at=tstart
meas tran vrn find v(o1n) at=tstart
meas tran vcp find v(o1p) at=tcut
meas tran vcn find v(o1n) at=tcut
meas tran vfp find v(o1p) at=tfin
meas tran vfn find v(o1n) at=tfin
let error = ((vcp - vcn) - (vfp - vfn)) / ((vfp - vfn) - (vrp - vrn))
echo "reset_level_p = $&vrp"
echo "reset_level_n = $&vrn"
let state = vfp - vfn
echo "state_v = $&state"
echo "settling_error = $&error"

* common mode of each integrator's outputs at the end of its integrating phase
let cm1 = (vfp + vfn)/2
echo "out_cm1_v = $&cm1"
meas tran tint2 when v(p1)=0.6 fall=8
let tq = tint2 - 1n
meas tran vqp find v(o2p) at=tq
meas tran vqn find v(o2n) at=tq
let cm2 = (vqp + vqn)/2
echo "out_cm2_v = $&cm2"
.endc
.end
