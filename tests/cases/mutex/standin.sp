behavioural mutex whose winner flips at a set offset

.param vdd = 1
.param tramp = 1n
.param tstart = {4*tramp}
.param tspan = {10*tramp}
.param flip = 3.3e-10
.param plateau = 0.5
.param bump_when_g1 = 0.03
.param bump_when_g2 = 0.07
.csparam supply = {vdd}
.csparam tramp = {tramp}
.csparam tstart = {tstart}
.csparam tspan = {tspan}
.csparam bracket = {tramp}

* Both grants rise to a plateau, then the loser falls back to 0 and the
* winner goes on to the supply. G1 wins when the offset is above flip, so the
* loser's plateau is its glitch and the overlap of the race. Brace
* expressions are wrapped because ngspice pastes them into a B source bare.
vshift shift 0 0
bfirst first 0 v = u(v(shift) - ({flip/tramp}))
bwin win 0 v = ({vdd})*(({plateau})*0.5*(1 + tanh((time - ({tstart + tramp}))/({tramp/5}))) + ({1 - plateau})*0.5*(1 + tanh((time - ({tstart + 3*tramp}))/({tramp/5}))))
bpulse pulse 0 v = 0.5*(1 + tanh((time - ({tstart + tramp}))/({tramp/5}))) - 0.5*(1 + tanh((time - ({tstart + 3*tramp}))/({tramp/5})))
bg1 g1 0 v = v(first)*v(win) + (1 - v(first))*({vdd*bump_when_g2})*v(pulse)
bg2 g2 0 v = (1 - v(first))*v(win) + v(first)*({vdd*bump_when_g1})*v(pulse)
rfirst first 0 1meg
rwin win 0 1meg
rpulse pulse 0 1meg
rg1 g1 0 1meg
rg2 g2 0 1meg

.tran {tspan/200} {tstart + tspan} 0 {tspan/200}
