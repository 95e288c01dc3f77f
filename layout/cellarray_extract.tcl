# ------------------------------------------------------------------------------
# cellarray_extract.tcl : simulation netlist of cellarray with merged fingers
# ------------------------------------------------------------------------------

set gds       ../layout/cellarray.gds
set schematic ../../spice/cellarray.sp
set output    cellarray.spice

# Capacitors under 0.01 fF are a third of Magic's count but 0.3 % of its
# capacitance, and dropping them moves the array bench by under 0.15 %.
set threshold 0.01

# ==============================================================================
# Helpers
# ==============================================================================

# value of a SPICE number with an optional scale suffix
proc value {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([afpnum]?)$} $text -> number suffix] == 0} {
        error "cannot read the number $text"
    }
    if {$suffix eq ""} {return $number}
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# ports of the schematic, in order
proc schematic_ports {path} {
    set file [open $path]
    set ports {}
    set inside 0
    while {[gets $file line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+cellarray\s*(.*)$} $line -> rest]} {
            set inside 1
            lappend ports {*}$rest
        } elseif {$inside && [string match +* $line]} {
            lappend ports {*}[string range $line 1 end]
        } elseif {$inside} {
            break
        }
    }
    close $file
    if {[llength $ports] == 0} {error "no .subckt cellarray in $path"}
    return $ports
}

# every name of a net, joined through the equiv lines of the .ext file
proc find {name} {
    global parent
    while {[info exists parent($name)] && $parent($name) ne $name} {
        set name $parent($name)
    }
    return $name
}
proc join_names {a b} {
    global parent
    foreach name [list $a $b] {
        if {![info exists parent($name)]} {set parent($name) $name}
    }
    set parent([find $a]) [find $b]
}

# Nets are named after a port of the schematic where they have one, then after
# the net labels of pacell as xcellK_net, the form that the benches probe.
proc net_names {ext ports} {
    global parent
    set file [open $ext]
    while {[gets $file line] >= 0} {
        if {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> a b]} {
            join_names $a $b
        } elseif {[regexp {^(?:node|substrate) "([^"]+)"} $line -> a]} {
            join_names $a $a
        }
    }
    close $file

    set names [dict create]
    foreach name [array names parent] {
        set root [find $name]
        if {[lsearch -exact $ports $name] >= 0} {
            dict set names $root $name
        } elseif {[regexp {^cell(\d+)[./]([a-z]+)$} $name -> cell net]
                  && ![dict exists $names $root]} {
            dict set names $root xcell${cell}_$net
        }
    }
    return $names
}

proc rename {node names} {
    set root [find $node]
    if {[dict exists $names $root]} {return [dict get $names $root]}
    return [string map {/ _ . _} $node]
}

# ==============================================================================
# Extraction, one device per finger
# ==============================================================================

# Magic splits the shared diffusion of fingers between them only in a flat
# cell. Extracted through the hierarchy, one finger takes a net's whole area
# and the others get none, which the kit's models would then fill in again.
proc extract_flat {} {
    global gds
    drc off
    gds read $gds
    if {[cellname list exists cellarray] == 0} {error "$gds holds no cellarray"}
    load cellarray
    flatten cellarray_flat
    load cellarray_flat
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o cellarray_flat.spice
}

# ==============================================================================
# Merged netlist
# ==============================================================================

# Fingers on the same nets become one device with m, each value of a net's
# diffusion being the mean over the fingers. The kit scales its fringe
# capacitance by 1/ng, so ng would not reproduce the separate fingers.
proc merge {ports names} {
    global output threshold
    set devices [dict create]
    set order {}
    set others {}
    set held 0.0
    set total 0.0

    set file [open cellarray_flat.spice]
    while {[gets $file line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            X* {
                set model [lindex $words 5]
                if {![string match sg13_*_?mos $model]} {
                    set nodes {}
                    foreach node [lrange $words 1 2] {lappend nodes [rename $node $names]}
                    lappend others [list [lindex $words 0] $nodes [lrange $words 3 end]]
                    continue
                }
                lassign [lrange $words 1 4] drain gate source bulk
                set drain  [rename $drain $names]
                set gate   [rename $gate $names]
                set source [rename $source $names]
                set bulk   [rename $bulk $names]
                set values [dict create]
                foreach pair [lrange $words 6 end] {
                    lassign [split $pair =] key number
                    dict set values [string tolower $key] $number
                }
                if {[dict exists $values m]} {error "Magic already merged a device: $line"}
                if {[string compare $drain $source] <= 0} {
                    set ends [list $drain $source]
                    set areas [list ad pd as ps]
                } else {
                    set ends [list $source $drain]
                    set areas [list as ps ad pd]
                }
                set key [list $model [dict get $values l] [dict get $values w] $gate $bulk {*}$ends]
                if {![dict exists $devices $key]} {
                    dict set devices $key {0 0.0 0.0 0.0 0.0}
                    lappend order $key
                }
                set sums [dict get $devices $key]
                lset sums 0 [expr {[lindex $sums 0] + 1}]
                for {set k 0} {$k < 4} {incr k} {
                    lset sums [expr {$k + 1}] [expr {[lindex $sums [expr {$k + 1}]] + [value [dict get $values [lindex $areas $k]]]}]
                }
                dict set devices $key $sums
            }
            C* {
                set farad [value [lindex $words 3]]
                set total [expr {$total + $farad}]
                if {$farad < $threshold * 1e-15} continue
                set held [expr {$held + $farad}]
                lappend others [list [lindex $words 0] \
                    [list [rename [lindex $words 1] $names] [rename [lindex $words 2] $names]] \
                    [format %.5gf [expr {$farad * 1e15}]]]
            }
        }
    }
    close $file

    # A device with no diffusion area would get the kit's own estimate, so
    # every merged device must carry Magic's.
    foreach key $order {
        if {[lsearch [lrange [dict get $devices $key] 1 end] 0.0] >= 0} {
            error "no diffusion area for the device on [lrange $key 3 end]"
        }
    }

    # every port must be a net of the layout
    set found [dict create]
    foreach item $others {foreach node [lindex $item 1] {dict set found $node 1}}
    foreach key $order {foreach node [lrange $key 3 end] {dict set found $node 1}}
    foreach port $ports {
        if {![dict exists $found $port]} {error "the port $port is on no extracted net"}
    }

    set file [open $output w]
    puts $file "* cellarray, extracted by Magic from [file tail $::gds] with merged fingers"
    set fingers 0
    foreach key $order {incr fingers [lindex [dict get $devices $key] 0]}
    puts $file "* [llength $order] MOS merged from $fingers fingers, capacitors of at least $threshold fF"
    puts $file [format "* capacitance held %.1f fF of %.1f fF" [expr {$held * 1e15}] [expr {$total * 1e15}]]
    puts $file ""
    puts $file ".subckt cellarray"
    for {set k 0} {$k < [llength $ports]} {incr k 9} {
        puts $file "+ [join [lrange $ports $k [expr {$k + 8}]]]"
    }

    # Magic lists elements in no fixed order, so they are sorted by their nets
    # to make every extraction of one GDS the same netlist.
    # pre_layout=0 keeps the kit from adding its own estimate of the wiring.
    set count 0
    foreach key [lsort $order] {
        lassign $key model length width gate bulk first second
        lassign [dict get $devices $key] fingers d_area d_perimeter s_area s_perimeter
        puts $file [format "XM%d %s %s %s %s %s w=%s l=%s m=%d ad=%.6gp pd=%.6gu as=%.6gp ps=%.6gu pre_layout=0" \
            $count $first $gate $second $bulk $model $width $length $fingers \
            [expr {$d_area / $fingers * 1e12}] [expr {$d_perimeter / $fingers * 1e6}] \
            [expr {$s_area / $fingers * 1e12}] [expr {$s_perimeter / $fingers * 1e6}]]
        incr count
    }
    set count 0
    foreach item [lsort -index 1 $others] {
        lassign $item name nodes rest
        set prefix [expr {[string match X* $name] ? "XC" : "C"}]
        puts $file "$prefix$count [join $nodes] [join $rest]"
        incr count
    }
    puts $file ".ends cellarray"
    close $file
    puts [format "merged netlist: %d MOS, %d other elements, %.1f of %.1f fF held" \
        [llength $order] [llength $others] [expr {$held * 1e15}] [expr {$total * 1e15}]]
}

# ==============================================================================
# Run
# ==============================================================================

if {[catch {
    set ports [schematic_ports $schematic]
    extract_flat
    merge $ports [net_names cellarray_flat.ext $ports]
} message]} {
    puts stderr "error: cellarray_extract.tcl: $message"
    exit 1
}
quit -noprompt
