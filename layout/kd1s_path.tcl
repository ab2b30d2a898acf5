file mkdir build/layout
cd build/layout
load kd1s_path
box 0 0 0 0
snap internal

proc f {value} {format %.3fum $value}

# nothing is painted on the first pass, which only collects stub positions
set drawing 0

proc rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

# 0.26 um contact areas give the cut 0.035 um of metal on every side
proc via {type x y} {
    rect $type [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set pitch 0.5
set band_gap 0.3
set gate_clear 0.9
set spacing 0.4

# rows from the bottom
# style n: sources and drains leave upwards, gates downwards; style p the other way round
# {mos name type w l nf {source and drain nets, left to right} gate ?flip?}, w is one finger
# flip turns one device of a row the other way, to keep the boosted gate in one channel
# {tap type net}, {gap dx}, {well net} ... {endwell}, {iso}
# {mark name} keeps an x for a trunk, {under name} centres the next device under a device or mark of another row
set rows {}
set styles {}

# comparator nmos: the input pair on the axis between the clears
lappend styles n
lappend rows {
    {tap psd VSS}
    {mos xclearint nmos 3 0.13 2 {out_int VSS out_int} fall_int}
    {tap psd VSS}
    {mos xdummy1 nmos 3 0.3 1 {VSS VSS} VSS}
    {mos xpairint_a nmos 3 0.3 1 {fall_int tail} INT}
    {axis begin}
    {mos xpairvth_a nmos 3 0.3 1 {tail fall_vth} VTH}
    {mos xtail1 nmos 1.65 0.13 2 {VSS tail VSS} PS}
    {mos xpairvth_b nmos 3 0.3 1 {fall_vth tail} VTH}
    {axis end}
    {mos xpairint_b nmos 3 0.3 1 {tail fall_int} INT}
    {mos xdummy2 nmos 3 0.3 1 {VSS VSS} VSS}
    {tap psd VSS}
    {mos xclearvth nmos 3 0.13 2 {out_vth VSS out_vth} fall_vth}
    {tap psd VSS}
}

# latch and output loads: every latch output terminal lies in this row or the clears below,
# so out_int and out_vth stay within channels 1 and 2
# int on the left, vth on the right, the weak vddd pull-ups share one well on the axis
lappend styles p
lappend rows {
    {well VDDA}
    {tap nsd VDDA}
    {mos xtail2_a pmos 3 0.13 8 {VDDA latch_top VDDA latch_top VDDA latch_top VDDA latch_top VDDA} PH}
    {mos xprechint pmos 1 0.13 1 {VDDA fall_int} PS}
    {mos xlatchpi pmos 3 0.13 8 {latch_top out_int latch_top out_int latch_top out_int latch_top out_int latch_top} out_vth}
    {endwell}
    {gap 0.6}
    {tap psd VSS}
    {mos xlatchni nmos 0.5 0.13 1 {VSS out_int} out_vth}
    {mos xdonen1 nmos 1 0.13 1 {VSS done_bar} out_int}
    {mos xhighn nmos 3 0.2 2 {VSS dac_high_bar VSS} out_int}
    {tap psd VSS}
    {gap 0.6}
    {well VDDD}
    {mos xhighp pmos 0.3 0.13 1 {dac_high_bar VDDD} out_int}
    {axis begin}
    {tap nsd VDDD}
    {axis end}
    {mos xresetp pmos 0.3 0.13 1 {VDDD reset_bar} out_vth}
    {endwell}
    {gap 0.6}
    {tap psd VSS}
    {mos xresetn nmos 3 0.2 2 {VSS reset_bar VSS} out_vth}
    {mos xdonen2 nmos 1 0.13 1 {done_bar VSS} out_vth}
    {mos xlatchnv nmos 0.5 0.13 1 {out_vth VSS} out_int}
    {tap psd VSS}
    {gap 0.6}
    {well VDDA}
    {mos xlatchpv pmos 3 0.13 8 {latch_top out_vth latch_top out_vth latch_top out_vth latch_top out_vth latch_top} out_int}
    {mos xprechvth pmos 1 0.13 1 {fall_vth VDDA} PS}
    {mos xtail2_b pmos 3 0.13 8 {VDDA latch_top VDDA latch_top VDDA latch_top VDDA latch_top VDDA} PH}
    {tap nsd VDDA}
    {endwell}
}

# set-reset latch, tracking control and bootstrap drive
lappend styles n
lappend rows {
    {tap psd VSS}
    {mos xsetn2 nmos 3 0.13 4 {VSS setmid VSS setmid VSS} dac_high_bar}
    {mos xsetn1 nmos 3 0.13 4 {setmid D setmid D setmid} d_bar}
    {mos xclearn1 nmos 0.5 0.13 1 {d_bar resetmid} D}
    {mos xclearn2 nmos 0.5 0.13 1 {resetmid VSS} reset_bar}
    {tap psd VSS}
    {mos xtrackn2 nmos 3 0.13 1 {VSS trackmid} done_bar}
    {mos xtrackn1 nmos 3 0.13 1 {trackmid track_bar} PH}
    {mos xonn nmos 2 0.13 1 {VSS on} track_bar}
    {mos xholdn nmos 0.3 1 1 {VSS hold} on}
    {tap psd VSS}
    {mos xboostoff nmos 0.5 0.13 1 {VSS WELL} hold}
    {mos xwelloff nmos 1 0.13 1 {VSS WELL} track_bar}
    {mos xpasson nmos 1.5 0.13 1 {WELL pass_gate} on}
    {mos xgateoff nmos 2 0.13 1 {VSS cascode} track_bar}
    {gap 1.72}
    {tap psd VSS}
    {mos xdacl nmos 1 0.13 1 {bottom VSS} out_vth}
    {tap psd VSS}
    {mos xdoneinvn nmos 1 0.13 1 {VSS done} done_bar}
    {tap psd VSS}
    {under xvcm}
    {mos xvcmn nmos 1 0.5 1 {VCM top} on}
    {under xsum}
    {mos xsumn nmos 1 0.5 1 {top SUM} done}
    {tap psd VSS}
}

# latch and tracking pmos, bootstrapped switch, top-plate pmos
lappend styles p
lappend rows {
    {well VDDD}
    {tap nsd VDDD}
    {mos xsetp pmos 2 0.13 4 {VDDD D VDDD D VDDD} dac_high_bar}
    {mos xkeepd pmos 0.3 0.13 1 {D VDDD} d_bar}
    {mos xclearp2 pmos 0.3 0.13 1 {VDDD d_bar} D}
    {mos xclearp1 pmos 3 0.13 4 {VDDD d_bar VDDD d_bar VDDD} reset_bar}
    {tap nsd VDDD}
    {mos xtrackp pmos 3 0.13 1 {VDDD track_bar} PH}
    {mos xonp pmos 2 0.13 1 {VDDD on} track_bar}
    {mos xholdp pmos 1 0.13 1 {VDDD hold} on}
    {mos xdonep pmos 2 0.13 1 {done_bar VDDD} PS}
    {mos xdoneinvp pmos 1 0.13 1 {VDDD done} done_bar}
    {tap nsd VDDD}
    {endwell}
    {gap 2.4}
    {iso}
    {gap 0.8}
    {mos xcascode nmos 1 0.13 2 {cascode gate cascode} VDDA}
    {gap 0.8}
    {well boost_high}
    {mos xconnect pmos 1 0.13 1 {gate boost_high} pass_gate}
    {mos xprecharge pmos 0.5 0.13 1 {VDDA boost_high} gate flip}
    {tap nsd boost_high}
    {endwell}
    {gap 2.0}
    {well VDDA}
    {mos xpassoff pmos 0.5 0.13 1 {pass_gate VDDA} on}
    {mos xdach pmos 1 0.13 2 {VREF bottom VREF} dac_high_bar flip}
    {tap nsd VDDA}
    {endwell}
    {gap 1.0}
    {mark bottom}
    {gap 1.0}
    {well VCM}
    {tap nsd VCM}
    {mos xvcm pmos 2.5 0.2 2 {VCM top VCM} track_bar}
    {mos xsum pmos 2.5 0.2 2 {SUM top SUM} done_bar}
    {tap nsd VCM}
    {endwell}
}

# isolated p-well of xin and xboost: 3.3 by 4.9 um inside a 1.05 um ring, ties along the bottom
set iso_inner_w 3.3
set iso_inner_h 4.9
set iso_ring 1.05
set iso_lift 2.35
set iso_devices {
    {mos xin nmos 1 0.13 2 {bottom VS bottom} gate flip}
    {mos xboost nmos 0.3 0.3 1 {VS WELL} gate flip}
}
# xboost sits higher than xin, so that its widened contacts clear xin's drain
set iso_offsets {0 1.5}

set ports {VS SUM INT VTH VCM VREF PH PS D WELL VDDA VDDD VSS}

proc mos_width {type l nf} {
    set width [expr {$nf * ($l + 0.38) + 0.30}]
    if {$type eq "pmos"} {set width [expr {$width + 0.62}]}
    return $width
}
proc mos_height {w} {expr {$w + 0.74}}

proc row_height {row} {
    global iso_inner_h iso_ring
    set height 1.5
    foreach item $row {
        set h 0
        switch [lindex $item 0] {
            mos {set h [mos_height [lindex $item 3]]}
            iso {set h [expr {$iso_inner_h + 2 * $iso_ring}]}
        }
        if {$h > $height} {set height $h}
    }
    return $height
}

# stubs: band key is channel,band (band lo is fed from below, hi from above)
array set stubs {}
proc stub {channel band net x y_from} {
    global stubs track_y drawing
    lappend stubs($channel,$band,$net) $x
    if {!$drawing} return
    set ty $track_y($channel,$band,$net)
    if {$ty > $y_from} {
        rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] [expr {$ty + 0.2}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.2}] [expr {$x + 0.1}] $y_from
    }
    via via2 $x $ty
}

# source and drain stubs go to the channel on the style's side, the gate to the other
proc sd_stub {k net x y {style ""}} {
    global styles
    if {$style eq ""} {set style [lindex $styles $k]}
    if {$style eq "n"} {
        stub [expr {$k + 1}] lo $net $x $y
    } else {
        stub $k hi $net $x $y
    }
}
proc gate_stub {k net x y {style ""}} {
    global styles
    if {$style eq ""} {set style [lindex $styles $k]}
    if {$style eq "n"} {
        stub $k hi $net $x $y
    } else {
        stub [expr {$k + 1}] lo $net $x $y
    }
}

proc place_mos {k part x base} {
    global drawing styles centre_of below
    lassign $part kind name type w l nf strips gate flip
    set style [lindex $styles $k]
    if {$below ne ""} {
        if {[info exists centre_of($below)]} {
            set x [expr {max($x, $centre_of($below) - [mos_width $type $l $nf] / 2.0)}]
        }
        set below ""
    }
    if {$flip eq "flip"} {set style [expr {$style eq "n" ? "p" : "n"}]}
    if {$drawing} {
        box [f $x] [f $base] [f $x] [f $base]
        if {$nf > 1} {
            magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 viagate 0 conn_gates 1
        } else {
            magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 viagate 0
        }
    }
    set width [mos_width $type $l $nf]
    set height [mos_height $w]
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$base + $height / 2.0}]
    set centre_of($name) $cx
    set step [expr {$l + 0.38}]
    set i 0
    foreach net $strips {
        sd_stub $k $net [expr {$cx + ($i - $nf / 2.0) * $step}] $cy $style
        incr i
    }

    # a 0.3 um finger leaves too little metal1 on its contacts, so widen it outwards
    if {$w < 0.45} {
        set sx [expr {$cx - $nf / 2.0 * $step}]
        rect metal1 [expr {$sx - 0.3}] [expr {$cy - 0.105}] $sx [expr {$cy + 0.105}]
        set sx [expr {$cx + $nf / 2.0 * $step}]
        rect metal1 $sx [expr {$cy - 0.105}] [expr {$sx + 0.3}] [expr {$cy + 0.105}]
    }

    # gate leaves in metal1 past the poly contact, then through via1
    set gx [expr {$cx - ($nf - 1) / 2.0 * $step}]
    if {$style eq "n"} {
        set gy [expr {$cy - $w / 2.0 - 0.22}]
        rect metal1 [expr {$gx - 0.13}] [expr {$base - 0.4}] [expr {$gx + 0.13}] $gy
        via via1 $gx [expr {$base - 0.2}]
        gate_stub $k $gate $gx [expr {$base - 0.02}] $style
        if {$nf == 1} {
            set spare [expr {$cy + $w / 2.0 + 0.14}]
            rect metal1 [expr {$gx - 0.13}] $spare [expr {$gx + 0.13}] [expr {$spare + 0.4}]
        }
    } else {
        set top [expr {$base + $height}]
        set gy [expr {$cy + $w / 2.0 + 0.22}]
        rect metal1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$top + 0.4}]
        via via1 $gx [expr {$top + 0.2}]
        gate_stub $k $gate $gx [expr {$top + 0.02}] $style
        if {$nf == 1} {
            set spare [expr {$cy - $w / 2.0 - 0.14}]
            rect metal1 [expr {$gx - 0.13}] [expr {$spare - 0.4}] [expr {$gx + 0.13}] $spare
        }
    }
    return [expr {$x + $width}]
}

proc place_tap {k type net x base} {
    global styles
    if {$type eq "psd"} {set contact psc} else {set contact nsc}
    set cx [expr {$x + 0.18}]
    rect $type [expr {$cx - 0.15}] [expr {$base + 0.45}] [expr {$cx + 0.15}] [expr {$base + 1.35}]
    rect $contact [expr {$cx - 0.08}] [expr {$base + 0.52}] [expr {$cx + 0.08}] [expr {$base + 1.28}]
    if {[lindex $styles $k] eq "n"} {
        rect metal1 [expr {$cx - 0.13}] [expr {$base + 0.47}] [expr {$cx + 0.13}] [expr {$base + 1.8}]
        via via1 $cx [expr {$base + 1.6}]
        sd_stub $k $net $cx [expr {$base + 1.42}]
    } else {
        rect metal1 [expr {$cx - 0.13}] [expr {$base + 0.12}] [expr {$cx + 0.13}] [expr {$base + 1.33}]
        via via1 $cx [expr {$base + 0.3}]
        sd_stub $k $net $cx [expr {$base + 0.48}]
    }
    return [expr {$x + 0.36}]
}

proc place_iso {k x base} {
    global iso_inner_w iso_inner_h iso_ring iso_lift iso_devices iso_offsets
    set x0 $x
    set y0 $base
    set x1 [expr {$x0 + $iso_inner_w + 2 * $iso_ring}]
    set y1 [expr {$y0 + $iso_inner_h + 2 * $iso_ring}]
    rect dnwell $x0 $y0 $x1 $y1
    rect nwell $x0 $y0 $x1 [expr {$y0 + $iso_ring}]
    rect nwell $x0 [expr {$y1 - $iso_ring}] $x1 $y1
    rect nwell $x0 $y0 [expr {$x0 + $iso_ring}] $y1
    rect nwell [expr {$x1 - $iso_ring}] $y0 $x1 $y1

    # ring tie on vdda along the bottom side
    set ty [expr {$y0 + $iso_ring / 2.0}]
    rect nsd [expr {$x0 + 0.6}] [expr {$ty - 0.25}] [expr {$x1 - 0.6}] [expr {$ty + 0.25}]
    rect nsc [expr {$x0 + 0.67}] [expr {$ty - 0.08}] [expr {$x1 - 0.67}] [expr {$ty + 0.08}]
    rect metal1 [expr {$x0 + 0.62}] [expr {$ty - 0.13}] [expr {$x1 - 0.62}] [expr {$ty + 0.13}]
    set vx [expr {$x1 - 0.8}]
    via via1 $vx $ty
    sd_stub $k VDDA $vx [expr {$ty + 0.15}]

    # well tie inside the ring, strapped at the left end clear of the drain stubs
    set wy [expr {$y0 + $iso_ring + 0.39}]
    set ax0 [expr {$x0 + $iso_ring + 0.39}]
    set ax1 [expr {$x1 - $iso_ring - 0.39}]
    rect psd $ax0 $wy $ax1 [expr {$wy + 0.3}]
    rect psc [expr {$ax0 + 0.07}] [expr {$wy + 0.07}] [expr {$ax1 - 0.07}] [expr {$wy + 0.23}]
    set strap [expr {$x0 + $iso_ring + 0.1}]
    rect metal1 [expr {$strap - 0.1}] [expr {$wy + 0.02}] [expr {$ax1 - 0.02}] [expr {$wy + 0.28}]
    rect metal1 [expr {$strap - 0.1}] [expr {$wy - 0.1}] [expr {$strap + 0.1}] [expr {$wy + 0.28}]
    via via1 $strap [expr {$wy + 0.1}]
    sd_stub $k WELL $strap [expr {$wy + 0.25}]

    # devices side by side, active 0.39 um inside the ring
    set dx $ax0
    foreach part $iso_devices offset $iso_offsets {
        set dx [expr {[place_mos $k $part $dx [expr {$base + $iso_lift + $offset}]] + 0.21}]
    }
    return $x1
}

set below ""
proc place_rows {} {
    global rows row_base spacing drawing row_shift axis_marks centre_of below
    set k 0
    foreach row $rows {
        set x [expr {1.0 + $row_shift($k)}]
        set base $row_base($k)
        set height [row_height $row]
        foreach item $row {
            switch [lindex $item 0] {
                mos {set x [expr {[place_mos $k $item $x $base] + $spacing}]}
                tap {set x [expr {[place_tap $k [lindex $item 1] [lindex $item 2] $x $base] + $spacing}]}
                gap {set x [expr {$x + [lindex $item 1]}]}
                mark {set centre_of([lindex $item 1]) $x}
                under {set below [lindex $item 1]}
                axis {
                    if {[lindex $item 1] eq "begin"} {
                        lappend axis_marks($k) $x
                    } else {
                        lappend axis_marks($k) [expr {$x - $spacing}]
                    }
                }
                iso {set x [place_iso $k $x $base]}
                well {
                    set well_start $x
                    set x [expr {$x + 0.3}]
                }
                endwell {
                    set top [expr {$base + $height - 0.06}]
                    if {$top > $base + 3.8} {set top [expr {$base + 3.8}]}
                    rect nwell $well_start [expr {$base + 0.06}] [expr {$x - 0.1}] $top
                }
            }
        }
        set row_right($k) $x
        incr k
    }
    return [array get row_right]
}

# first pass: stub positions only, after the comparator rows are shifted onto one axis
set row_count [llength $rows]
for {set k 0} {$k < $row_count} {incr k} {
    set row_base($k) 0
    set row_shift($k) 0
}
place_rows
set axis 0
foreach k [array names axis_marks] {
    set centre($k) [expr {([lindex $axis_marks($k) 0] + [lindex $axis_marks($k) 1]) / 2.0}]
    if {$centre($k) > $axis} {set axis $centre($k)}
}
foreach k [array names axis_marks] {set row_shift($k) [expr {$axis - $centre($k)}]}
array unset stubs
array unset axis_marks
set row_right [place_rows]

# cb sits low over the bootstrap devices, with its top-plate trunk between their boost_high contacts
# cs sits above it over the top-plate switches
# its top-plate trunk climbs right of every row, so no switching trunk runs beside it,
# and its bottom-plate trunk runs in the gap between the vdda and vcm wells
proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}
set cs_plate [expr {8.11 + 1.2}]
set cb_size 10.0
set cb_plate [expr {$cb_size + 1.2}]
set boost_xs {}
foreach key [array names stubs *,boost_high] {lappend boost_xs {*}$stubs($key)}
set trunk(boost_high) [expr {round([mean $boost_xs] * 4) / 4.0}]
set trunk(WELL) [expr {$trunk(boost_high) - 3.0}]
set cb_x [expr {$trunk(boost_high) - 1.5 - $cb_plate / 2.0}]
set trunk(bottom) [expr {round($centre_of(bottom) * 4) / 4.0}]
set right_edge 0
foreach {k right} $row_right {set right_edge [expr {max($right_edge, $right)}]}
set trunk(top) [expr {ceil(($right_edge + 0.6) * 4) / 4.0}]
set cs_x [expr {($trunk(bottom) + $trunk(top) - $cs_plate) / 2.0}]
set cap_nets {top bottom boost_high WELL}

# nets that reach more than one band get an m4 trunk near the middle of their stubs
foreach key [array names stubs] {
    lassign [split $key ,] channel band net
    lappend net_bands($net) "$channel,$band"
    foreach x $stubs($key) {lappend net_xs($net) $x}
}
set trunk_list {}
foreach net [array names net_bands] {
    set channels {}
    foreach entry $net_bands($net) {lappend channels [lindex [split $entry ,] 0]}
    set channels [lsort -integer $channels]
    set low [lindex $channels 0]
    set high [lindex $channels end]
    if {[lsearch -exact $cap_nets $net] >= 0} {set high [expr {$row_count + 1}]}
    set span($net) [list $low $high]
    if {[llength $net_bands($net)] < 2 && [lsearch -exact $cap_nets $net] < 0} continue
    set sum 0.0
    foreach x $net_xs($net) {set sum [expr {$sum + $x}]}
    lappend trunk_list [list $net [expr {$sum / [llength $net_xs($net)]}]]
}

proc spans_overlap {a b} {
    expr {[lindex $a 0] <= [lindex $b 1] && [lindex $b 0] <= [lindex $a 1]}
}

# both halves of the comparator are wired as mirror images about the axis
set pairs {out_int out_vth fall_int fall_vth dac_high_bar reset_bar}
foreach {left right} $pairs {
    set partner($left) $right
    set partner($right) $left
}
proc mirror {x} {
    global axis
    expr {2 * $axis - $x}
}

# quiet nets keep the next slot on either side empty and the one after it free of switching nets,
# so that both halves of the comparator see the same small coupling
# the gate island may sit beside its own nets and the well, which move with it
set quiet {out_int out_vth fall_int fall_vth dac_high_bar reset_bar gate boost_high top bottom}
set static {VSS VDDA VDDD}
array set friends {gate {boost_high WELL} boost_high {gate WELL}}

# quiet trunks keep 1.25 um from other trunks, and the rest stay out of the comparator's middle,
# where only the pair trunks run
set pair_zone 6.25
proc trunk_gap {net other} {
    global quiet friends partner
    if {[info exists partner($net)] && $partner($net) eq $other} {return 0.5}
    if {[info exists friends($net)] && [lsearch -exact $friends($net) $other] >= 0} {return 0.5}
    if {[lsearch -exact $quiet $net] >= 0 || [lsearch -exact $quiet $other] >= 0} {return 1.25}
    return 0.5
}
proc trunk_clear {x net} {
    global taken span partner axis pair_zone
    if {![info exists partner($net)] && abs($x - $axis) < $pair_zone && [spans_overlap {0 2} $span($net)]} {return 0}
    foreach use $taken {
        lassign $use other_x other_span other
        if {abs($other_x - $x) < [trunk_gap $net $other] && [spans_overlap $other_span $span($net)]} {return 0}
    }
    return 1
}

# trunks keep apart where their spans overlap
set taken {}
foreach net $cap_nets {lappend taken [list $trunk($net) $span($net) $net]}

# ps starts the decision, so its trunk runs on the axis and kicks both halves alike
set trunk(PS) $axis
lappend taken [list $axis $span(PS) PS]
foreach {left right} $pairs {
    set low [expr {min([lindex $span($left) 0], [lindex $span($right) 0])}]
    set high [expr {max([lindex $span($left) 1], [lindex $span($right) 1])}]
    set span($left) [list $low $high]
    set span($right) [list $low $high]
}
foreach entry [lsort -real -index 1 $trunk_list] {
    lassign $entry net want
    if {[info exists trunk($net)]} continue
    set want [expr {round($want * 4) / 4.0}]
    set paired [info exists partner($net)]
    if {$paired && $want > $axis} {set want [mirror $want]}
    for {set i 0} {$i < 400} {incr i} {
        set offset [expr {($i % 2 ? 1 : -1) * (($i + 1) / 2) * 0.25}]
        set x [expr {$want + $offset}]
        if {$paired && ($x > $axis - 0.25 || ![trunk_clear [mirror $x] $partner($net)])} continue
        if {[trunk_clear $x $net]} break
    }
    set trunk($net) $x
    lappend taken [list $x $span($net) $net]
    if {$paired} {
        set trunk($partner($net)) [mirror $x]
        lappend taken [list [mirror $x] $span($partner($net)) $partner($net)]
    }
}

# track intervals, packed by left edge within each band
foreach key [array names stubs] {
    lassign [split $key ,] channel band net
    set xs $stubs($key)
    if {[info exists trunk($net)]} {lappend xs $trunk($net)}
    set xs [lsort -real $xs]
    set left [expr {[lindex $xs 0] - 0.2}]
    set right [expr {[lindex $xs end] + 0.2}]
    if {$right - $left < 0.8} {set right [expr {$left + 0.8}]}
    set reach($channel,$band,$net) [list $left $right]
}

# a pair net alone in a band gets an unconnected mirror image of its track on its partner, for equal wiring
# the set and reset drives are mirrored only in the comparator's own channels, the latch beyond them is not symmetric
foreach key [array names reach] {
    lassign [split $key ,] channel band net
    if {[lsearch -exact {out_int out_vth fall_int fall_vth} $net] < 0} continue
    if {[info exists reach($channel,$band,$partner($net))]} continue
    lassign $reach($key) left right
    set reach($channel,$band,$partner($net)) [list [mirror $right] [mirror $left]]
}
# the clocks of the comparator reach equally far on both sides of the axis in its channels
foreach key [array names reach] {
    lassign [split $key ,] channel band net
    if {$channel > 2 || [lsearch -exact {PS PH} $net] < 0} continue
    lassign $reach($key) left right
    set reach($key) [list [expr {min($left, [mirror $right])}] [expr {max($right, [mirror $left])}]]
}
foreach key [array names reach] {
    lassign [split $key ,] channel band net
    lassign $reach($key) left right
    set mirrored [expr {$channel <= 1 || [lsearch -exact {out_int out_vth fall_int fall_vth} $net] >= 0}]
    if {$mirrored && [info exists partner($net)] && [info exists reach($channel,$band,$partner($net))]} {
        lassign $reach($channel,$band,$partner($net)) other_left other_right
        set left [expr {min($left, [mirror $other_right])}]
        set right [expr {max($right, [mirror $other_left])}]
    }
    lappend band_items($channel,$band) [list $net $left $right]
}

# the clocks that start a decision keep five slots from the comparator's inner nets, so that the
# nearer of two mirrored tracks picks up little more of the edge than the farther one
# the plates keep the same distance from the nets that switch while a plate is being isolated
set guarded {
    {{out_int out_vth fall_int fall_vth} {PS PH}}
    {{top bottom} {track_bar on done_bar done hold WELL PS PH}}
}
proc near_ok {net other distance} {
    global quiet static friends partner guarded
    foreach rule $guarded {
        lassign $rule victims aggressors
        if {[lsearch -exact $victims $net] >= 0 && [lsearch -exact $aggressors $other] >= 0} {return 0}
    }
    if {$distance > 2} {return 1}
    if {[lsearch -exact $quiet $net] < 0} {return 1}
    if {[info exists friends($net)] && [lsearch -exact $friends($net) $other] >= 0} {return 1}
    if {$distance == 1} {return 0}
    if {[lsearch -exact $static $other] >= 0} {return 1}
    expr {[info exists partner($net)] && $partner($net) eq $other}
}
proc slot_ok {key slot left right net} {
    global used
    for {set distance -4} {$distance <= 4} {incr distance} {
        set other_slot [expr {$slot + $distance}]
        if {![info exists used($key,$other_slot)]} continue
        foreach use $used($key,$other_slot) {
            lassign $use other other_left other_right
            if {$other_left - 0.45 >= $right || $other_right + 0.45 <= $left} continue
            if {$distance == 0} {return 0}
            set apart [expr {abs($distance)}]
            if {![near_ok $net $other $apart] || ![near_ok $other $net $apart]} {return 0}
        }
    }
    return 1
}
foreach key [array names band_items] {
    set first {}
    set rest {}
    foreach item [lsort -real -index 1 $band_items($key)] {
        if {[lsearch -exact $quiet [lindex $item 0]] >= 0} {lappend first $item} else {lappend rest $item}
    }
    set count 0
    foreach item [concat $first $rest] {
        lassign $item net left right
        for {set slot 0} {![slot_ok $key $slot $left $right $net]} {incr slot} {}
        lappend used($key,$slot) [list $net $left $right]
        if {$slot + 1 > $count} {set count [expr {$slot + 1}]}
        set slot_of($key,$net) $slot
        set extent($key,$net) [list $left $right]
    }
    set band_tracks($key) $count
}

# vertical plan, channel k below row k
set y 0.25
for {set k 0} {$k <= $row_count} {incr k} {
    foreach band {lo hi} {
        if {![info exists band_tracks($k,$band)]} continue
        foreach key [array names slot_of $k,$band,*] {
            set net [lindex [split $key ,] 2]
            set slot $slot_of($key)
            if {$band eq "hi"} {set slot [expr {$band_tracks($k,$band) - 1 - $slot}]}
            set track_y($k,$band,$net) [expr {$y + $slot * $pitch}]
        }
        set y [expr {$y + $band_tracks($k,$band) * $pitch + $band_gap}]
    }
    set channel_top($k) [expr {$y - $band_gap}]
    if {$k < $row_count} {
        set row_base($k) [expr {$channel_top($k) + $gate_clear}]
        set y [expr {$row_base($k) + [row_height [lindex $rows $k]] + $gate_clear}]
    }
}

# second pass: devices, ties, wells and stubs
set drawing 1
array unset stubs
place_rows

# tracks in metal3, trunks in metal4
foreach key [array names extent] {
    lassign [split $key ,] channel band net
    lassign $extent($key) left right
    set ty $track_y($key)
    rect metal3 $left [expr {$ty - 0.13}] $right [expr {$ty + 0.13}]
    if {[info exists trunk($net)]} {
        via via3 $trunk($net) $ty
        lappend trunk_ys($net) $ty
    }
}

set cb_base [expr {$row_base(3) + 2.5}]
set cap_base [expr {max($channel_top($row_count) + 3.5, $cb_base + $cb_plate + 4.0)}]
array set cap_height [list top $cap_base bottom $cap_base boost_high $cb_base WELL $cb_base]
foreach net [array names trunk] {
    set ys [lsort -real $trunk_ys($net)]
    set low [expr {[lindex $ys 0] - 0.2}]
    set high [expr {[lindex $ys end] + 0.2}]
    if {[lsearch -exact $cap_nets $net] >= 0} {set high [expr {max($high, $cap_height($net) - 2.25)}]}
    if {$high - $low < 0.8} {set high [expr {$low + 0.8}]}
    set tx $trunk($net)
    rect metal4 [expr {$tx - 0.13}] $low [expr {$tx + 0.13}] $high
}

proc place_cap {name size x0 top_net bottom_net base} {
    global trunk
    box [f $x0] [f $base] [f $x0] [f $base]
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set middle [expr {$x0 + $size / 2.0 + 0.6}]
    set reach [expr {$size / 2.0 - 1.0}]

    # bottom plate tab in metal5, with a foot along the plate's edge when the trunk is off the plate
    set bx $trunk($bottom_net)
    rect metal5 [expr {$bx - 0.3}] [expr {$base - 2.6}] [expr {$bx + 0.3}] [expr {$base + 0.1}]
    if {$bx < $middle - $reach} {
        rect metal5 [expr {$bx - 0.3}] [expr {$base - 0.5}] [expr {$middle - $reach}] [expr {$base + 0.1}]
    } elseif {$bx > $middle + $reach} {
        rect metal5 [expr {$middle + $reach}] [expr {$base - 0.5}] [expr {$bx + 0.3}] [expr {$base + 0.1}]
    }
    via via4 $bx [expr {$base - 2.4}]

    # top plate tab in topmetal1, down through topvia1 and via4
    set tx $trunk($top_net)
    rect metal6 [expr {min($tx - 0.82, $middle + $reach - 0.82)}] [expr {$base - 2.3}] [expr {max($tx + 0.82, $middle - $reach + 0.82)}] [expr {$base + 2.0}]
    rect metal5 [expr {$tx - 0.31}] [expr {$base - 2.6}] [expr {$tx + 0.31}] [expr {$base - 1.28}]
    rect via5 [expr {$tx - 0.31}] [expr {$base - 1.9}] [expr {$tx + 0.31}] [expr {$base - 1.28}]
    via via4 $tx [expr {$base - 2.4}]
}
place_cap xcs 8.11 $cs_x top bottom $cap_base
place_cap xcb $cb_size $cb_x boost_high WELL $cb_base

# port labels on the first track of each port net
set index 1
foreach net $ports {
    foreach key [lsort [array names extent *,$net]] {
        set left [lindex $extent($key) 0]
        set ty $track_y($key)
        box [f [expr {$left + 0.05}]] [f [expr {$ty - 0.1}]] [f [expr {$left + 0.25}]] [f [expr {$ty + 0.1}]]
        label $net c metal3
        port make $index
        break
    }
    incr index
}

select top cell
puts "kd1s_path bbox [box values]"
writeall force
quit -noprompt
