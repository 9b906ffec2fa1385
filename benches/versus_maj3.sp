c2_1 beside sky130_fd_sc_hd__maj3_1 with X fed back to C, same stimulus and load

.param cload = 5f
.param tphase = {5n*(1 + exp((1.08 - vdd)/0.06))}
.param tramp = {vdd < 1 ? 5n : 50p}
.csparam supply = {vdd}
.csparam tphase = {tphase}

* tphase follows the sub-threshold slope so that one deck serves every supply.
* It is 5 ns from 1.6 V up and 417 us at 0.4 V, 8 times the slowest arc (the
* fall of maj3_1 at tt 0.4 V). The ramp is set apart from it and stays far
* shorter than every arc. At ss 100 C and 0.4 V the leakage taken out of the
* cycle is larger than the switching energy, so it is subtracted from
* operating points of the same states rather than left in.

* SUPPLIES
vc2 vpwr_c2 0 {vdd}
vmaj3 vpwr_maj3 0 {vdd}
vhigh high 0 {vdd}

* STIMULUS
* One cycle of eight phases, one edge each: B rise, A rise, B fall, A fall,
* A rise, B rise, A fall, B fall. It passes through every stable state and
* every arc of c2_1, and it is run twice.
vb b 0 pwl(0 0 {tramp} {vdd} {2*tphase} {vdd} {2*tphase + tramp} 0
+ {5*tphase} 0 {5*tphase + tramp} {vdd} {7*tphase} {vdd} {7*tphase + tramp} 0 {8*tphase} 0) td={tphase} r=0
va a 0 pwl(0 0 {tphase} 0 {tphase + tramp} {vdd} {3*tphase} {vdd} {3*tphase + tramp} 0
+ {4*tphase} 0 {4*tphase + tramp} {vdd} {6*tphase} {vdd} {6*tphase + tramp} 0 {8*tphase} 0) td={tphase} r=0

* CELLS UNDER TEST
xc2 a b 0 0 vpwr_c2 vpwr_c2 yc2 c2_1
xmaj3 a b ymaj3 0 0 vpwr_maj3 vpwr_maj3 ymaj3 sky130_fd_sc_hd__maj3_1
cload_c2 yc2 0 {cload}
cload_maj3 ymaj3 0 {cload}

* LEAKAGE STATES
* One copy of each cell per stable state (A B, then Y), with VPB on VPWR so
* that well current is counted.
vleak_c2_00_0 pwr_c2_00_0 0 {vdd}
vleak_c2_11_1 pwr_c2_11_1 0 {vdd}
vleak_c2_01_0 pwr_c2_01_0 0 {vdd}
vleak_c2_01_1 pwr_c2_01_1 0 {vdd}
vleak_c2_10_0 pwr_c2_10_0 0 {vdd}
vleak_c2_10_1 pwr_c2_10_1 0 {vdd}
xc2_00_0 0 0 0 0 pwr_c2_00_0 pwr_c2_00_0 y_c2_00_0 c2_1
xc2_11_1 high high 0 0 pwr_c2_11_1 pwr_c2_11_1 y_c2_11_1 c2_1
xc2_01_0 0 high 0 0 pwr_c2_01_0 pwr_c2_01_0 y_c2_01_0 c2_1
xc2_01_1 0 high 0 0 pwr_c2_01_1 pwr_c2_01_1 y_c2_01_1 c2_1
xc2_10_0 high 0 0 0 pwr_c2_10_0 pwr_c2_10_0 y_c2_10_0 c2_1
xc2_10_1 high 0 0 0 pwr_c2_10_1 pwr_c2_10_1 y_c2_10_1 c2_1

vleak_maj3_00_0 pwr_maj3_00_0 0 {vdd}
vleak_maj3_11_1 pwr_maj3_11_1 0 {vdd}
vleak_maj3_01_0 pwr_maj3_01_0 0 {vdd}
vleak_maj3_01_1 pwr_maj3_01_1 0 {vdd}
vleak_maj3_10_0 pwr_maj3_10_0 0 {vdd}
vleak_maj3_10_1 pwr_maj3_10_1 0 {vdd}
xmaj3_00_0 0 0 y_maj3_00_0 0 0 pwr_maj3_00_0 pwr_maj3_00_0 y_maj3_00_0 sky130_fd_sc_hd__maj3_1
xmaj3_11_1 high high y_maj3_11_1 0 0 pwr_maj3_11_1 pwr_maj3_11_1 y_maj3_11_1 sky130_fd_sc_hd__maj3_1
xmaj3_01_0 0 high y_maj3_01_0 0 0 pwr_maj3_01_0 pwr_maj3_01_0 y_maj3_01_0 sky130_fd_sc_hd__maj3_1
xmaj3_01_1 0 high y_maj3_01_1 0 0 pwr_maj3_01_1 pwr_maj3_01_1 y_maj3_01_1 sky130_fd_sc_hd__maj3_1
xmaj3_10_0 high 0 y_maj3_10_0 0 0 pwr_maj3_10_0 pwr_maj3_10_0 y_maj3_10_0 sky130_fd_sc_hd__maj3_1
xmaj3_10_1 high 0 y_maj3_10_1 0 0 pwr_maj3_10_1 pwr_maj3_10_1 y_maj3_10_1 sky130_fd_sc_hd__maj3_1

* The held states have two solutions, so each copy is started on the stored
* rail and checked after the operating point. The storage nodes are set too
* (x of c2_1, a_27_47 of the kit's maj3_1 as Magic names it), because with the
* outputs alone the operating point at ss 0.4 V fell into the other state.
.nodeset v(y_c2_01_0)=0 v(y_c2_01_1)={vdd} v(y_c2_10_0)=0 v(y_c2_10_1)={vdd}
.nodeset v(y_maj3_01_0)=0 v(y_maj3_01_1)={vdd} v(y_maj3_10_0)=0 v(y_maj3_10_1)={vdd}
.nodeset v(xc2_01_0.x)={vdd} v(xc2_01_1.x)=0 v(xc2_10_0.x)={vdd} v(xc2_10_1.x)=0
.nodeset v(xmaj3_01_0.a_27_47)={vdd} v(xmaj3_01_1.a_27_47)=0 v(xmaj3_10_0.a_27_47)={vdd} v(xmaj3_10_1.a_27_47)=0

.tran {tphase/1000} {17*tphase} 0 {tphase/100}

.control
set num_threads=1

* OPERATING POINTS
op
let good = 1
foreach state 00_0 01_0 10_0
  if v(y_c2_$state) > 0.1*supply
    echo "Error: c2_1 did not hold Y = 0 in state $state"
    let good = 0
  end
  if v(y_maj3_$state) > 0.1*supply
    echo "Error: maj3_1 did not hold X = 0 in state $state"
    let good = 0
  end
end
foreach state 11_1 01_1 10_1
  if v(y_c2_$state) < 0.9*supply
    echo "Error: c2_1 did not hold Y = 1 in state $state"
    let good = 0
  end
  if v(y_maj3_$state) < 0.9*supply
    echo "Error: maj3_1 did not hold X = 1 in state $state"
    let good = 0
  end
end
let c2_state_w = 0*vector(6)
let maj3_state_w = 0*vector(6)
let c2_state_w[0] = -supply*i(vleak_c2_00_0)
let c2_state_w[1] = -supply*i(vleak_c2_11_1)
let c2_state_w[2] = -supply*i(vleak_c2_01_0)
let c2_state_w[3] = -supply*i(vleak_c2_01_1)
let c2_state_w[4] = -supply*i(vleak_c2_10_0)
let c2_state_w[5] = -supply*i(vleak_c2_10_1)
let maj3_state_w[0] = -supply*i(vleak_maj3_00_0)
let maj3_state_w[1] = -supply*i(vleak_maj3_11_1)
let maj3_state_w[2] = -supply*i(vleak_maj3_01_0)
let maj3_state_w[3] = -supply*i(vleak_maj3_01_1)
let maj3_state_w[4] = -supply*i(vleak_maj3_10_0)
let maj3_state_w[5] = -supply*i(vleak_maj3_10_1)

* Phases of the second cycle: 00/0 and 11/1 twice, the other four once.
compose visits values 2 2 1 1 1 1
let c2_cycle_leak_j = tphase*length(visits)*mean(visits*c2_state_w)
let maj3_cycle_leak_j = tphase*length(visits)*mean(visits*maj3_state_w)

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
meas tran c2_a_rise_b1_s trig v(a) val=$&half td=$&at rise=1 targ v(yc2) val=$&half td=$&at rise=1
meas tran maj3_a_rise_b1_s trig v(a) val=$&half td=$&at rise=1 targ v(ymaj3) val=$&half td=$&at rise=1
let at = 11.5*tphase
meas tran c2_a_fall_b0_s trig v(a) val=$&half td=$&at fall=1 targ v(yc2) val=$&half td=$&at fall=1
meas tran maj3_a_fall_b0_s trig v(a) val=$&half td=$&at fall=1 targ v(ymaj3) val=$&half td=$&at fall=1
let at = 13.5*tphase
meas tran c2_b_rise_a1_s trig v(b) val=$&half td=$&at rise=1 targ v(yc2) val=$&half td=$&at rise=1
meas tran maj3_b_rise_a1_s trig v(b) val=$&half td=$&at rise=1 targ v(ymaj3) val=$&half td=$&at rise=1
let at = 15.5*tphase
meas tran c2_b_fall_a0_s trig v(b) val=$&half td=$&at fall=1 targ v(yc2) val=$&half td=$&at fall=1
meas tran maj3_b_fall_a0_s trig v(b) val=$&half td=$&at fall=1 targ v(ymaj3) val=$&half td=$&at fall=1

* ENERGY
* Supply energy of the second cycle, less the leakage of the phases it
* spends in each state.
let cycle = 8.5*tphase
let cycle_end = 16.5*tphase
meas tran c2_charge integ i(vc2) from=$&cycle to=$&cycle_end
meas tran maj3_charge integ i(vmaj3) from=$&cycle to=$&cycle_end

* SETTLING
* The output must be on its level over the second half of every phase from
* the last edge of the first cycle on. Comparisons in let are written gt and
* lt because ngspice reads > and < there as redirection.
compose level values 0 0 1 1 0 0 1 1 0
let phase = 0
while phase < length(level)
  let late = (time gt (8.5 + phase)*tphase)*(time lt (9 + phase)*tphase)
  let c2_peak = vecmax(late*v(yc2))
  let c2_dip = vecmin(late*v(yc2) + (1 - late)*supply)
  let maj3_peak = vecmax(late*v(ymaj3))
  let maj3_dip = vecmin(late*v(ymaj3) + (1 - late)*supply)
  let high = level[phase]
  if (high and c2_dip < 0.9*supply) or (not high and c2_peak > 0.1*supply)
    echo "Error: Y of c2_1 did not settle in phase $&phase of the second cycle"
    let good = 0
  end
  if (high and maj3_dip < 0.9*supply) or (not high and maj3_peak > 0.1*supply)
    echo "Error: X of maj3_1 did not settle in phase $&phase of the second cycle"
    let good = 0
  end
  let phase = phase + 1
end

* FIGURES
* delay_ratio is the largest of the arcs' ratios (ours over the kit's), and
* leakage is the mean over the stable states.
if good
  let c2_a_rise_b1_ns = 1e9*c2_a_rise_b1_s
  let maj3_a_rise_b1_ns = 1e9*maj3_a_rise_b1_s
  let a_rise_b1_ratio = c2_a_rise_b1_s/maj3_a_rise_b1_s
  let c2_a_fall_b0_ns = 1e9*c2_a_fall_b0_s
  let maj3_a_fall_b0_ns = 1e9*maj3_a_fall_b0_s
  let a_fall_b0_ratio = c2_a_fall_b0_s/maj3_a_fall_b0_s
  let c2_b_rise_a1_ns = 1e9*c2_b_rise_a1_s
  let maj3_b_rise_a1_ns = 1e9*maj3_b_rise_a1_s
  let b_rise_a1_ratio = c2_b_rise_a1_s/maj3_b_rise_a1_s
  let c2_b_fall_a0_ns = 1e9*c2_b_fall_a0_s
  let maj3_b_fall_a0_ns = 1e9*maj3_b_fall_a0_s
  let b_fall_a0_ratio = c2_b_fall_a0_s/maj3_b_fall_a0_s
  let ratios = vector(4)
  let ratios[0] = a_rise_b1_ratio
  let ratios[1] = a_fall_b0_ratio
  let ratios[2] = b_rise_a1_ratio
  let ratios[3] = b_fall_a0_ratio
  let delay_ratio = vecmax(ratios)
  let c2_energy_fj = 1e15*(-supply*c2_charge - op1.c2_cycle_leak_j)
  let maj3_energy_fj = 1e15*(-supply*maj3_charge - op1.maj3_cycle_leak_j)
  let c2_leakage_pw = 1e12*mean(op1.c2_state_w)
  let maj3_leakage_pw = 1e12*mean(op1.maj3_state_w)
  let energy_ratio = c2_energy_fj/maj3_energy_fj
  let leakage_ratio = c2_leakage_pw/maj3_leakage_pw
  print c2_a_rise_b1_ns maj3_a_rise_b1_ns a_rise_b1_ratio
  print c2_a_fall_b0_ns maj3_a_fall_b0_ns a_fall_b0_ratio
  print c2_b_rise_a1_ns maj3_b_rise_a1_ns b_rise_a1_ratio
  print c2_b_fall_a0_ns maj3_b_fall_a0_ns b_fall_a0_ratio
  print delay_ratio
  print c2_energy_fj maj3_energy_fj energy_ratio
  print c2_leakage_pw maj3_leakage_pw leakage_ratio
end
.endc

.end
