proc fail {message} {
    puts stderr "matched_delay: $message"
    exit 1
}

proc setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        fail "environment variable $name is not set"
    }
    return $default
}

proc readable {path} {
    if {![file isfile $path]} {
        fail "$path not found"
    }
    return $path
}

# Output of one command as a string. A warning inside it means a pin or path went astray.
proc captured {args} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $args} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        fail "[lindex $args 0]: $message"
    }
    if {[regexp -line {^(Warning|Error).*$} $text line]} {
        fail "[lindex $args 0]: $line"
    }
    return $text
}

proc pins {pattern {count 1}} {
    set found [get_pins -quiet $pattern]
    if {[llength $found] != $count} {
        fail "$pattern matches [llength $found] pins, not $count"
    }
    return $found
}

proc stage_name {lane stage} {
    return [format {lanes[%d].byte_lane.stage_%d} $lane $stage]
}

proc latch_name {lane stage bit} {
    return [format {%s.bits[%d].latch} [stage_name $lane $stage] $bit]
}

# PATH REPORTS
# Points of the one path that report_checks printed, as {pin edge arrival}
proc path_points {text what} {
    if {[regexp -all {Startpoint:} $text] != 1} {
        fail "no path $what"
    }
    set points {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*-?[0-9.]+\s+(-?[0-9.]+)\s+([\^v])\s+(\S+)\s+\(} $line -> time edge pin]} {
            lappend points [list $pin $edge $time]
        }
    }
    if {[llength $points] < 2} {
        fail "cannot read the path $what"
    }
    return $points
}

proc arrival {points pin edge what} {
    foreach point $points {
        lassign $point name transition time
        if {$name eq $pin} {
            if {$transition ne $edge} {
                fail "$pin is $transition, not $edge, on the path $what"
            }
            return $time
        }
    }
    fail "$pin is not on the path $what"
}

proc last_point {points ends what} {
    lassign [lindex $points end] pin edge time
    if {$pin ni $ends} {
        fail "the path $what ends at $pin"
    }
    return $time
}

# Delays of one graph edge as {from_edge to_edge min max}, for the edges whose role matches
proc edge_values {from to role} {
    set text [captured report_edges -from [pins $from] -to [pins $to] -digits 5]
    set heading ""
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^\S+ -> \S+ (.*)$} $line -> heading]} {
            continue
        }
        if {[regexp {^\s+([\^v]) -> ([\^v]) (-?[0-9.]+):(-?[0-9.]+)\s*$} $line -> from_edge to_edge low high]
            && [string match $role $heading]} {
            lappend values [list $from_edge $to_edge $low $high]
        }
    }
    if {$values eq {}} {
        fail "no $role edge from $from to $to"
    }
    return $values
}

# ENDS
# Pins that stage i drives for the next latch, as {name object}: GATE, D or DOUT for each bit
proc end_pins {lane stage pin} {
    set ends {}
    for {set bit 0} {$bit < 8} {incr bit} {
        if {$stage < 3} {
            set name [latch_name $lane [expr {$stage + 1}] $bit]/$pin
            lappend ends $name [pins $name]
        } else {
            set name [format {DOUT[%d]} [expr {8 * $lane + $bit}]]
            set found [get_ports -quiet $name]
            if {[llength $found] != 1} {
                fail "no output port $name"
            }
            lappend ends $name $found
        }
    }
    return $ends
}

# REQUEST SIDE
# Controller A to Y, its Y to the next controller's Y, and its Y to the nearest end, rising at Y.
# Every GATE is reported on its own, so that a latch cut off from its controller is caught.
proc request_side {lane stage} {
    set name [stage_name $lane $stage]
    set through_a $name.controller/A
    set through_y $name.controller/Y
    set expected [list $name.delay_0/X ^ $name.delay_1/X ^ $name.delay_2/X ^ $name.delay_3/X ^ \
        $name.launch/B ^ $name.launch/Y ^]
    if {$stage < 3} {
        set next [stage_name $lane [expr {$stage + 1}]]
        set ends [end_pins $lane $stage GATE]
        set end_option -fall_to
        set end_edge v
        lappend expected $next.admit/A ^ $next.admit/Y ^ \
            $next.controller/A ^ $next.controller/Y ^ $next.latch_gate/Y v
    } else {
        set ends [list ROUT [get_ports ROUT]]
        set end_option -rise_to
        set end_edge ^
        lappend expected request_join.join_root/Y ^
    }

    set result {}
    foreach {end_name end_object} $ends {
        set what "from $through_y to $end_name"
        set text [captured report_checks -unconstrained -path_delay min \
            -rise_through [pins $through_a] -rise_through [pins $through_y] $end_option $end_object \
            -fields input_pin -digits 4 -no_line_splits]
        set points [path_points $text $what]
        foreach {pin edge} $expected {
            arrival $points $pin $edge $what
        }
        set start [arrival $points $through_y ^ $what]
        set request [expr {[last_point $points [list $end_name] $what] - $start}]
        if {[lindex $points end 1] ne $end_edge} {
            fail "the path $what does not end $end_edge"
        }

        if {![dict exists $result request] || $request < [dict get $result request]} {
            dict set result request $request
        }
        dict set result own [expr {$start - [arrival $points $through_a ^ $what]}]
        if {$stage < 3} {
            dict set result next [expr {[arrival $points $next.controller/Y ^ $what] - $start}]
        }
    }
    return $result
}

# DATA SIDE
# Bit k of the chi output takes latch bits k, k+1 and k+2, and every such path must be found.
# Latch D to Q comes from its graph edge, because STA passes no path from D to Q of an unclocked
# latch. The path report then starts at GATE, and only its part from Q is used.
proc data_side {lane stage} {
    set worst ""
    set bit 0
    foreach {end_name end_object} [end_pins $lane $stage D] {
        foreach offset {0 1 2} {
            set latch [latch_name $lane $stage [expr {($bit + $offset) % 8}]]
            set through {}
            foreach value [edge_values $latch/D $latch/Q "Latch D to Q*"] {
                lassign $value from_edge to_edge low high
                if {$from_edge eq $to_edge} {
                    dict set through $to_edge $high
                }
            }

            foreach edge {^ v} option {-rise_through -fall_through} {
                if {![dict exists $through $edge]} {
                    fail "$latch has no D to Q edge $edge"
                }
                set what "from $latch/Q $edge to $end_name"
                set text [captured report_checks -unconstrained -path_delay max \
                    $option [pins $latch/Q] -to $end_object -digits 4 -no_line_splits]
                set points [path_points $text $what]
                set start [arrival $points $latch/Q $edge $what]
                set segment [expr {[last_point $points [list $end_name] $what] - $start}]
                set total [expr {[dict get $through $edge] + $segment}]
                if {$worst eq "" || $total > $worst} {
                    set worst $total
                }
            }
        }
        incr bit
    }
    return $worst
}

# SETUP
proc setup_of {lane stage} {
    set worst ""
    for {set bit 0} {$bit < 8} {incr bit} {
        set latch [latch_name $lane $stage $bit]
        foreach value [edge_values $latch/GATE $latch/D setup] {
            lassign $value gate_edge data_edge low high
            if {$gate_edge eq "v" && ($worst eq "" || $high > $worst)} {
                set worst $high
            }
        }
    }
    if {$worst eq ""} {
        fail "no setup to GATE falling in stage $stage of lane $lane"
    }
    return $worst
}

# MERGE SIDES
# Min delay of one arc's rising edge from the delay calculator. STA computes no delay for an arc
# where it broke a loop, but report_dcalc still does.
proc rise_delay {from to} {
    set text [captured report_dcalc -min -from [pins $from] -to [pins $to] -digits 5]
    set arc ""
    set delays {}
    foreach line [split $text "\n"] {
        if {[regexp {^\S+ ([\^v]) -> \S+ ([\^v])$} $line -> from_edge to_edge]} {
            set arc "$from_edge$to_edge"
        } elseif {[regexp {^Delay = (-?[0-9.]+)$} $line -> delay] && $arc eq "^^"} {
            lappend delays $delay
        }
    }
    if {$delays eq {}} {
        fail "no rising delay from $from to $to"
    }
    return [tcl::mathfunc::min {*}$delays]
}

# The grant of a channel, rising at the mutex, to every GATE of stage 1 falling, through the grant
# buffer, request_select, admit and controller A to Y and latch_gate. Also the grant to
# controller 1's Y, which the link from stage 1 carries on as its lead. The path is taken in three
# parts, because STA may break one of the merge's loops at request_select's grant input.
proc grant_side {lane channel} {
    set grant merge.mutex/[dict get {a G1 b G2} $channel]
    set input merge.request_select/[dict get {a A1 b B1} $channel]
    set select merge.request_select/X
    set name [stage_name $lane 1]

    set what "from $grant through $input"
    set text [captured report_checks -unconstrained -path_delay min \
        -rise_through [pins $grant] -rise_through [pins $input] -fields input_pin -digits 4 -no_line_splits]
    set points [path_points $text $what]
    arrival $points merge.grant_buffer_$channel/X ^ $what
    set before [expr {[arrival $points $input ^ $what] - [arrival $points $grant ^ $what]
                      + [rise_delay $input $select]}]

    set expected [list $name.admit/A ^ $name.admit/Y ^ $name.controller/A ^ $name.controller/Y ^ \
        $name.latch_gate/Y v]
    set result {}
    foreach {end_name end_object} [end_pins $lane 0 GATE] {
        set what "from $select to $end_name"
        set text [captured report_checks -unconstrained -path_delay min \
            -rise_through [pins $select] -rise_through [pins $name.controller/Y] -fall_to $end_object \
            -fields input_pin -digits 4 -no_line_splits]
        set points [path_points $text $what]
        foreach {pin edge} $expected {
            arrival $points $pin $edge $what
        }
        if {[lindex $points end 1] ne "v"} {
            fail "the path $what does not end v"
        }
        set start [arrival $points $select ^ $what]
        set request [expr {$before + [last_point $points [list $end_name] $what] - $start}]
        set next [expr {$before + [arrival $points $name.controller/Y ^ $what] - $start}]
        foreach {key value} [list request $request next $next] {
            if {![dict exists $result $key] || $value < [dict get $result $key]} {
                dict set result $key $value
            }
        }
    }
    return $result
}

# Either edge of either grant, at the mutex, to each D of stage 1 through the grant buffer and the
# bit's steer gate. One grant falls before the other rises, so both edges count from one start.
proc grant_data_side {lane} {
    set worst ""
    for {set bit 0} {$bit < 8} {incr bit} {
        set steer [format {merge.bits[%d].steer} [expr {8 * $lane + $bit}]]
        set latch [latch_name $lane 1 $bit]
        foreach channel {a b} {
            set grant merge.mutex/[dict get {a G1 b G2} $channel]
            foreach edge {^ v} option {-rise_through -fall_through} {
                set what "from $grant $edge to $latch/D"
                set text [captured report_checks -unconstrained -path_delay max \
                    $option [pins $grant] -to [pins $latch/D] -digits 4 -no_line_splits]
                set points [path_points $text $what]
                arrival $points merge.grant_buffer_$channel/X $edge $what
                arrival $points $steer/X $edge $what
                set start [arrival $points $grant $edge $what]
                set segment [expr {[last_point $points [list $latch/D] $what] - $start}]
                if {$worst eq "" || $segment > $worst} {
                    set worst $segment
                }
            }
        }
    }
    return $worst
}

proc rounded {value} {
    return [format %.4f $value]
}

# SETTINGS
set corner [setting CORNER]
set kit_liberty [readable [setting KIT_LIBERTY]]
set cell_liberty [readable [setting CELL_LIBERTY]]
set report [setting REPORT]
set project [file dirname [file dirname [file normalize [info script]]]]
set results [setting RESULTS [file join $project build block results sky130hd pipeline base]]
file delete -force $report
file mkdir [file dirname $report]

# DESIGN
read_liberty $kit_liberty
read_liberty $cell_liberty
read_verilog [readable [file join $results 6_final.v]]
if {[catch {link_design pipeline} message]} {
    fail "pipeline does not link: $message"
}
read_spef [readable [file join $results 6_final.spef]]
read_sdc [readable [file join $results 6_final.sdc]]

set annotation [captured report_parasitic_annotation]
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
    fail "the SPEF does not cover every net: $annotation"
}
# Both Liberty files must be characterised at the corner that the report is named after.
foreach library [get_libs *] {
    if {![string match "*__$corner" [get_name $library]]} {
        fail "library [get_name $library] is not at $corner"
    }
}
foreach cell {c2_1 c2_2 c2wk_1 c2p_1 c2rn_1 mutex2_1} {
    set found [get_lib_cells -quiet */$cell]
    if {[llength $found] != 1} {
        fail "$cell is in [llength $found] libraries, not 1"
    }
}

# CUT ARCS
# Three arcs of every stage and two of each claim gate of the merge are disabled, and any other
# disabled arc stops the run because it could hide a path. STA may still list some of them as its
# own loop breaks.
#
#   controller B to Y  The acknowledge closes a loop through the next controller. It is on no
#                      measured path.
#   admit B to Y       delay_empty closes a loop through the stage's own matched delay. Its rise
#                      only lets a waiting request through, so it never starts a request.
#   launch A to Y     Done rises only while delay[3] is low, so launch never rises from A. Left
#                      in, the min request path would skip the matched delay. The falling request
#                      that this arc carries is on no measured path.
#   hold A1, A2 to X   The grant and taken keep a claim up after its request has fallen, which
#                      closes loops through the mutex and through the lanes. The claim is already
#                      up when they rise, and their fall only releases the grant.
#
# Both channels' loops pass through the merged request, and STA breaks them where its search
# closes them, whatever is disabled. A loop break of its own is allowed at request_select's grant
# inputs, whose delay is taken from the delay calculator, and on the mutex's arcs, which lie before
# every measured path.
set cuts {
    controller {lanes*.byte_lane.stage_*.controller} 12 {{B Y}}
    admit      {lanes*.byte_lane.stage_*.admit}      12 {{B Y}}
    launch     {lanes*.byte_lane.stage_*.launch}     12 {{A Y}}
    hold       {merge.hold_*}                        2  {{A1 X} {A2 X}}
}
set loop_breaks {
    request_select {{A1 X} {B1 X}}
    mutex          {{R1 G1} {R1 G2} {R2 G1} {R2 G2}}
}
set listed {}
set arcs_of {}
foreach {role pattern count arcs} $cuts {
    set instances [get_cells -quiet $pattern]
    if {[llength $instances] != $count} {
        fail "found [llength $instances] $role instances, not $count"
    }
    foreach arc $arcs {
        captured set_disable_timing -from [lindex $arc 0] -to [lindex $arc 1] $instances
    }
    dict set listed $role {}
    dict set arcs_of $role $arcs
}
foreach line [split [string trim [captured report_disabled_edges]] "\n"] {
    if {![regexp {^(\S+) (\S+) (\S+) (constraint|loop|constraint, loop)$} $line -> instance from to reason]} {
        fail "cannot read the disabled arc $line"
    }
    if {[regexp {^lanes\[[0-3]\]\.byte_lane\.stage_[1-3]\.([a-z]+)$} $instance -> role]
        || [regexp {^merge\.(hold)_[ab]$} $instance -> role]} {
        if {[dict exists $arcs_of $role] && [list $from $to] in [dict get $arcs_of $role]} {
            dict lappend listed $role "$instance $from $to"
            continue
        }
    } elseif {$reason eq "loop" && [regexp {^merge\.(request_select|mutex)$} $instance -> role]
              && [list $from $to] in [dict get $loop_breaks $role]} {
        continue
    }
    fail "an arc other than the cut ones is disabled: $line"
}
foreach {role pattern count arcs} $cuts {
    set found [llength [lsort -unique [dict get $listed $role]]]
    if {$found != $count * [llength $arcs]} {
        fail "STA lists $found cut arcs of $role instances, not [expr {$count * [llength $arcs]}]"
    }
}

# LINKS
# A link from stage i to the next latch (stage i+1, or the environment at DOUT) holds when
#
#     request + lead >= data + setup
#
#   request  min, controller i Y rising to a GATE of stage i+1 falling, through the matched
#            delay, launch B to Y, admit and controller i+1 A to Y and latch_gate
#            (to ROUT through the request join for the output)
#   lead     min time by which latch i's D settled before controller i's Y rose
#   data     max, latch i D to Q and the chi gates to a D of stage i+1 (a DOUT bit for the output)
#   setup    max, the kit's dlxtp_1 setup of D to GATE falling (none at DOUT)
#
# A link from a channel (a or b) starts at that channel's grant as if it were a controller 0: its
# request runs through the grant buffer and request_select to controller 1, and its data through
# the grant buffer and a steer gate to a D of stage 1, from either edge of either grant. A channel
# sets DIN before RIN and its grant follows RIN, so that link has no lead.
#
# Stage 1 carries the lead that the links from the channels leave at controller 1's Y, less the
# steered data, and a later stage the lead that the link before it leaves at its controller's Y,
# because the earlier link only proves that D settled before GATE fell. Every lead is capped at
# the controller's own A to Y.
# Data that waited at a closed latch i is launched when the latch opens instead. Controller i can
# rise again only after admit has seen its falling edge drain the matched delay, and its request
# then passes the matched delay once more, so that launch has far more margin and is not reported.
set lines {}
for {set lane 0} {$lane < 4} {incr lane} {
    set sides {}
    for {set stage 1} {$stage <= 3} {incr stage} {
        dict set sides $stage [request_side $lane $stage]
    }

    set steered [rounded [grant_data_side $lane]]
    set setup [rounded [setup_of $lane 1]]
    set lead [dict get $sides 1 own]
    foreach channel {a b} {
        set side [grant_side $lane $channel]
        set request [rounded [dict get $side request]]
        set margin [rounded [expr {$request - $steered - $setup}]]
        lappend lines [format "link lane=%d from=%s to=1 request=%s lead=%s data=%s setup=%s margin=%s" \
            $lane $channel $request [rounded 0] $steered $setup $margin]
        set lead [expr {min($lead, [dict get $side next] - $steered)}]
    }

    set lead [rounded $lead]
    for {set stage 1} {$stage <= 3} {incr stage} {
        set side [dict get $sides $stage]
        set request [rounded [dict get $side request]]
        set data [rounded [data_side $lane $stage]]
        if {$stage < 3} {
            set target [expr {$stage + 1}]
            set setup [rounded [setup_of $lane $target]]
        } else {
            set target out
            set setup [rounded 0]
        }
        set margin [rounded [expr {$request + $lead - $data - $setup}]]
        lappend lines [format "link lane=%d from=%d to=%s request=%s lead=%s data=%s setup=%s margin=%s" \
            $lane $stage $target $request $lead $data $setup $margin]

        if {$stage < 3} {
            set carried [expr {[dict get $side next] + $lead - $data}]
            set lead [rounded [expr {min([dict get $sides $target own], $carried)}]]
        }
    }
}

# REPORT
set channel [open $report.part w]
puts $channel "corner $corner"
puts $channel "# margin = request + lead - data - setup, in ns"
foreach line $lines {
    puts $channel $line
}
puts $channel "end links=[llength $lines]"
close $channel
file rename -force $report.part $report
puts "matched_delay: [llength $lines] links at $corner in $report"
