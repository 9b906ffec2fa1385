c2p_1 beside sky130_fd_sc_hd__o21a_1 with X fed back to A2, same stimulus and load

.param cload = 5f
.param tphase = {5n*(1 + exp((1.08 - vdd)/0.06))}
.param tramp = {vdd < 1 ? 5n : 50p}
.csparam supply = {vdd}
.csparam tphase = {tphase}

* tphase follows the sub-threshold slope so that one deck serves every supply.
* It is 5 ns from 1.6 V up and 417 us at 0.4 V, as in versus_maj3. The ramp is
* set apart from it and stays far shorter than every arc. At ss 100 C and
* 0.4 V the leakage taken out of the cycle is about as large as the switching
* energy, so it is subtracted from operating points of the same states.

* SUPPLIES
vc2p vpwr_c2p 0 {vdd}
vo21a vpwr_o21a 0 {vdd}
vhigh high 0 {vdd}

* STIMULUS
* One cycle of eight phases, one edge each: B rise, A rise, A fall, B fall,
* A rise, B rise, B fall, A fall. It passes through every stable state and
* every arc of c2p_1, and it is run twice. A goes to B1 of o21a_1 and B to A1.
vb b 0 pwl(0 0 {tramp} {vdd} {3*tphase} {vdd} {3*tphase + tramp} 0
+ {5*tphase} 0 {5*tphase + tramp} {vdd} {6*tphase} {vdd} {6*tphase + tramp} 0 {8*tphase} 0) td={tphase} r=0
va a 0 pwl(0 0 {tphase} 0 {tphase + tramp} {vdd} {2*tphase} {vdd} {2*tphase + tramp} 0
+ {4*tphase} 0 {4*tphase + tramp} {vdd} {7*tphase} {vdd} {7*tphase + tramp} 0 {8*tphase} 0) td={tphase} r=0

* CELLS UNDER TEST
xc2p a b 0 0 vpwr_c2p vpwr_c2p yc2p c2p_1
xo21a b yo21a a 0 0 vpwr_o21a vpwr_o21a yo21a sky130_fd_sc_hd__o21a_1
cload_c2p yc2p 0 {cload}
cload_o21a yo21a 0 {cload}

* LEAKAGE STATES
* One copy of each cell per stable state (A B, then Y), with VPB on VPWR so
* that well current is counted.
vleak_c2p_00_0 pwr_c2p_00_0 0 {vdd}
vleak_c2p_01_0 pwr_c2p_01_0 0 {vdd}
vleak_c2p_10_0 pwr_c2p_10_0 0 {vdd}
vleak_c2p_10_1 pwr_c2p_10_1 0 {vdd}
vleak_c2p_11_1 pwr_c2p_11_1 0 {vdd}
xc2p_00_0 0 0 0 0 pwr_c2p_00_0 pwr_c2p_00_0 y_c2p_00_0 c2p_1
xc2p_01_0 0 high 0 0 pwr_c2p_01_0 pwr_c2p_01_0 y_c2p_01_0 c2p_1
xc2p_10_0 high 0 0 0 pwr_c2p_10_0 pwr_c2p_10_0 y_c2p_10_0 c2p_1
xc2p_10_1 high 0 0 0 pwr_c2p_10_1 pwr_c2p_10_1 y_c2p_10_1 c2p_1
xc2p_11_1 high high 0 0 pwr_c2p_11_1 pwr_c2p_11_1 y_c2p_11_1 c2p_1

vleak_o21a_00_0 pwr_o21a_00_0 0 {vdd}
vleak_o21a_01_0 pwr_o21a_01_0 0 {vdd}
vleak_o21a_10_0 pwr_o21a_10_0 0 {vdd}
vleak_o21a_10_1 pwr_o21a_10_1 0 {vdd}
vleak_o21a_11_1 pwr_o21a_11_1 0 {vdd}
xo21a_00_0 0 y_o21a_00_0 0 0 0 pwr_o21a_00_0 pwr_o21a_00_0 y_o21a_00_0 sky130_fd_sc_hd__o21a_1
xo21a_01_0 high y_o21a_01_0 0 0 0 pwr_o21a_01_0 pwr_o21a_01_0 y_o21a_01_0 sky130_fd_sc_hd__o21a_1
xo21a_10_0 0 y_o21a_10_0 high 0 0 pwr_o21a_10_0 pwr_o21a_10_0 y_o21a_10_0 sky130_fd_sc_hd__o21a_1
xo21a_10_1 0 y_o21a_10_1 high 0 0 pwr_o21a_10_1 pwr_o21a_10_1 y_o21a_10_1 sky130_fd_sc_hd__o21a_1
xo21a_11_1 high y_o21a_11_1 high 0 0 pwr_o21a_11_1 pwr_o21a_11_1 y_o21a_11_1 sky130_fd_sc_hd__o21a_1

* AB = 10 holds either state, so both of its copies are started on the
* stored level and checked after the operating point. The storage node is
* set with the output (x of c2p_1, a_79_21 of the kit's o21a_1 as Magic
* names it) so that the solver can't settle on the other state.
.nodeset v(y_c2p_10_0)=0 v(y_c2p_10_1)={vdd} v(xc2p_10_0.x)={vdd} v(xc2p_10_1.x)=0
.nodeset v(y_o21a_10_0)=0 v(y_o21a_10_1)={vdd} v(xo21a_10_0.a_79_21)={vdd} v(xo21a_10_1.a_79_21)=0

.tran {tphase/1000} {17*tphase} 0 {tphase/100}

.control
set num_threads=1

* OPERATING POINTS
op
let good = 1
foreach state 00_0 01_0 10_0
  if v(y_c2p_$state) > 0.1*supply
    echo "Error: c2p_1 did not hold Y = 0 in state $state"
    let good = 0
  end
  if v(y_o21a_$state) > 0.1*supply
    echo "Error: o21a_1 did not hold X = 0 in state $state"
    let good = 0
  end
end
foreach state 10_1 11_1
  if v(y_c2p_$state) < 0.9*supply
    echo "Error: c2p_1 did not hold Y = 1 in state $state"
    let good = 0
  end
  if v(y_o21a_$state) < 0.9*supply
    echo "Error: o21a_1 did not hold X = 1 in state $state"
    let good = 0
  end
end
let c2p_state_w = 0*vector(5)
let o21a_state_w = 0*vector(5)
let c2p_state_w[0] = -supply*i(vleak_c2p_00_0)
let c2p_state_w[1] = -supply*i(vleak_c2p_01_0)
let c2p_state_w[2] = -supply*i(vleak_c2p_10_0)
let c2p_state_w[3] = -supply*i(vleak_c2p_10_1)
let c2p_state_w[4] = -supply*i(vleak_c2p_11_1)
let o21a_state_w[0] = -supply*i(vleak_o21a_00_0)
let o21a_state_w[1] = -supply*i(vleak_o21a_01_0)
let o21a_state_w[2] = -supply*i(vleak_o21a_10_0)
let o21a_state_w[3] = -supply*i(vleak_o21a_10_1)
let o21a_state_w[4] = -supply*i(vleak_o21a_11_1)

* Phases of the second cycle: 00/0, 01/0 and 11/1 twice, 10/0 and 10/1 once.
compose visits values 2 2 1 1 2
let c2p_cycle_leak_j = tphase*length(visits)*mean(visits*c2p_state_w)
let o21a_cycle_leak_j = tphase*length(visits)*mean(visits*o21a_state_w)

* TRANSIENT
stop after 20000
run
let good = op1.good
let last = time[length(time) - 1]
if last < 0.999*17*tphase
  echo "Error: transient stopped at $&last s"
  let good = 0
end

* ARCS
* Each arc is named by its edge and the level of the other input. Edge k of
* the second cycle is at (8 + k)*tphase, and each measure starts half a phase
* before it.
let half = supply/2
let at = 9.5*tphase
meas tran c2p_a_rise_b1_s trig v(a) val=$&half td=$&at rise=1 targ v(yc2p) val=$&half td=$&at rise=1
meas tran o21a_a_rise_b1_s trig v(a) val=$&half td=$&at rise=1 targ v(yo21a) val=$&half td=$&at rise=1
let at = 15.5*tphase
meas tran c2p_a_fall_b0_s trig v(a) val=$&half td=$&at fall=1 targ v(yc2p) val=$&half td=$&at fall=1
meas tran o21a_a_fall_b0_s trig v(a) val=$&half td=$&at fall=1 targ v(yo21a) val=$&half td=$&at fall=1
let at = 10.5*tphase
meas tran c2p_a_fall_b1_s trig v(a) val=$&half td=$&at fall=1 targ v(yc2p) val=$&half td=$&at fall=1
meas tran o21a_a_fall_b1_s trig v(a) val=$&half td=$&at fall=1 targ v(yo21a) val=$&half td=$&at fall=1
let at = 13.5*tphase
meas tran c2p_b_rise_a1_s trig v(b) val=$&half td=$&at rise=1 targ v(yc2p) val=$&half td=$&at rise=1
meas tran o21a_b_rise_a1_s trig v(b) val=$&half td=$&at rise=1 targ v(yo21a) val=$&half td=$&at rise=1

* ENERGY
* Supply energy of the second cycle, less the leakage of the phases it
* spends in each state.
let cycle = 8.5*tphase
let cycle_end = 16.5*tphase
meas tran c2p_charge integ i(vc2p) from=$&cycle to=$&cycle_end
meas tran o21a_charge integ i(vo21a) from=$&cycle to=$&cycle_end

* SETTLING
* The output must be on its level over the second half of every phase from
* the last edge of the first cycle on. Comparisons in let are written gt and
* lt because ngspice reads > and < there as redirection.
compose level values 0 0 1 0 0 0 1 1 0
let phase = 0
while phase < length(level)
  let late = (time gt (8.5 + phase)*tphase)*(time lt (9 + phase)*tphase)
  let c2p_peak = vecmax(late*v(yc2p))
  let c2p_dip = vecmin(late*v(yc2p) + (1 - late)*supply)
  let o21a_peak = vecmax(late*v(yo21a))
  let o21a_dip = vecmin(late*v(yo21a) + (1 - late)*supply)
  let high = level[phase]
  if (high and c2p_dip < 0.9*supply) or (not high and c2p_peak > 0.1*supply)
    echo "Error: Y of c2p_1 did not settle in phase $&phase of the second cycle"
    let good = 0
  end
  if (high and o21a_dip < 0.9*supply) or (not high and o21a_peak > 0.1*supply)
    echo "Error: X of o21a_1 did not settle in phase $&phase of the second cycle"
    let good = 0
  end
  let phase = phase + 1
end

* FIGURES
* delay_ratio is the largest of the arcs' ratios (ours over the kit's), and
* leakage is the mean over the stable states.
if good
  let c2p_a_rise_b1_ns = 1e9*c2p_a_rise_b1_s
  let o21a_a_rise_b1_ns = 1e9*o21a_a_rise_b1_s
  let a_rise_b1_ratio = c2p_a_rise_b1_s/o21a_a_rise_b1_s
  let c2p_a_fall_b0_ns = 1e9*c2p_a_fall_b0_s
  let o21a_a_fall_b0_ns = 1e9*o21a_a_fall_b0_s
  let a_fall_b0_ratio = c2p_a_fall_b0_s/o21a_a_fall_b0_s
  let c2p_a_fall_b1_ns = 1e9*c2p_a_fall_b1_s
  let o21a_a_fall_b1_ns = 1e9*o21a_a_fall_b1_s
  let a_fall_b1_ratio = c2p_a_fall_b1_s/o21a_a_fall_b1_s
  let c2p_b_rise_a1_ns = 1e9*c2p_b_rise_a1_s
  let o21a_b_rise_a1_ns = 1e9*o21a_b_rise_a1_s
  let b_rise_a1_ratio = c2p_b_rise_a1_s/o21a_b_rise_a1_s
  let ratios = vector(4)
  let ratios[0] = a_rise_b1_ratio
  let ratios[1] = a_fall_b0_ratio
  let ratios[2] = a_fall_b1_ratio
  let ratios[3] = b_rise_a1_ratio
  let delay_ratio = vecmax(ratios)
  let c2p_energy_fj = 1e15*(-supply*c2p_charge - op1.c2p_cycle_leak_j)
  let o21a_energy_fj = 1e15*(-supply*o21a_charge - op1.o21a_cycle_leak_j)
  let c2p_leakage_pw = 1e12*mean(op1.c2p_state_w)
  let o21a_leakage_pw = 1e12*mean(op1.o21a_state_w)
  let energy_ratio = c2p_energy_fj/o21a_energy_fj
  let leakage_ratio = c2p_leakage_pw/o21a_leakage_pw
  print c2p_a_rise_b1_ns o21a_a_rise_b1_ns a_rise_b1_ratio
  print c2p_a_fall_b0_ns o21a_a_fall_b0_ns a_fall_b0_ratio
  print c2p_a_fall_b1_ns o21a_a_fall_b1_ns a_fall_b1_ratio
  print c2p_b_rise_a1_ns o21a_b_rise_a1_ns b_rise_a1_ratio
  print delay_ratio
  print c2p_energy_fj o21a_energy_fj energy_ratio
  print c2p_leakage_pw o21a_leakage_pw leakage_ratio
end
.endc

.end
