mutex2_1 race, offset of R2 after R1 bisected to the balance point

.param cload = 5f
.param tramp = {vdd < 1 ? 5n : 50p}
.param tstart = {4*tramp}
.param tspan = {18n*(1 + exp((1.19 - vdd)/0.06))}
.csparam supply = {vdd}
.csparam tramp = {tramp}
.csparam tstart = {tstart}
.csparam tspan = {tspan}
.csparam bracket = {tspan/100}

* tspan follows the sub-threshold slope like the versus benches' phase. It is
* 18 ns from 1.6 V up, where the resolution time constant is 50 to 150 ps, and
* 9.4 ms at 0.4 V, where it is about 180 us at tt, so a race from the last
* offset of the bisection still resolves within it.

* SUPPLY
vpwr vpwr 0 {vdd}

* REQUESTS
* The requests are smooth steps with no breakpoints, so that R2 moves by the
* offset however small it is. vshift holds the offset in units of tramp and
* is set by alter, which needs no reset between races. ngspice pastes a brace
* expression into a B source without parentheses, so each one is wrapped.
vshift shift 0 0
br1 r1 0 v = ({vdd})*0.5*(1 + tanh((time - ({tstart}))/({tramp/4})))
br2 r2 0 v = ({vdd})*0.5*(1 + tanh((time - ({tstart}) - ({tramp})*v(shift))/({tramp/4})))

* CELL UNDER TEST
xdut g1 g2 r1 r2 0 0 vpwr vpwr mutex2_1
cg1 g1 0 {cload}
cg2 g2 0 {cload}

.tran {tspan/20000} {tstart + tspan} 0 {tspan/1000}

.control
set num_threads=1

* BISECTION SETTINGS
* An offset of a hundredth of the span (180 ps from 1.6 V up, 94 us at 0.4 V)
* gives the earlier request a clear win. At 0.4 V an offset of one ramp (5 ns)
* does not, because the solver's own error over the slow fall of o1 and o2
* outweighs it.
* The last ten races lie within 1e-14 s of the balance point and are the
* ones that go metastable. The bracket is lopsided, three parts early to four
* late, so that no midpoint lands on an offset of exactly zero: the layout's
* halves are one drawing turned, and at zero a race may never resolve.
let grant_level = 0.9*supply
let half = 0.5*supply
let resolution = 1e-17
let judged = 10
let most = 80
let offsets = vector(most)
let winners = vector(most)
let resolved = vector(most)
let overlaps = vector(most)
let glitches = vector(most)
let low = -0.75*bracket
let high = bracket
let count = 0
let good = 1

* RACES
* Race 0 is at the high end of the bracket and race 1 at the low end, and both
* must go to their own side before the bisection starts. Each race runs over
* the whole span. A breakpoint on the grant would end it sooner, but ngspice
* reports that stop as an interrupted simulation, which voids the run.
while good and count < most
  setplot const
  if count = 0
    let offset = high
  else
    if count = 1
      let offset = low
    else
      if high - low <= resolution
        break
      end
      let offset = (low + high)/2
    end
  end
  let shift = offset/tramp
  alter vshift dc = shift
  delete all
  stop after 20000
  run
  set race = $curplot

  * WINNER
  let last = length(time) - 1
  let winner = 0
  if time[last] < tstart + 0.999*tspan
    echo "Error: race $&count stopped at $&time[last] s"
    let winner = -1
  end
  if winner = 0 and v(g1)[last] > grant_level
    let winner = 1
  end
  if winner = 0 and v(g2)[last] > grant_level
    let winner = 2
  end

  * OVERLAP AND GLITCH
  * The glitch of a grant is its largest fall from an earlier peak, which
  * takes in both the loser's pulse and any dip of the winner before it rises.
  let both = (v(g1) + v(g2) - abs(v(g1) - v(g2)))/2
  let overlap = 100*vecmax(both)/supply
  let first = v(g1)
  let second = v(g2)
  let peak_first = 0
  let peak_second = 0
  let fall = 0
  let index = 0
  while index <= last
    let peak_first = peak_first + (first[index] - peak_first)*(first[index] gt peak_first)
    let peak_second = peak_second + (second[index] - peak_second)*(second[index] gt peak_second)
    let fall = fall + (peak_first - first[index] - fall)*(peak_first - first[index] gt fall)
    let fall = fall + (peak_second - second[index] - fall)*(peak_second - second[index] gt fall)
    let index = index + 1
  end
  let glitch = 100*fall/supply
  let granted = 1
  if winner = 2
    let granted = 2
  end
  let below = time*(v(g$&granted) lt half)
  let took = vecmax(below) - tstart

  setplot const
  let offsets[$&count] = offset
  let winners[$&count] = {$race}.winner
  let resolved[$&count] = {$race}.took
  let overlaps[$&count] = {$race}.overlap
  let glitches[$&count] = {$race}.glitch
  destroy $race
  if winners[$&count] = 0
    echo "Error: race $&count at offset $&offset s ended with no grant"
  end
  if winners[$&count] < 1
    let good = 0
  end

  * BRACKET AND STEP
  if good and count = 1
    let early_first = winners[0]
    let early_second = winners[1]
    if early_first = 1 and early_second = 2
      let good = 1
    else
      echo "Error: the bracket of $&bracket s does not hold the balance point (R1 early gives G$&early_first, R2 early gives G$&early_second)"
      let good = 0
    end
  end
  if good and count > 1
    if winners[$&count] = 1
      let high = offset
    else
      let low = offset
    end
  end
  let count = count + 1
end
if good and high - low > resolution
  echo "Error: the bisection stopped after $&count races, $&high - $&low s apart"
  let good = 0
end

* FIGURES
* Every race of the last ten is judged, and the worst one gives each figure.
if good
  let balance_s = (low + high)/2
  let bisection_steps = count - 2
  let overlap_pct = 0
  let glitch_pct = 0
  let race = 0
  while race < count
    let distance = offsets[$&race] - balance_s
    let winner = winners[$&race]
    let took = resolved[$&race]
    let overlap = overlaps[$&race]
    let glitch = glitches[$&race]
    echo "race $&race distance $&distance winner $&winner resolved $&took overlap $&overlap glitch $&glitch"
    if race >= count - judged and race >= 2
      let overlap_pct = overlap_pct + (overlap - overlap_pct)*(overlap gt overlap_pct)
      let glitch_pct = glitch_pct + (glitch - glitch_pct)*(glitch gt glitch_pct)
    end
    let race = race + 1
  end
  print overlap_pct glitch_pct balance_s bisection_steps
end
.endc

.end
