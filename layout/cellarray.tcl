# ------------------------------------------------------------------------------
# cellarray.tcl : drawn unit-cell array of the RF-DAC
# ------------------------------------------------------------------------------

# ==============================================================================
# Devices of pacell (w per finger, um)
# ==============================================================================

# The clock loads (mc) keep the schematic's single finger, whose gate charge
# was what the cell was tuned with. The final stage is contacted over the
# middle half of each finger (cover, in %), two cuts a stripe, because the
# facing drain and source Metal1 was the largest wiring load on the bottom
# plate; the silicided diffusion carries the current to the contacts.

# name        model          w      l      nf   contacts  gates   cover
set devices {
  mc_i        sg13_lv_nmos   0.50   0.50   1    top       split   100
  mc_q        sg13_lv_nmos   0.50   0.50   1    top       split   100
  nand_i_n    sg13_lv_nmos   0.45   0.13   2    top       split   100
  nand_q_n    sg13_lv_nmos   0.45   0.13   2    top       split   100
  nand_i_p    sg13_lv_pmos   0.45   0.13   2    bottom    split   100
  nand_q_p    sg13_lv_pmos   0.45   0.13   2    bottom    split   100
  ao_n        sg13_lv_nmos   0.70   0.13   4    top       split   100
  ao_p        sg13_lv_pmos   0.55   0.13   4    bottom    split   100
  inv_n       sg13_lv_nmos   0.62   0.13   5    top       joined  100
  inv_p       sg13_lv_pmos   1.00   0.13   5    bottom    joined  100
  drv_n       sg13_lv_nmos   1.08   0.13   10   top       joined  50
  drv_p       sg13_lv_pmos   1.17   0.13   15   bottom    joined  50
}
set cap_side 6.45

# ==============================================================================
# Floorplan (um)
# ==============================================================================

# cell pitch and array
set cell_w   12.0
set cell_h   13.0
set rows     7
set columns  9
set row_order    {3 2 4 1 5 0 6}
set column_order {4 3 5 2 6 1 7 0 8}

# device centres in x; the Q side mirrors the I side about the AO22
set x_mc_i   0.72
set x_nand_i 2.22
set x_ao     4.33
set x_nand_q 6.44
set x_mc_q   7.94
set x_inv    10.2
set x_drv    6.0

# gate contact lines and channel tracks of the logic rows
set y_gate_n  2.35
set y_gate_p  4.55
set y_low     2.95
set y_high    3.45
set y_clock   3.95
set y_ao      5.70

# gate contact lines of the driver
set y_gate_drv_n 9.32
set y_gate_drv_p 10.22
set y_drive      9.77

# supply rails (bottom, top) and taps; the driver rails are 0.6 um wide
# because they carry the driver peaks, 0.9 mA a cell
set rail_vss_logic  {0.15 0.55}
set rail_vddd       {6.25 6.65}
set rail_vss_drv    {7.10 7.70}
set rail_vddpa      {12.05 12.65}
set well_vddd       {4.45 6.85}
set well_vddpa      {10.10 12.90}

# Vertical straps on Metal4 and the clock trunks. The straps stay 0.8 um
# clear of the bottom plates, whose wiring load is charged every period. The
# VSS strap lies on the cell edge and is shared by abutting cells.
set strap_vss    {0 12.0}
set strap_vddd   1.0
set strap_vddpa  11.0
set strap_width  0.72
set x_trunk_i    3.8
set x_trunk_q    8.2

# clock row branches on Metal3 with a VSS shield between them
set y_branch_i   4.35
set y_shield     3.45
set y_branch_q   2.55

# supply buses on Metal5 in the gap between capacitor rows, 0.875 um clear of
# the plates, from the bottom of the lower cell (bottom edge, width)
set bus_vddpa {11.2 1.2}
set bus_vss   {12.7 1.2}
set bus_vddd  {14.2 0.6}

# pins inside pacell
set x_enable_i 1.40
set x_enable_q 7.26
set y_enable   $y_low
set x_ao_entry 8.5

# ==============================================================================
# Helpers
# ==============================================================================

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# port label on a small piece of the same metal in this cell
proc pin {text layer x y} {
    net_label $text $layer $x $y
    select area label
    port make
    select clear
}

# Internal nets carry the schematic's names, which the simulation netlist of
# layout/cellarray_extract.tcl keeps (xcell31_bottom).
proc net_label {text layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# generated cells are made once for each parameter set
proc generated {generator args} {
    global generated_cells
    set key [list $generator {*}$args]
    if {![info exists generated_cells($key)]} {
        set parent [cellname list self]
        box values 0 0 0 0
        set generated_cells($key) [magic::gencell_makecell sg13g2::$generator {*}$args]
        load $parent
    }
    return $generated_cells($key)
}

proc place {cell name x y} {
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify $name
    select clear
}

proc device_field {name field} {
    global devices
    set index [lsearch -exact $devices $name]
    return [lindex $devices [expr {$index + [lsearch {name model w l nf contacts gates cover} $field]}]]
}

# stripe k and gate j of a device placed at x; a contacted stripe is 0.38 um
proc stripe {name x k} {
    set nf [device_field $name nf]
    set pitch [expr {[device_field $name l] + 0.38}]
    return [expr {$x - $nf * $pitch / 2.0 + $pitch * $k}]
}
proc gate {name x j} {
    set pitch [expr {[device_field $name l] + 0.38}]
    return [expr {[stripe $name $x $j] + $pitch / 2.0}]
}

# diffusion centre in y from its gate contact line
proc centre_y {name y_gate} {
    set w [device_field $name w]
    if {[device_field $name contacts] eq "top"} {
        return [expr {$y_gate - 0.22 - $w / 2.0}]
    }
    return [expr {$y_gate + 0.22 + $w / 2.0}]
}

proc mos {name x y_gate} {
    set model [device_field $name model]
    set w     [device_field $name w]
    set l     [device_field $name l]
    set nf    [device_field $name nf]
    set top   [expr {[device_field $name contacts] eq "top"}]
    set joined [expr {$nf > 1 && [device_field $name gates] eq "joined"}]
    set cell [generated $model w $w l $l nf $nf guard 0 \
                  topc $top botc [expr {1 - $top}] conn_gates $joined \
                  diffcov [device_field $name cover] viasrc 0 viadrn 0 viagate 0]
    # The generator centres the poly extent, so with contacts on one side the
    # diffusion sits 0.095 um from the cell origin, away from the contacts.
    set offset [expr {$top ? 0.095 : -0.095}]
    place $cell $name $x [expr {[centre_y $name $y_gate] + $offset}]
}

# stripe half length of a device
proc stripe_end {name y_gate side} {
    set y [centre_y $name $y_gate]
    set half [expr {[device_field $name w] / 2.0 - 0.07}]
    if {$side eq "low"} {return [expr {$y - $half}]}
    return [expr {$y + $half}]
}

# single cuts with their landing pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}
# a via on a lone stripe of a narrow device, its Metal1 grown to the minimum
# area away from the gate contacts
proc stripe_via {x y direction} {
    via1 $x $y
    if {$direction eq "down"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    }
}

# a via that takes a pin, its Metal2 grown to the minimum area
proc pin_via {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# landing pads in a stack are widened to the Metal2 and Metal3 minimum area
proc stack {x y top} {
    via1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$top >= 3} {
        via2 $x $y
        if {$top >= 4} {
            rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via3 $x $y
        }
    }
}

# vertical and horizontal wires by centre line
proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}
proc hwire {layer y x0 x1 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

# gate contact pad widened to the Metal1 minimum area
proc pad_extend {x y_gate direction} {
    if {$direction eq "up"} {
        rect m1 [expr {$x - 0.13}] [expr {$y_gate - 0.08}] [expr {$x + 0.13}] [expr {$y_gate + 0.27}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y_gate - 0.27}] [expr {$x + 0.13}] [expr {$y_gate + 0.08}]
    }
}

# substrate and well ties along a rail
proc tap {kind rail width} {
    lassign $rail y0 y1
    rect m1 0 $y0 $width $y1
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact   [expr {$kind eq "p" ? "psc" : "nsc"}]
    set y [expr {($y0 + $y1) / 2.0}]
    rect $diffusion 0.3 [expr {$y - 0.15}] [expr {$width - 0.3}] [expr {$y + 0.15}]
    rect $contact 0.4 [expr {$y - 0.08}] [expr {$width - 0.4}] [expr {$y + 0.08}]
}

# rail to strap with two cuts at each level, for the driver peaks
proc strap_stack {x y} {
    set pads [list [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}]]
    foreach layer {m1 m2 m3 m4} {rect $layer {*}$pads}
    foreach cut {via1 via2 via3} {
        foreach dx {-0.21 0.21} {
            rect $cut [expr {$x + $dx - 0.1}] [expr {$y - 0.1}] [expr {$x + $dx + 0.1}] [expr {$y + 0.1}]
        }
    }
}

proc rail_centre {rail} {
    return [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
}

# Metal4 straps tied to their rails
proc straps {} {
    global strap_vss strap_vddd strap_vddpa strap_width cell_h cell_w
    global rail_vss_logic rail_vss_drv rail_vddd rail_vddpa
    foreach x $strap_vss {
        vwire m4 $x 0 $cell_h $strap_width
        foreach rail [list $rail_vss_logic $rail_vss_drv] {
            strap_stack $x [rail_centre $rail]
        }
    }
    vwire m4 $strap_vddd 0 $cell_h $strap_width
    strap_stack $strap_vddd [rail_centre $rail_vddd]
    vwire m4 $strap_vddpa 0 $cell_h $strap_width
    strap_stack $strap_vddpa [rail_centre $rail_vddpa]
}

# ==============================================================================
# Unit cell
# ==============================================================================

proc draw_pacell {} {
    foreach var [info globals] {global $var}
    load pacell

    # devices
    mos mc_i     $x_mc_i   $y_gate_n
    mos nand_i_n $x_nand_i $y_gate_n
    mos nand_i_p $x_nand_i $y_gate_p
    mos ao_n     $x_ao     $y_gate_n
    mos ao_p     $x_ao     $y_gate_p
    mos nand_q_n $x_nand_q $y_gate_n
    mos nand_q_p $x_nand_q $y_gate_p
    mos mc_q     $x_mc_q   $y_gate_n
    mos inv_n    $x_inv    $y_gate_n
    mos inv_p    $x_inv    $y_gate_p
    mos drv_n    $x_drv    $y_gate_drv_n
    mos drv_p    $x_drv    $y_gate_drv_p
    set cap [generated cap_cmim w $cap_side l $cap_side]
    place $cap cap [expr {$cell_w / 2.0}] [expr {$cell_h / 2.0}]

    # rails, ties and wells
    tap p $rail_vss_logic $cell_w
    tap n $rail_vddd $cell_w
    tap p $rail_vss_drv $cell_w
    tap n $rail_vddpa $cell_w
    rect nwell 0 [lindex $well_vddd 0] $cell_w [lindex $well_vddd 1]
    rect nwell 0 [lindex $well_vddpa 0] $cell_w [lindex $well_vddpa 1]
    straps

    # clock shield, tied to both VSS straps
    hwire m3 $y_shield 0 $cell_w 0.2
    foreach x $strap_vss {via3 $x $y_shield}

    set vss_top  [lindex $rail_vss_logic 1]
    set vddd_bot [lindex $rail_vddd 0]

    # gate columns joining the N and P rows
    foreach {name x count} [list nand_i_n $x_nand_i 2 ao_n $x_ao 4 nand_q_n $x_nand_q 2 inv_n $x_inv 5] {
        for {set j 0} {$j < $count} {incr j} {
            vwire poly [gate $name $x $j] $y_gate_n $y_gate_p 0.2
        }
    }

    # sources to the rails
    foreach {name x stripes} [list nand_i_n $x_nand_i {0} nand_q_n $x_nand_q {2} \
                                  ao_n $x_ao {0 4} inv_n $x_inv {0 2 4}] {
        foreach k $stripes {
            vwire m1 [stripe $name $x $k] $vss_top [stripe_end $name $y_gate_n low] 0.26
        }
    }
    foreach {name x stripes} [list nand_i_p $x_nand_i {0 2} nand_q_p $x_nand_q {0 2} \
                                  ao_p $x_ao {0 2 4} inv_p $x_inv {0 2 4}] {
        foreach k $stripes {
            vwire m1 [stripe $name $x $k] [stripe_end $name $y_gate_p high] $vddd_bot 0.26
        }
    }

    set y_n [centre_y nand_i_n $y_gate_n]
    set y_p [centre_y nand_i_p $y_gate_p]

    # MIDI and MIDQ: both ends of each clock load to the middle of its NAND stack
    foreach {mc x_mc nand x_nand label} [list mc_i $x_mc_i nand_i_n $x_nand_i midi \
                                            mc_q $x_mc_q nand_q_n $x_nand_q midq] {
        set ends [list [stripe $mc $x_mc 0] [stripe $mc $x_mc 1] [stripe $nand $x_nand 1]]
        foreach x $ends {stripe_via $x $y_n down}
        set x0 [tcl::mathfunc::min {*}$ends]
        set x1 [tcl::mathfunc::max {*}$ends]
        hwire m2 $y_n [expr {$x0 - 0.1}] [expr {$x1 + 0.1}] 0.3
        net_label $label m2 [expr {($x0 + $x1) / 2.0}] $y_n
    }

    # NANDI: both drains on Metal2 to the high track
    set s_n [stripe nand_i_n $x_nand_i 2]
    set s_p [stripe nand_i_p $x_nand_i 1]
    stripe_via $s_n $y_n down
    vwire m2 $s_n $y_n $y_high 0.2
    stripe_via $s_p $y_p up
    vwire m2 $s_p $y_high $y_p 0.2
    hwire m2 $y_high [expr {$s_p - 0.1}] [expr {$s_n + 0.1}] 0.2
    via1 $s_n $y_high
    hwire m1 $y_high [expr {$s_n - 0.13}] [expr {[gate ao_n $x_ao 3] + 0.13}] 0.2
    net_label nandi m2 [expr {($s_n + $s_p) / 2.0}] $y_high

    # NANDQ: mirror image, landing on the low track
    set s_n [stripe nand_q_n $x_nand_q 0]
    set s_p [stripe nand_q_p $x_nand_q 1]
    stripe_via $s_n $y_n down
    vwire m2 $s_n $y_low $y_n 0.2
    stripe_via $s_p $y_p up
    vwire m2 $s_p $y_low $y_p 0.2
    hwire m2 $y_low [expr {$s_n - 0.1}] [expr {$s_p + 0.1}] 0.2
    via1 $s_n $y_low
    hwire m1 $y_low [expr {[gate ao_n $x_ao 0] - 0.13}] [expr {$s_n + 0.13}] 0.2
    net_label nandq m2 [expr {($s_n + $s_p) / 2.0}] $y_low

    # AO gate inputs: NANDQ from the N side, NANDI from the P side
    foreach j {0 2} {
        set g [gate ao_n $x_ao $j]
        rect m1 [expr {$g - 0.13}] [expr {$y_gate_n - 0.08}] [expr {$g + 0.13}] [expr {$y_low + 0.1}]
        pad_extend $g $y_gate_p down
    }
    foreach j {1 3} {
        set g [gate ao_n $x_ao $j]
        rect m1 [expr {$g - 0.13}] [expr {$y_high - 0.1}] [expr {$g + 0.13}] [expr {$y_gate_p + 0.08}]
        pad_extend $g $y_gate_n up
    }

    # AO output: N drain up through the channel, P drains joined above
    set y_na [centre_y ao_n $y_gate_n]
    set y_pa [centre_y ao_p $y_gate_p]
    via1 $x_ao $y_na
    vwire m2 $x_ao $y_na [expr {$y_ao + 0.1}] 0.2
    foreach k {1 3} {via1 [stripe ao_p $x_ao $k] $y_pa}
    hwire m2 $y_pa [expr {[stripe ao_p $x_ao 1] - 0.1}] [expr {[stripe ao_p $x_ao 3] + 0.1}] 0.3
    hwire m2 $y_ao $x_ao $x_ao_entry 0.2
    vwire m2 $x_ao_entry [expr {$y_gate_p - 0.15}] [expr {$y_ao + 0.1}] 0.2
    via1 $x_ao_entry $y_gate_p
    hwire m1 $y_gate_p [expr {$x_ao_entry - 0.13}] [gate inv_p $x_inv 0] 0.16
    net_label ao m2 [expr {$x_ao + 1.0}] $y_ao

    # MIDA and MIDB, the inner nodes of the two AO half stacks
    net_label mida m1 [stripe ao_n $x_ao 1] $y_na
    net_label midb m1 [stripe ao_n $x_ao 3] $y_na

    # ENI and CKI, with the clock load's gate on the clock riser
    set g [gate nand_i_n $x_nand_i 0]
    rect m1 [expr {$g - 0.13}] [expr {$y_gate_n - 0.08}] [expr {$g + 0.13}] [expr {$y_low + 0.1}]
    hwire m1 $y_low [expr {$x_enable_i - 0.13}] [expr {$g + 0.13}] 0.2
    pin_via $x_enable_i $y_low
    pad_extend $g $y_gate_p down
    set g [gate nand_i_n $x_nand_i 1]
    rect m1 [expr {$g - 0.13}] [expr {$y_clock - 0.1}] [expr {$g + 0.13}] [expr {$y_gate_p + 0.08}]
    hwire m1 $y_clock [expr {$x_mc_i - 0.13}] [expr {$g + 0.13}] 0.2
    pad_extend $g $y_gate_n up
    vwire m1 $x_mc_i [expr {$y_gate_n - 0.08}] [expr {$y_branch_i + 0.15}] 0.26
    stack $x_mc_i $y_branch_i 3

    # ENQ and CKQ
    set g [gate nand_q_n $x_nand_q 1]
    rect m1 [expr {$g - 0.13}] [expr {$y_gate_n - 0.08}] [expr {$g + 0.13}] [expr {$y_low + 0.1}]
    hwire m1 $y_low [expr {$g - 0.13}] [expr {$x_enable_q + 0.13}] 0.2
    pin_via $x_enable_q $y_low
    pad_extend $g $y_gate_p down
    set g [gate nand_q_n $x_nand_q 0]
    rect m1 [expr {$g - 0.13}] [expr {$y_clock - 0.1}] [expr {$g + 0.13}] [expr {$y_gate_p + 0.08}]
    hwire m1 $y_clock [expr {$g - 0.13}] [expr {$x_mc_q + 0.13}] 0.2
    pad_extend $g $y_gate_n up
    vwire m1 $x_mc_q [expr {$y_gate_n - 0.08}] [expr {$y_clock + 0.1}] 0.26
    stack $x_mc_q $y_branch_q 3

    # DRIVE: inverter drains on Metal2, up to the driver on Metal3
    set y_ni [centre_y inv_n $y_gate_n]
    set y_pi [centre_y inv_p $y_gate_p]
    foreach k {1 3 5} {
        via1 [stripe inv_n $x_inv $k] $y_ni
        via1 [stripe inv_p $x_inv $k] $y_pi
    }
    hwire m2 $y_ni [expr {[stripe inv_n $x_inv 1] - 0.1}] [expr {[stripe inv_n $x_inv 5] + 0.1}] 0.3
    hwire m2 $y_pi [expr {[stripe inv_p $x_inv 1] - 0.1}] [expr {[stripe inv_p $x_inv 5] + 0.1}] 0.3
    vwire m2 $x_inv $y_ni $y_pi 0.2
    via2 $x_inv $y_pi
    vwire m3 $x_inv $y_pi $y_drive 0.3
    via2 $x_inv $y_drive
    via1 $x_inv $y_drive
    rect m2 [expr {$x_inv - 0.2}] [expr {$y_drive - 0.2}] [expr {$x_inv + 0.2}] [expr {$y_drive + 0.2}]
    net_label drive m2 $x_inv [expr {($y_ni + $y_pi) / 2.0}]

    # driver gates joined across the channel and out to the DRIVE riser
    foreach x [list [expr {$x_drv - 1.0}] [expr {$x_drv + 1.0}] $x_inv] {
        vwire m1 $x [expr {$y_gate_drv_n - 0.08}] [expr {$y_gate_drv_p + 0.08}] 0.26
    }
    set last [expr {[device_field drv_n nf] - 1}]
    hwire m1 $y_gate_drv_n [gate drv_n $x_drv $last] [expr {$x_inv + 0.13}] 0.16
    set last [expr {[device_field drv_p nf] - 1}]
    hwire m1 $y_gate_drv_p [gate drv_p $x_drv $last] [expr {$x_inv + 0.13}] 0.16

    # driver sources to the rails
    set nf [device_field drv_n nf]
    for {set k 0} {$k <= $nf} {incr k 2} {
        vwire m1 [stripe drv_n $x_drv $k] [lindex $rail_vss_drv 1] [centre_y drv_n $y_gate_drv_n] 0.26
    }
    set nf [device_field drv_p nf]
    for {set k 0} {$k <= $nf} {incr k 2} {
        vwire m1 [stripe drv_p $x_drv $k] [centre_y drv_p $y_gate_drv_p] [lindex $rail_vddpa 0] 0.26
    }

    # BOTTOM: drain bars joined by Metal2 columns
    set y_nd [centre_y drv_n $y_gate_drv_n]
    set y_pd [centre_y drv_p $y_gate_drv_p]
    set nf [device_field drv_n nf]
    for {set k 1} {$k < $nf} {incr k 2} {via1 [stripe drv_n $x_drv $k] $y_nd}
    hwire m2 $y_nd [expr {[stripe drv_n $x_drv 1] - 0.1}] [expr {[stripe drv_n $x_drv [expr {$nf - 1}]] + 0.1}] 0.3
    set nf [device_field drv_p nf]
    for {set k 1} {$k <= $nf} {incr k 2} {via1 [stripe drv_p $x_drv $k] $y_pd}
    hwire m2 $y_pd [expr {[stripe drv_p $x_drv 1] - 0.1}] [expr {[stripe drv_p $x_drv $nf] + 0.1}] 0.3
    set nf [device_field drv_n nf]
    foreach x [list [stripe drv_n $x_drv 1] $x_drv [stripe drv_n $x_drv [expr {$nf - 1}]]] {
        vwire m2 $x $y_nd $y_pd 0.2
    }
    net_label bottom m2 $x_drv $y_nd

    save pacell
}

# ==============================================================================
# Dummy capacitor, both plates on VSS
# ==============================================================================

proc draw_dummy {} {
    foreach var [info globals] {global $var}
    load padummy

    set x_centre [expr {$cell_w / 2.0}]
    set y_centre [expr {$cell_h / 2.0}]
    set cap [generated cap_cmim w $cap_side l $cap_side]
    place $cap cap $x_centre $y_centre

    foreach rail [list $rail_vss_logic $rail_vddd $rail_vss_drv $rail_vddpa] {
        rect m1 0 [lindex $rail 0] $cell_w [lindex $rail 1]
    }
    straps

    # bottom plate from the driver-side VSS rail
    set y_rail [expr {([lindex $rail_vss_drv 0] + [lindex $rail_vss_drv 1]) / 2.0}]
    set plate_via [generated via metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2]
    place $plate_via plate_tie $x_centre $y_rail

    # top plate to the bottom plate through a TopVia1 on a Metal5 tab; the
    # TopMetal1 landing keeps 0.6 um from the MIM edge (MIM.e)
    set edge [expr {$x_centre + $cap_side / 2.0}]
    set x_via [expr {$edge + 1.55}]
    rect m5 [expr {$edge + 0.3}] [expr {$y_centre - 0.6}] [expr {$x_via + 0.45}] [expr {$y_centre + 0.6}]
    rect via5 [expr {$x_via - 0.31}] [expr {$y_centre - 0.31}] [expr {$x_via + 0.31}] [expr {$y_centre + 0.31}]
    rect m6 [expr {$edge - 0.4}] [expr {$y_centre - 0.82}] [expr {$x_via + 0.82}] [expr {$y_centre + 0.82}]

    save padummy
}

# ==============================================================================
# Array
# ==============================================================================

proc draw_array {} {
    foreach var [info globals] {global $var}
    load cellarray

    set plate_via [generated via metalbot metal2 metaltop metal5 nxcuts 2 nycuts 2]

    # Unit cells in the gradient-cancelling order, each with its own plate via.
    # The via lands on the NMOS drain bar, clear of the driver's gate lines.
    set y_plate [centre_y drv_n $y_gate_drv_n]
    for {set k 0} {$k < $rows * $columns} {incr k} {
        set row    [lindex $row_order [expr {$k % $rows}]]
        set column [lindex $column_order [expr {$k / $rows}]]
        set x0 [expr {($column + 1) * $cell_w}]
        set y0 [expr {$row * $cell_h}]
        place pacell cell$k $x0 $y0
        pin ENI$k m2 [expr {$x0 + $x_enable_i}] [expr {$y0 + $y_enable}]
        pin ENQ$k m2 [expr {$x0 + $x_enable_q}] [expr {$y0 + $y_enable}]

        place $plate_via plate$k [expr {$x0 + $x_drv}] [expr {$y0 + $y_plate}]
    }

    # dummy capacitors at both row ends
    for {set row 0} {$row < $rows} {incr row} {
        place padummy dummy_w$row 0 [expr {$row * $cell_h}]
        place padummy dummy_e$row [expr {($columns + 1) * $cell_w}] [expr {$row * $cell_h}]
    }

    # Clock row branches on Metal3, one length for I and Q on either side of
    # the shield drawn in pacell. They are drawn at the minimum width, since
    # their load is mostly sidewall and fringe and the far cell lags by under
    # a picosecond. The row taps are labels only, because each is the same net
    # as CKI or CKQ.
    set x_west [expr {$cell_w + 0.2}]
    set x_east [expr {($columns + 1) * $cell_w - 0.2}]
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {$row * $cell_h}]
        hwire m3 [expr {$y0 + $y_branch_i}] $x_west $x_east 0.2
        hwire m3 [expr {$y0 + $y_branch_q}] $x_west $x_east 0.2
        net_label CKI_R$row m3 [expr {$x_west + 0.15}] [expr {$y0 + $y_branch_i}]
        net_label CKQ_R$row m3 [expr {$x_west + 0.15}] [expr {$y0 + $y_branch_q}]
    }

    # clock trunks on Metal4 in the centre column, one via at each branch; the
    # plate via between them keeps them 4.4 um apart
    set x_centre [expr {($columns / 2 + 1) * $cell_w}]
    set top [expr {($rows - 1) * $cell_h}]
    vwire m4 [expr {$x_centre + $x_trunk_i}] [expr {$y_branch_i - 0.2}] [expr {$top + $y_branch_i + 0.2}] 0.4
    vwire m4 [expr {$x_centre + $x_trunk_q}] [expr {$y_branch_q - 0.2}] [expr {$top + $y_branch_q + 0.2}] 0.4
    for {set row 0} {$row < $rows} {incr row} {
        via3 [expr {$x_centre + $x_trunk_i}] [expr {$row * $cell_h + $y_branch_i}]
        via3 [expr {$x_centre + $x_trunk_q}] [expr {$row * $cell_h + $y_branch_q}]
    }
    set y_middle [expr {($rows / 2) * $cell_h}]
    pin CKI m4 [expr {$x_centre + $x_trunk_i}] [expr {$y_middle + $y_branch_i + 0.6}]
    pin CKQ m4 [expr {$x_centre + $x_trunk_q}] [expr {$y_middle + $y_branch_q + 0.6}]

    # RFOUT: TopMetal1 across each row of top plates and one spine in the centre
    set pad [expr {$cap_side / 2.0 - 0.2}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $cell_h + $cell_h / 2.0}]
        hwire m6 $y [expr {$cell_w + $cell_w / 2.0 - $pad}] \
                    [expr {$columns * $cell_w + $cell_w / 2.0 + $pad}] 2.4
    }
    set x_spine [expr {$x_centre + $cell_w / 2.0}]
    vwire m6 $x_spine [expr {$cell_h / 2.0 - $pad}] [expr {$top + $cell_h / 2.0 + $pad}] 3.0
    pin RFOUT m6 $x_spine [expr {$y_middle + $cell_h / 2.0}]

    # Supply buses on Metal5 between the capacitor rows, tied to every strap
    # of their net, so that each strap and rail carries the current of one
    # cell. The level above feeds them at both ends of the array.
    set width [expr {($columns + 2) * $cell_w}]
    set via4 [generated via metalbot metal4 metaltop metal5 nxcuts 2 nycuts 2]
    set count 0
    for {set row 0} {$row < $rows - 1} {incr row} {
        set y0 [expr {$row * $cell_h}]
        foreach {net bus straps} [list VDDPA $bus_vddpa $strap_vddpa VSS $bus_vss $strap_vss \
                                      VDDD $bus_vddd $strap_vddd] {
            lassign $bus bottom size
            set y [expr {$y0 + $bottom + $size / 2.0}]
            hwire m5 $y 0 $width $size
            set places {}
            for {set column 0} {$column < $columns + 2} {incr column} {
                foreach x $straps {
                    lappend places [expr {$column * $cell_w + $x}]
                }
            }
            foreach x [lsort -real -unique $places] {
                place $via4 bus[incr count] $x $y
            }
            if {$row == $rows / 2} {
                pin $net m5 0.5 $y
            }
        }
    }

    save cellarray
}

# ==============================================================================
# Build
# ==============================================================================

if {[catch {
    draw_pacell
    cellname delete "(UNNAMED)"
    draw_dummy
    draw_array
    load cellarray
    writeall force
    gds write cellarray.gds
} message]} {
    puts stderr "error: cellarray.tcl: $message"
    exit 1
}
quit -noprompt
