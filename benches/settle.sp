first integrator settling under the second integrator as load
* The state is walked to its target by the input, then held while p2 replays it each cycle.
* p2 is stretched to 110 ns here so that a settling time past 80 ns can be seen.
.param tck={1/fclk} dv=0.54 nhold=4 nwalk=2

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
.include circuits/integrator2.spice

.control
set num_threads=1
let worst = 0
foreach case 1 2
  if $case = 2
    alterparam dv=0
    reset
  end
  tran 0.1n 2.4u 0 2n
  set wr_singlescale
  set wr_vecnames
  set numdgt=15
  wrdata settle_wave_{$case}.txt v(o1p) v(o1n) v(p2)
  * last p2 of the run
  meas tran tstart when v(p2)=0.6 rise=12
  meas tran tend when v(p2)=0.6 fall=12
  let tfin = tend - 1n
  meas tran vfp find v(o1p) at=tfin
  meas tran vfn find v(o1n) at=tfin
  meas tran vrp find v(o1p) at=tstart
  meas tran vrn find v(o1n) at=tstart
  echo "settle_vfinal_p = $&vfp"
  echo "settle_vfinal_n = $&vfn"
  echo "settle_vreset = $&vrp"
  * last time outside 0.1 % of the step from the reset level, on either side
  let errp = abs(v(o1p) - vfp) - 0.001*abs(vfp - vrp)
  let errn = abs(v(o1n) - vfn) - 0.001*abs(vfn - vrn)
  let tt = time
  let i = length(tt) - 1
  let tlast = 0
  while i > 0
    if tt[i] < tfin
      if errp[i] > 0
        let tlast = tt[i]
        break
      end
      if errn[i] > 0
        let tlast = tt[i]
        break
      end
    end
    let i = i - 1
  end
  let ts = (tlast - tstart)*1e9
  if ts > worst
    let worst = ts
  end
  echo "settle_case_ns = $&ts"
end
echo "settle_ns = $&worst"
.endc
.end
