phase generator with comparator, feedback flip-flops and the second DAC latch

.param tperiod={1/fclk}
.csparam supply={vdd}
.csparam period={1/fclk}

* supplies, one per block for its current
vss vss 0 0
vdda vdd 0 {vdd}
vddph vddph 0 {vdd}
vddcmp vddcmp 0 {vdd}
vddff vddff 0 {vdd}
* the comparator is held in power-down for two cycles, so the time-out ends p1
vpd pd 0 pwl(0 0 1570n 0 1571n {vdd} 1940n {vdd} 1941n 0)

* clock: runs from the start, stopped low near the end
vclk csrc 0 pulse(0 {vdd} 0 1n 1n {tperiod/2-1n} {tperiod})
vrun crun 0 pwl(0 {vdd} 2750n {vdd} 2751n 0)
xgate cgate csrc crun vdd vss sg13g2_and2_1
xclk clk cgate vdd vss sg13g2_buf_4
xwclk clk vss cparasitic c=30f

* clk_en: idle, then ten cycles, then idle again from inside a p2
vensrc ensrc 0 pwl(0 0 440n 0 441n {vdd} 2500n {vdd} 2501n 0)
xen clk_en ensrc vdd vss sg13g2_buf_4

* bias currents from the macro's bias block; the phase generator's line stops near the end, as
* the block's would in power-down, and a second block keeps the comparator's running
vben ben 0 pwl(0 {vdd} 2800n {vdd} 2801n 0)
xbias ben vdd vdd vdd ibp vdd vss bias
vbenc benc 0 {vdd}
xbiasc benc vdd vdd ibc vdd vdd vss bias

* second integrator outputs through 1 kohm, a new differential each cycle
vdiff dsrc 0 pwl(0 0 401n 0 411n 20m 791n 20m 801n -20m 987n -20m 997n 5m
+ 1182n 5m 1192n -3m 1377n -3m 1387n 1m 1572n 1m 1582n 0 1963n 0 1973n -10m
+ 2158n -10m 2168n 2m 2354n 2m 2364n -1m 2549n -1m 2559n 30m)
bap ap 0 v = 0.55 + v(dsrc) / 2
ban an 0 v = 0.55 - v(dsrc) / 2
rap ap inp 1k
ran an inn 1k
xwinp inp vss cparasitic c=50f
xwinn inn vss cparasitic c=50f

* blocks
xph clk clk_en done p1 p1b p2 p2b latch ibp vddph vss phase_gen
xcmp inp inn outp outn done latch ibc pd vddcmp vss comparator
xff1 outp q1 q1b p1b p1 vddff vss feedback_ff
xff2 q1 q2 q2b p1 p1b vddff vss feedback_ff
xlat q1 lq lqb p2 p2b vddff vss feedback_latch

* second DAC plate of one side, 0.25 pF to the summing node
xdp1 plate lqb p1 p1b vrefp vrefn vdd vss dac_branch
xdp2 plate lq p2 p2b vrefp vrefn vdd vss dac_branch
xcdac plate sum cap_cmim w=12.9u l=12.9u
vsum sum 0 0.1

* references from 50 ohm onto 20 pF of decoupling
vrp vrpsrc 0 {vrefp}
vrn vrnsrc 0 {vrefn}
rrp vrpsrc vrefp 50
rrn vrnsrc vrefn 50
xcrp vrefp vss cap_cmim w=115u l=115u
xcrn vrefn vss cap_cmim w=115u l=115u

* the rest of each phase's switch gates and wiring, about 200 fF in all
xwp1 p1 vss cparasitic c=150f
xwp1b p1b vss cparasitic c=150f
xwp2 p2 vss cparasitic c=150f
xwp2b p2b vss cparasitic c=150f
xwlat latch vss cparasitic c=30f
xwdone done vss cparasitic c=30f
xwout outp vss cparasitic c=20f
xwoutn outn vss cparasitic c=20f
xwq1 q1 vss cparasitic c=30f
xwq2 q2 vss cparasitic c=50f
xwq2b q2b vss cparasitic c=50f
xwlq lq vss cparasitic c=20f
xwlqb lqb vss cparasitic c=20f

.control
set num_threads=1
save v(clk) v(clk_en) v(p1) v(p1b) v(p2) v(p2b) v(latch) v(done) v(outp) v(q1) v(lq) v(plate) v(dsrc) i(vddph) i(vddcmp) i(vddff)
tran 0.1n 3000n

let half = supply/2
let lo = 0.1 * supply
let hi = 0.9 * supply
let end_worst = 0
let width_least = 1e9
let decided_least = 1e9
let timeout_least = 1e9
let gap_least = 1e9
let move_worst = 0
let latch_flips = 0
let edge_worst = 0
let errors = 0
let missing = 0
let timeouts = 0
let after_done = 1e9

* cycles 3 to 11; clk falls half a period after each rise
let k = 3
repeat 9
  let trise = k * period
  let tfall = trise + period / 2
  let t0 = trise - 2n
  let t1 = tfall - 5n
  let tcf = -1
  let tp1s = -1
  let tpe = -1
  let tp2r = -1
  let tp2f = -1
  let tp1r = -1
  let tpe90 = -1
  let tpb10 = -1
  meas tran tp1s when v(p1)=$&half rise=1 td=$&t0
  meas tran tcf when v(clk)=$&half fall=1 td=$&t1
  meas tran tpe when v(p1)=$&half fall=1 td=$&tcf
  meas tran tpe90 when v(p1)=$&hi fall=1 td=$&tcf
  meas tran tpb10 when v(p1b)=$&lo rise=1 td=$&tcf
  meas tran tp2r when v(p2)=$&half rise=1 td=$&tpe
  meas tran tp2f when v(p2)=$&half fall=1 td=$&tp2r
  meas tran tp1r when v(p1)=$&half rise=1 td=$&tp2f
  if tcf < 0 | tp1s < 0 | tpe < 0 | tp2r < 0 | tp2f < 0 | tp1r < 0 | tpe90 < 0 | tpb10 < 0
    let missing = missing + 1
  end

  let p1end = (tpe - tcf) * 1e9
  let p2width = (tp2f - tp2r) * 1e9
  let gapa = (tp2r - tpe) * 1e9
  let gapb = (tp1r - tp2f) * 1e9
  if p1end > end_worst
    let end_worst = p1end
  end
  let tdone = -1
  meas tran tdone when v(done)=$&half rise=1 td=$&tcf
  if tdone > tcf & tdone < tpe
    let delay = (tpe - tdone) * 1e9
    if delay < after_done
      let after_done = delay
    end
    if p2width < decided_least
      let decided_least = p2width
    end
  else
    let timeouts = timeouts + 1
    if p2width < timeout_least
      let timeout_least = p2width
    end
  end
  if p2width < width_least
    let width_least = p2width
  end
  if gapa < gap_least
    let gap_least = gapa
  end
  if gapb < gap_least
    let gap_least = gapb
  end

  * second DAC plate still from 10 ns into p1 until p1 or p1b starts to move
  * The window stops there because the switches that open at the end of p1 step
  * the floating plate by their own feedthrough, which is no bit change.
  let tw = tp1s + 10n
  let tpe90 = min(tpe90, tpb10)
  meas tran pref find v(plate) at=$&tw
  meas tran pmax max v(plate) from=$&tw to=$&tpe90
  meas tran pmin min v(plate) from=$&tw to=$&tpe90
  let move = 1000 * max(abs(pmax - pref), abs(pref - pmin))
  if move > move_worst
    let move_worst = move
  end

  * the DAC2 latch keeps its bit from p1 start until p2 opens it
  meas tran lq0 find v(lq) at=$&tp1s
  meas tran lmax max v(lq) from=$&tp1s to=$&tp2r
  meas tran lmin min v(lq) from=$&tp1s to=$&tp2r
  if (lq0 > half & lmin < half) | (lq0 < half & lmax > half)
    let latch_flips = latch_flips + 1
  end

  * decision taken by FF1, checked against the input where it is not zero
  let tq = tp2r + 5n
  meas tran vin find v(dsrc) at=$&tcf
  meas tran vq find v(q1) at=$&tq
  if abs(vin) > 0.5m
    if (vin > 0 & vq < half) | (vin < 0 & vq > half)
      let errors = errors + 1
    end
  end
  echo "cycle $&k p1 ends $&p1end ns after clk fall, p2 $&p2width ns, gaps $&gapa $&gapb ns, plate moves $&move mV, input $&vin V, q1 $&vq V"
  let k = k + 1
end

* edges of the phase drivers, one cycle
let ta = 5 * period - 2n
meas tran r10 when v(p1)=$&lo rise=1 td=$&ta
meas tran r90 when v(p1)=$&hi rise=1 td=$&ta
meas tran f90 when v(p1)=$&hi fall=1 td=$&ta
meas tran f10 when v(p1)=$&lo fall=1 td=$&ta
meas tran s10 when v(p2)=$&lo rise=1 td=$&ta
meas tran s90 when v(p2)=$&hi rise=1 td=$&ta
meas tran g90 when v(p2)=$&hi fall=1 td=$&ta
meas tran g10 when v(p2)=$&lo fall=1 td=$&ta
let edge_worst = 1e9 * max(max(r90 - r10, f10 - f90), max(s90 - s10, g10 - g90))

* idle before and after the enabled cycles
meas tran ip1a min v(p1) from=100n to=430n
meas tran ip2a max v(p2) from=100n to=430n
meas tran ilta max v(latch) from=100n to=430n
meas tran ip1b min v(p1) from=2515n to=3000n
meas tran ip2b max v(p2) from=2515n to=3000n
meas tran iltb max v(latch) from=2515n to=3000n
let idle_p1 = min(ip1a, ip1b) / supply
let idle_p2 = max(ip2a, ip2b) / supply
let idle_latch = max(ilta, iltb) / supply

* response to clk_en falling inside p2
meas tran ten when v(clk_en)=$&half fall=1 td=2450n
meas tran tp2off when v(p2)=$&half fall=1 td=$&ten
meas tran tp1on when v(p1)=$&half rise=1 td=$&ten
let idle_response = 1e9 * max(tp2off - ten, tp1on - ten)

* supply currents over the enabled cycles, and idle with no bias and clk low
let ta = 3 * period
let tb = 13 * period
meas tran iph avg i(vddph) from=$&ta to=$&tb
meas tran icmp avg i(vddcmp) from=$&ta to=$&tb
meas tran iff avg i(vddff) from=$&ta to=$&tb
meas tran iidle avg i(vddph) from=2900n to=3000n
let idd_phase_ua = -iph * 1e6
let idd_comparator_ua = -icmp * 1e6
let idd_flipflops_ua = -iff * 1e6
let idle_phase_na = -iidle * 1e9

echo "missing_edges = $&missing"
echo "bit_errors = $&errors"
echo "dac2_latch_flips = $&latch_flips"
echo "timeout_cycles = $&timeouts"
if missing = 0
  echo "p1_end_ns = $&end_worst"
  echo "p2_width_ns = $&width_least"
  * conversion runs on the decided p2, the time-out p2 only with the comparator powered down
  if timeouts < 9
    echo "p2_decided_min_ns = $&decided_least"
  end
  if timeouts > 0
    echo "p2_timeout_ns = $&timeout_least"
  end
  echo "gap_ns = $&gap_least"
  echo "dac2_plate_move_mv = $&move_worst"
end
echo "edge_ns = $&edge_worst"
echo "done_to_p1_end_ns = $&after_done"
echo "idle_p1 = $&idle_p1"
echo "idle_p2 = $&idle_p2"
echo "idle_latch = $&idle_latch"
echo "idle_response_ns = $&idle_response"
echo "idd_phase_ua = $&idd_phase_ua"
echo "idd_comparator_ua = $&idd_comparator_ua"
echo "idd_flipflops_ua = $&idd_flipflops_ua"
echo "idle_phase_na = $&idle_phase_na"
.endc

.end
