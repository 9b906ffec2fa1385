C-elements of the paper's Table I at 0.4 V: c2_1, c2wk_1, maj3_1 with X fed back to C, a dynamic C-element

.param cload = 5f
.param tphase = {5n*(1 + exp((1.08 - vdd)/0.06))}
.param tramp = {vdd < 1 ? 5n : 50p}
.csparam supply = {vdd}
.csparam tphase = {tphase}

* tphase is that of the versus benches, 418 us at 0.4 V, which is 8 times the
* slowest arc of maj3_1 at tt 0.4 V.

* SUPPLIES
* Each cell has a supply of its own, on VPWR and VPB.
vc2 vpwr_c2 0 {vdd}
vc2wk vpwr_c2wk 0 {vdd}
vmaj3 vpwr_maj3 0 {vdd}
vdynamic vpwr_dynamic 0 {vdd}

* STIMULUS
* A rise, B rise, A fall, B fall, so that B is always the later input and
* every output edge follows B. The cycle is run twice and the second one is
* measured, from the middle of the phase before its first edge.
va a 0 pwl(0 0 {tphase} 0 {tphase + tramp} {vdd} {3*tphase} {vdd} {3*tphase + tramp} 0
+ {5*tphase} 0 {5*tphase + tramp} {vdd} {7*tphase} {vdd} {7*tphase + tramp} 0)
vb b 0 pwl(0 0 {2*tphase} 0 {2*tphase + tramp} {vdd} {4*tphase} {vdd} {4*tphase + tramp} 0
+ {6*tphase} 0 {6*tphase + tramp} {vdd} {8*tphase} {vdd} {8*tphase + tramp} 0)

* CELLS UNDER TEST
xc2 a b 0 0 vpwr_c2 vpwr_c2 yc2 c2_1
xc2wk a b 0 0 vpwr_c2wk vpwr_c2wk yc2wk c2wk_1
xmaj3 a b ymaj3 0 0 vpwr_maj3 vpwr_maj3 ymaj3 sky130_fd_sc_hd__maj3_1
xdynamic a b 0 0 vpwr_dynamic vpwr_dynamic ydynamic dynamic_c2
cload_c2 yc2 0 {cload}
cload_c2wk yc2wk 0 {cload}
cload_maj3 ymaj3 0 {cload}
cload_dynamic ydynamic 0 {cload}

.tran {tphase/1000} {9*tphase} 0 {tphase/100}

.control
set num_threads=1
set filetype=ascii
let good = 1

* TRANSIENT
stop after 10000
run
let last = time[length(time) - 1]
if last < 0.999*9*tphase
  echo "Error: transient stopped at $&last s"
  let good = 0
end

* DELAYS
* From B at half supply to Y at half supply, rise with A = 1, fall with A = 0
let half = supply/2
let at = 5.5*tphase
meas tran c2_rise_s trig v(b) val=$&half td=$&at rise=1 targ v(yc2) val=$&half td=$&at rise=1
meas tran c2wk_rise_s trig v(b) val=$&half td=$&at rise=1 targ v(yc2wk) val=$&half td=$&at rise=1
meas tran maj3_rise_s trig v(b) val=$&half td=$&at rise=1 targ v(ymaj3) val=$&half td=$&at rise=1
meas tran dynamic_rise_s trig v(b) val=$&half td=$&at rise=1 targ v(ydynamic) val=$&half td=$&at rise=1
let at = 7.5*tphase
meas tran c2_fall_s trig v(b) val=$&half td=$&at fall=1 targ v(yc2) val=$&half td=$&at fall=1
meas tran c2wk_fall_s trig v(b) val=$&half td=$&at fall=1 targ v(yc2wk) val=$&half td=$&at fall=1
meas tran maj3_fall_s trig v(b) val=$&half td=$&at fall=1 targ v(ymaj3) val=$&half td=$&at fall=1
meas tran dynamic_fall_s trig v(b) val=$&half td=$&at fall=1 targ v(ydynamic) val=$&half td=$&at fall=1

* SUPPLY CHARGE AND CURRENT
* Nothing is subtracted: switching, short-circuit and leakage of the whole
* cycle are all in. The mean current is a measure of its own, not the charge
* over the cycle's length, so that the two can be compared.
let cycle = 4.5*tphase
let cycle_end = 8.5*tphase
meas tran c2_charge integ i(vc2) from=$&cycle to=$&cycle_end
meas tran c2wk_charge integ i(vc2wk) from=$&cycle to=$&cycle_end
meas tran maj3_charge integ i(vmaj3) from=$&cycle to=$&cycle_end
meas tran dynamic_charge integ i(vdynamic) from=$&cycle to=$&cycle_end
meas tran c2_mean_a avg i(vc2) from=$&cycle to=$&cycle_end
meas tran c2wk_mean_a avg i(vc2wk) from=$&cycle to=$&cycle_end
meas tran maj3_mean_a avg i(vmaj3) from=$&cycle to=$&cycle_end
meas tran dynamic_mean_a avg i(vdynamic) from=$&cycle to=$&cycle_end
* The supply currents go to a raw file too, so that the charge can be
* integrated outside ngspice.
write table1.raw i(vc2) i(vc2wk) i(vmaj3) i(vdynamic) v(a) v(b) v(yc2) v(yc2wk) v(ymaj3) v(ydynamic)

* SETTLING
* The output must be on its level over the second half of every phase from
* the last edge of the first cycle on.
compose level values 0 0 1 1 0
let phase = 0
while phase < length(level)
  let late = (time gt (4.5 + phase)*tphase)*(time lt (5 + phase)*tphase)
  let high = level[phase]
  foreach cell c2 c2wk maj3 dynamic
    let peak = vecmax(late*v(y$cell))
    let dip = vecmin(late*v(y$cell) + (1 - late)*supply)
    if (high and dip < 0.9*supply) or (not high and peak > 0.1*supply)
      echo "Error: Y of $cell did not settle in phase $&phase of the second cycle"
      let good = 0
    end
  end
  let phase = phase + 1
end

* FIGURES
* The delay is the mean of the rise and the fall, and EDP is energy times
* that delay, in the paper's pJ ns.
if good
  let c2_rise_ns = 1e9*c2_rise_s
  let c2_fall_ns = 1e9*c2_fall_s
  let c2_delay_ns = (c2_rise_ns + c2_fall_ns)/2
  let c2_energy_fj = -1e15*supply*c2_charge
  let c2_current_pa = -1e12*c2_mean_a
  let c2_edp_pj_ns = 1e-3*c2_energy_fj*c2_delay_ns
  let c2wk_rise_ns = 1e9*c2wk_rise_s
  let c2wk_fall_ns = 1e9*c2wk_fall_s
  let c2wk_delay_ns = (c2wk_rise_ns + c2wk_fall_ns)/2
  let c2wk_energy_fj = -1e15*supply*c2wk_charge
  let c2wk_current_pa = -1e12*c2wk_mean_a
  let c2wk_edp_pj_ns = 1e-3*c2wk_energy_fj*c2wk_delay_ns
  let maj3_rise_ns = 1e9*maj3_rise_s
  let maj3_fall_ns = 1e9*maj3_fall_s
  let maj3_delay_ns = (maj3_rise_ns + maj3_fall_ns)/2
  let maj3_energy_fj = -1e15*supply*maj3_charge
  let maj3_current_pa = -1e12*maj3_mean_a
  let maj3_edp_pj_ns = 1e-3*maj3_energy_fj*maj3_delay_ns
  let dynamic_rise_ns = 1e9*dynamic_rise_s
  let dynamic_fall_ns = 1e9*dynamic_fall_s
  let dynamic_delay_ns = (dynamic_rise_ns + dynamic_fall_ns)/2
  let dynamic_energy_fj = -1e15*supply*dynamic_charge
  let dynamic_current_pa = -1e12*dynamic_mean_a
  let dynamic_edp_pj_ns = 1e-3*dynamic_energy_fj*dynamic_delay_ns
  print c2_rise_ns c2_fall_ns c2_delay_ns c2_energy_fj c2_current_pa c2_edp_pj_ns
  print c2wk_rise_ns c2wk_fall_ns c2wk_delay_ns c2wk_energy_fj c2wk_current_pa c2wk_edp_pj_ns
  print maj3_rise_ns maj3_fall_ns maj3_delay_ns maj3_energy_fj maj3_current_pa maj3_edp_pj_ns
  print dynamic_rise_ns dynamic_fall_ns dynamic_delay_ns dynamic_energy_fj dynamic_current_pa dynamic_edp_pj_ns
  let cycle_start_us = 1e6*cycle
  let cycle_end_us = 1e6*cycle_end
  print cycle_start_us cycle_end_us
end
.endc

.end
