clkgen: non-overlap, bottom-plate delay and swap retiming under the switch loads, both chop states

.include env.inc

.param period=488.28125n
.param first=300n

* supply ramps up first, so the retiming latches start from a real state
Vsup vsup 0 PWL(0 0 100n {vdd})

* clock, 2 ns edges, 50 % duty
Vclk clks 0 PULSE(0 {vdd} {first} 2n 2n 242.14n {period})
Rclk clks clk 50

* swap rises in phase 2 of cycle 1 and falls in phase 1 of cycle 3
Vswap swaps 0 PWL(0 0 {first+1.6*period} 0 {first+1.6*period+2n} {vdd}
+ {first+3.3*period} {vdd} {first+3.3*period+2n} 0)
Rswap swaps swap 1k

Xdut vdd 0 clk swap p1 p1b p2 p2b pvin pvinb pdac pdacb s sb leotrim_clkgen

* S3 and S4 gates, plus the comparator on p1
XL1 0 p1 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XL1B vdd p1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL2 0 p2 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XL2B vdd p2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcmp vdd 0 ref13 ref09 p1 q qb leotrim_comparator
Cq q 0 20f
Cqb qb 0 20f

* S1 gates
XLVN 0 pvin 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLVP vdd pvinb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* two NAND inputs each on pdac and pdacb
XLDN1 0 pdac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDN2 0 pdac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDP1 vdd pdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDP2 vdd pdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDBN1 0 pdacb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDBN2 0 pdacb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDBP1 vdd pdacb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDBP2 vdd pdacb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select and dout pass gates on s and sb, three of each polarity
XLSN 0 s 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLSP vdd s vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLSBN 0 sb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLSBP vdd sb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The comparator runs on the supply node with the generator, so idd_ua counts both.
.save v(vsup) v(clk) v(swap) v(s) v(p1) v(p1b) v(p2) v(p2b) v(pvin) v(pvinb) v(pdac) v(pdacb) i(Vsup)
.tran 0.05n {first+6*period} 0 0.1n

.control
run
let half = 0.5 * vecmax(v(vsup))
let low = 0.1 * vecmax(v(vsup))
let high = 0.9 * vecmax(v(vsup))
let period = 488.28125e-9
let first = 300e-9

* chop state of each cycle, s high in cycles 2 and 3
compose state values 0 0 1 1 0 0

let gapmin = 1
let gapmax = 0
let bottom = 1
let skew = 0
let wrong = 0
let before = 0
let srise = 0
let sfall = 0

foreach k 1 2 3 4 5
  let now = state[$k]
  let wrongnow = 0

  * delayed phases of the group that ends and of the group that starts
  if before eq 0
    set endlate = pdac
    set endlateb = pdacb
  else
    set endlate = pvin
    set endlateb = pvinb
  end
  if now eq 0
    set startlate = pvin
    set startlateb = pvinb
    set nextlate = pdac
    set nextlateb = pdacb
  else
    set startlate = pdac
    set startlateb = pdacb
    set nextlate = pvin
    set nextlateb = pvinb
  end

  * clk rises: the phase 2 group ends, the phase 1 group starts
  let from = first + $k * period - 5e-9
  let to = from + 60e-9
  meas tran fe WHEN v(p2)=$&half FALL=1 TD=$&from
  meas tran fec WHEN v(p2b)=$&half RISE=1 TD=$&from
  meas tran fl WHEN v($endlate)=$&half FALL=1 TD=$&from
  meas tran flc WHEN v($endlateb)=$&half RISE=1 TD=$&from
  meas tran re WHEN v(p1)=$&half RISE=1 TD=$&from
  meas tran rec WHEN v(p1b)=$&half FALL=1 TD=$&from
  meas tran rl WHEN v($startlate)=$&half RISE=1 TD=$&from
  meas tran rlc WHEN v($startlateb)=$&half FALL=1 TD=$&from
  compose falls values $&fe $&fec $&fl $&flc
  compose rises values $&re $&rec $&rl $&rlc
  let gap = vecmin(rises) - vecmax(falls)
  if gap lt gapmin
    let gapmin = gap
  end
  if gap gt gapmax
    let gapmax = gap
  end
  if vecmax(rises) gt to
    let wrongnow = 1
  end

  * s may only move between the last fall of the ending group and the first rise of the next
  if now ne before
    if now eq 1
      meas tran smove WHEN v(s)=$&half RISE=1 TD=$&from
    else
      meas tran smove WHEN v(s)=$&half FALL=1 TD=$&from
    end
    if smove lt vecmax(falls)
      let wrongnow = 1
    end
    if smove gt vecmin(rises)
      let wrongnow = 1
    end
  end

  let sample = first + ($k + 0.25) * period
  meas tran vinmid FIND v(pvin) AT=$&sample
  meas tran dacmid FIND v(pdac) AT=$&sample
  meas tran smid FIND v(s) AT=$&sample
  if (vinmid gt half) eq now
    let wrongnow = 1
  end
  if (dacmid gt half) ne now
    let wrongnow = 1
  end
  if (smid gt half) ne now
    let wrongnow = 1
  end

  * bottom plate and complement skew of the ending group
  let order = fl - fe
  if flc - fec lt order
    let order = flc - fec
  end
  if order lt bottom
    let bottom = order
  end
  compose pairs values $&fe $&fec $&fl $&flc $&re $&rec $&rl $&rlc
  let pairskew = abs(pairs[0] - pairs[1])
  foreach pair 2 4 6
    let this = abs(pairs[$pair] - pairs[$pair + 1])
    if this gt pairskew
      let pairskew = this
    end
  end
  if pairskew gt skew
    let skew = pairskew
  end

  * clk falls: the phase 1 group ends, the phase 2 group starts
  let from = first + ($k + 0.5) * period - 5e-9
  let to = from + 60e-9
  meas tran fe WHEN v(p1)=$&half FALL=1 TD=$&from
  meas tran fec WHEN v(p1b)=$&half RISE=1 TD=$&from
  meas tran fl WHEN v($startlate)=$&half FALL=1 TD=$&from
  meas tran flc WHEN v($startlateb)=$&half RISE=1 TD=$&from
  meas tran re WHEN v(p2)=$&half RISE=1 TD=$&from
  meas tran rec WHEN v(p2b)=$&half FALL=1 TD=$&from
  meas tran rl WHEN v($nextlate)=$&half RISE=1 TD=$&from
  meas tran rlc WHEN v($nextlateb)=$&half FALL=1 TD=$&from
  compose falls values $&fe $&fec $&fl $&flc
  compose rises values $&re $&rec $&rl $&rlc
  let gap = vecmin(rises) - vecmax(falls)
  if gap lt gapmin
    let gapmin = gap
  end
  if gap gt gapmax
    let gapmax = gap
  end
  if vecmax(rises) gt to
    let wrongnow = 1
  end

  let sample = first + ($k + 0.75) * period
  meas tran vinmid FIND v(pvin) AT=$&sample
  meas tran dacmid FIND v(pdac) AT=$&sample
  meas tran smid FIND v(s) AT=$&sample
  if (vinmid gt half) ne now
    let wrongnow = 1
  end
  if (dacmid gt half) eq now
    let wrongnow = 1
  end
  if (smid gt half) ne now
    let wrongnow = 1
  end

  let order = fl - fe
  if flc - fec lt order
    let order = flc - fec
  end
  if order lt bottom
    let bottom = order
  end
  compose pairs values $&fe $&fec $&fl $&flc $&re $&rec $&rl $&rlc
  let pairskew = abs(pairs[0] - pairs[1])
  foreach pair 2 4 6
    let this = abs(pairs[$pair] - pairs[$pair + 1])
    if this gt pairskew
      let pairskew = this
    end
  end
  if pairskew gt skew
    let skew = pairskew
  end

  let wrong = wrong + wrongnow
  let before = now
end

* s must move exactly twice after start-up
let from = first + 0.5 * period
let level = v(s) gt half
let last = length(level) - 1
let lastbut = last - 1
let later = level[1,$&last]
let earlier = level[0,$&lastbut]
let counted = time[1,$&last] gt from
let moves = floor(mean(abs(later - earlier) * counted) * length(later) + 0.5)
let wrong = wrong + abs(moves - 2)

let nonoverlap_ns = gapmin * 1e9
let nonoverlap_max_ns = gapmax * 1e9
let bottom_plate_ns = bottom * 1e9
let skew_ns = skew * 1e9
let retime_errors = wrong

* slowest 10 to 90 % edge over the outputs, both directions, in a normal and a swapped cycle
let slowest = 0
foreach start 1 2
  foreach node p1 p1b p2 p2b pvin pvinb pdac pdacb
    let from = first + $start * period - 10e-9
    meas tran up TRIG v($node) VAL=$&low RISE=1 TD=$&from TARG v($node) VAL=$&high RISE=1 TD=$&from
    meas tran down TRIG v($node) VAL=$&high FALL=1 TD=$&from TARG v($node) VAL=$&low FALL=1 TD=$&from
    if up gt slowest
      let slowest = up
    end
    if down gt slowest
      let slowest = down
    end
  end
end
let edge_max_ns = slowest * 1e9

* supply current over one normal cycle, generator and comparator
let from = first + 4.5 * period
let to = first + 5.5 * period
meas tran idd AVG i(Vsup) FROM=$&from TO=$&to
let idd_ua = -idd * 1e6

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "bottom_plate_ns = $&bottom_plate_ns"
echo "retime_errors = $&retime_errors"
echo "skew_ns = $&skew_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
