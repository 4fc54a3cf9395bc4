comparator input offset at mid common mode, by bisection on the differential input

.param vdf=0
.csparam supply={vdd}

* supplies
vss vss 0 0
vdda vdd 0 {vdd}
vpd pd 0 0

* one latch edge through a kit buffer
vlatch lsrc 0 pulse(0 {vdd} 20n 1n 1n 30n 200n)
xlb latch lsrc vdd vss sg13g2_buf_4
xwl latch vss cparasitic c=30f

* second integrator outputs through 1 kohm at 0.55 V common mode
vp sp 0 {0.55 + vdf/2}
vn sn 0 {0.55 - vdf/2}
rp sp inp 1k
rn sn inn 1k
xwp inp vss cparasitic c=50f
xwn inn vss cparasitic c=50f

* comparator with its flip-flop load; done only sets p1's end, so a wire stands in
* bias from the macro's own bias block at the corner, as in the macro; unused outputs sink from vdd
vben ben 0 {vdd}
xbias ben vdd vdd ibias vdd vdd vss bias
xdut inp inn outp outn done latch ibias pd vdd vss comparator
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwd done vss cparasitic c=30f
xff1 outp q qb vss vdd vdd vss feedback_ff

.control
set num_threads=1
save v(outp) v(outn)

* Each step is a fresh run from reset at one differential input. The first two
* steps check that the ends of the search range decide opposite ways. A later
* step still undecided 24 ns after the latch edge lies at the offset itself, so
* the search closes on it.
set lower = -0.3
set upper = 0.3
set good = 1
set k = 0
repeat 16
  if $k = 0
    set step = $lower
  end
  if $k = 1
    set step = $upper
  end
  if $k > 1
    let middle = ($lower + $upper) / 2
    set step = "$&middle"
  end
  alterparam vdf = $step
  reset
  tran 0.1n 45n
  let half = supply / 2
  let vhigh = -10
  let vlow = -10
  meas tran vhigh find v(outp) at=44n
  meas tran vlow find v(outn) at=44n
  if $k < 2
    if abs(vhigh - vlow) < half
      set good = 0
    end
    if $k = 0 & vhigh > vlow
      set good = 0
    end
    if $k = 1 & vhigh < vlow
      set good = 0
    end
  else
    if abs(vhigh - vlow) < half
      set lower = $step
      set upper = $step
    else
      if vhigh > vlow
        set upper = $step
      else
        set lower = $step
      end
    end
  end
  let next = $k + 1
  set k = "$&next"
  destroy all
end

let offset = 1000 * ($lower + $upper) / 2
echo "search_complete = $good"
if $good = 1
  echo "offset_mv = $&offset"
end
.endc

.end
