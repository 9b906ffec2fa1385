* Behavioural c2_1 whose storage node is kicked at the hold edge
.param kick = 0.04
.param recovery = 1u
.param lasting = 0
.param written = 1

* The state s follows A when A = B and holds otherwise, charged through
* gwrite into cstate. x is its inverse, moved towards mid-supply by kick at
* thold, the edge into every copy's holding vector. The kick decays with
* recovery unless lasting is set. With written at 0 the state keeps the
* level that the operating point gave it.
.subckt c2_1 A B VGND VNB VPB VPWR Y
bwrite VGND s i = ((({written}) > 0 || time <= 0) ? 1u : 0)*((v(A) > ({vdd/2}) && v(B) > ({vdd/2})) ? (v(VPWR) - v(s)) : ((v(A) < ({vdd/2}) && v(B) < ({vdd/2})) ? -v(s) : 0))
cstate s VGND 1p
bx x VGND v = v(VPWR) - v(s) + (v(s) > ({vdd/2}) ? 1 : -1)*({kick})*(time > ({thold}) ? (({lasting}) > 0 ? 1 : exp(-(time - ({thold}))/({recovery}))) : 0)
by Y VGND v = v(s)
.ends c2_1
